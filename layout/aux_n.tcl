source [file join [file dirname [info script]] draw.tcl]

# metal2 line under a row, joined to its net's metal3 column if asked
proc line {net y x1 x2 {joined 0}} {
    global column
    wire m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {$joined} {
        via 2 $column($net) $y
        lappend ::reach($net) $y
    }
}

units microns

# pmos rows: XMsx and XMsr, XMfx and XMfr, each pair A B B A; XMcx and XMcr side by side
set source_finger [kit sg13_hv_pmos w 2 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set fold_finger [kit sg13_hv_pmos w 3 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set cascode [kit sg13_hv_pmos w 2 l 1 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set follower [kit sg13_hv_pmos w 2 l 1.6 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]

# nmos rows: the input pair A B B A with XMt beside it, the mirror A B B A
set input_finger [kit sg13_hv_nmos w 4 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set tail [kit sg13_hv_nmos w 2 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set mirror_finger [kit sg13_hv_nmos w 1 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set compensation [kit cap_cmim w 13 l 13]
set top_stack [kit via metalbot metal4 metaltop metal6 nxcuts 2 nycuts 2]

load aux_n
units microns
box values 0 0 0 0

# metal3 columns left of the rows
# the two sides of the pair alternate with other nets, to keep ax and ar apart
foreach net {ax fx ar fr out mr} x {-2.0 -3.5 -5.0 -6.5 -8.0 -9.5} { set column($net) $x }

# mirror row, contacts mr vss out vss mr; gates are mr
set y 0.0
foreach i {0 1 2 3} { put $mirror_finger mirror_$i [expr {($i + 0.5) * 2.38}] $y }
foreach k {0 4} { stubs [expr {$k * 2.38 + 1.19}] $y 1 2 1 0 -1.3 }
stubs [expr {4.76 - 1.19}] $y 1 2 1 1 -1.9
foreach k {1 3} { stubs [expr {$k * 2.38 - 1.19}] $y 1 2 1 1 -2.7 0 }
line mr -1.3 [expr {$column(mr) - 0.2}] 9.72 1
line out -1.9 [expr {$column(out) - 0.2}] 4.96 1
gates 4.76 $y 1 2 4 0.6
wire m1 -0.13 0.2 0.5 [expr {[gate_top $y 1] + 0.6}]

# input pair and tail, contacts fx tail fr tail fx, then XMt with tail and vss
set y 6.0
foreach i {0 1 2 3} { put $input_finger input_$i [expr {($i + 0.5) * 1.38}] $y }
put $tail tail 9.71 $y
foreach k {0 4} { stubs [expr {$k * 1.38 + 0.69}] $y 4 1 1 0 3.2 }
stubs [expr {2.76 - 0.69}] $y 4 1 1 1 2.6
foreach k {1 3} { stubs [expr {$k * 1.38 - 0.69}] $y 4 1 1 1 2.0 }
stubs 9.71 $y 2 2 1 0 2.0
stubs 9.71 $y 2 2 1 1 1.4 0
line fx 3.2 [expr {$column(fx) - 0.2}] 5.72 1
line fr 2.6 [expr {$column(fr) - 0.2}] 2.96 1
line tail 2.0 1.18 8.72

# gates: the outer fingers (XMix) to ax over metal2, the inner ones (XMir) to ar
set top [gate_top $y 4]
foreach x {0.69 4.83} {
    wire m1 [expr {$x - 0.44}] [expr {$top + 0.14}] [expr {$x + 0.44}] [expr {$top + 1.6}]
    via 1 $x [expr {$top + 1.4}]
}
line ax [expr {$top + 1.4}] [expr {$column(ax) - 0.2}] 5.03 1
wire m1 1.63 [expr {$top + 0.14}] 4.09 [expr {$top + 0.6}]
via 1 2.76 [expr {$top + 0.37}]
line ar [expr {$top + 0.37}] [expr {$column(ar) - 0.2}] 2.96 1
gates 9.71 $y 2 2 1 0.6
set top [gate_top $y 2]
pin vnb m1 9.41 [expr {$top + 0.14}] 10.01 [expr {$top + 0.6}]

# substrate ties, one port
foreach y {-2.78 1.32} { tap hvpsc hvpsd -0.55 $y 11.5 [expr {$y + 0.16}] }
tap hvpsc hvpsd -22.6 -2.78 -0.55 -2.62
wire m1 -0.83 -2.83 -0.57 1.53
pin vss m1 5 -2.83 6 -2.57

# cascodes, XMcx (fx out fx) and XMcr (fr mr fr); gates are vcpa
set y 14.0
put $cascode cascode_x 1.38 $y
put $cascode cascode_r 6.14 $y
stubs 1.38 $y 2 1 2 0 11.0
stubs 1.38 $y 2 1 2 1 12.2
stubs 6.14 $y 2 1 2 0 10.4
stubs 6.14 $y 2 1 2 1 11.6
line fr 10.4 [expr {$column(fr) - 0.2}] 7.72 1
line fx 11.0 [expr {$column(fx) - 0.2}] 2.96 1
line mr 11.6 [expr {$column(mr) - 0.2}] 6.34 1
line out 12.2 [expr {$column(out) - 0.2}] 1.58 1
gates 1.38 $y 2 1 2 0.6
gates 6.14 $y 2 1 2 0.6
set top [gate_top $y 2]
wire m1 2.0 [expr {$top + 0.14}] 5.5 [expr {$top + 0.6}]
pin vcpa m1 3.0 [expr {$top + 0.14}] 4.0 [expr {$top + 0.6}]

# folded-cascode sources, contacts fx vdd fr vdd fx
set y 19.5
foreach i {0 1 2 3} { put $fold_finger fold_$i [expr {($i + 0.5) * 2.38}] $y }
foreach k {0 4} { stubs [expr {$k * 2.38 + 1.19}] $y 3 2 1 0 16.7 }
stubs [expr {4.76 - 1.19}] $y 3 2 1 1 17.3
foreach k {1 3} { stubs [expr {$k * 2.38 - 1.19}] $y 3 2 1 1 16.0 0 }
line fx 16.7 [expr {$column(fx) - 0.2}] 9.72 1
line fr 17.3 [expr {$column(fr) - 0.2}] 4.96 1
gates 4.76 $y 3 2 4 0.6
set fold_top [gate_top $y 3]

# level-shift sources, contacts ax vdd ar vdd ax
set y 25.2
foreach i {0 1 2 3} { put $source_finger source_$i [expr {($i + 0.5) * 2.38}] $y }
foreach k {0 4} { stubs [expr {$k * 2.38 + 1.19}] $y 2 2 1 0 22.75 }
stubs [expr {4.76 - 1.19}] $y 2 2 1 1 23.8
foreach k {1 3} { stubs [expr {$k * 2.38 - 1.19}] $y 2 2 1 1 22.2 0 }
gates 4.76 $y 2 2 4 0.6
set source_top [gate_top $y 2]

# vpb on both rows' gates, joined right of the rows
wire m1 9.0 [expr {$fold_top + 0.14}] 10.72 [expr {$fold_top + 0.6}]
wire m1 9.0 [expr {$source_top + 0.14}] 10.72 [expr {$source_top + 0.6}]
wire m1 10.32 [expr {$fold_top + 0.14}] 10.72 [expr {$source_top + 0.6}]
pin vpb m1 10.32 23.5 10.72 24.5

# n-well of the pmos rows, tied to vdd between the rows and above them
wire nwell -1.4 12.2 11.5 28.3
foreach y {15.92 22.12 27.32} { tap hvnsc hvnsd -0.55 $y 9.9 [expr {$y + 0.16}] }
wire m1 -0.83 15.87 -0.57 27.53
pin vdd m1 5 27.27 6 27.53

# level-shift followers, each in its own n-well tied to its source
foreach net {ax ar} gate {x ref} x {-13.0 -20.0} yline {22.75 23.8} {
    set y 27.0
    put $follower follower_$net $x $y
    stubs $x $y 2 1.6 1 1 $yline
    stubs $x $y 2 1.6 1 0 21.8 0
    set source [contact $x 1.6 1 1]
    wire nwell [expr {$x - 2.0}] 24.3 [expr {$source + 1.21}] 29.0
    tap hvnsc hvnsd [expr {$source - 0.45}] 25.12 [expr {$source + 0.45}] 25.28
    gates $x $y 2 1.6 1 0.6
    set top [gate_top $y 2]
    pin $gate m1 [expr {$x - 0.3}] [expr {$top + 0.14}] [expr {$x + 0.3}] [expr {$top + 0.6}]
}
line ax 22.75 [expr {[contact -13.0 1.6 1 1] - 0.2}] 9.72 1
line ar 23.8 [expr {[contact -20.0 1.6 1 1] - 0.2}] 4.96 1
tap hvpsc hvpsd -22.6 21.72 -10.0 21.88
wire m1 -22.73 -2.83 -22.47 21.93

# compensation capacitor under the rows: top plate out, bottom plate vss
set cap_x 7.0
set cap_y -12.0
put $compensation compensation $cap_x $cap_y
set stack_y -4.5
via 3 $column(out) $stack_y
put $top_stack out_stack $column(out) $stack_y
wire m6 [expr {$column(out) - 1.2}] -6.0 [expr {$cap_x - 3.0}] -3.2
foreach level {1 2 3 4} { via $level 10.0 -2.7 }
wire m5 9.6 [expr {$cap_y + 7.0}] 10.4 -2.5
lappend reach(out) $stack_y

# columns
foreach net [array names column] {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    wire m3 [expr {$column($net) - 0.2}] [expr {$low - 0.2}] [expr {$column($net) + 0.2}] [expr {$high + 0.2}]
}
pin out m3 [expr {$column(out) - 0.2}] 4 [expr {$column(out) + 0.2}] 5

select top cell
gds write aux_n.gds
quit -noprompt
