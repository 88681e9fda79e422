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

# pmos rows: the mirror A B B A with XMt beside it, the input pair A B B A in its own well
set mirror_finger [kit sg13_hv_pmos w 2 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set tail [kit sg13_hv_pmos w 2 l 2 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set input_finger [kit sg13_hv_pmos w 8 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]

# nmos rows: XMcx and XMcr side by side, XMfx and XMfr, XMsx and XMsr, each pair A B B A
set cascode [kit sg13_hv_nmos w 1 l 1 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set fold_finger [kit sg13_hv_nmos w 1.5 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set source_finger [kit sg13_hv_nmos w 1 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set follower [kit sg13_hv_nmos w 4 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set compensation [kit cap_cmim w 13 l 13]
set top_stack [kit via metalbot metal4 metaltop metal6 nxcuts 2 nycuts 2]

load aux_p
units microns
box values 0 0 0 0

# metal3 columns left of the rows
# the two sides of the pair alternate with other nets, to keep ax and ar apart
foreach net {ax fx ar fr out mr vdd} x {-2.0 -3.5 -5.0 -6.5 -8.0 -9.5 -11.0} { set column($net) $x }

# mirror row, contacts mr vdd out vdd mr; gates are mr
set y 0.0
foreach i {0 1 2 3} { put $mirror_finger mirror_$i [expr {($i + 0.5) * 2.38}] $y }
foreach k {0 4} { stubs [expr {$k * 2.38 + 1.19}] $y 2 2 1 0 -1.3 }
stubs [expr {4.76 - 1.19}] $y 2 2 1 1 -1.9
foreach k {1 3} { stubs [expr {$k * 2.38 - 1.19}] $y 2 2 1 1 -2.7 0 }
line mr -1.3 [expr {$column(mr) - 0.2}] 9.72 1
line out -1.9 [expr {$column(out) - 0.2}] 4.96 1
gates 4.76 $y 2 2 4 0.6
wire m1 -0.13 0.2 0.5 [expr {[gate_top $y 2] + 0.6}]

# XMt right of the mirror, contacts vdd tail vdd; tail rises on metal2 to the pair's line
set tail_x 14.28
put $tail tail $tail_x $y
stubs $tail_x $y 2 2 2 0 -2.7 0
via 1 $tail_x 0.0
wire m2 [expr {$tail_x - 0.2}] 0.0 [expr {$tail_x + 0.2}] 2.15
gates $tail_x $y 2 2 2 0.6
set top [gate_top $y 2]
pin vpb m1 [expr {$tail_x - 0.3}] [expr {$top + 0.14}] [expr {$tail_x + 0.3}] [expr {$top + 0.6}]

# n-well tie of the mirror and XMt, one vdd port; the vdd column lands on it
wire nwell -12.2 -3.6 17.8 1.6
tap hvnsc hvnsd -11.5 -2.78 16.9 -2.62
via 1 $column(vdd) -2.7
via 2 $column(vdd) -2.7
lappend reach(vdd) -2.7
pin vdd m1 5 -2.83 6 -2.57

# input pair, contacts fx tail fr tail fx, in a well of its own tied to tail
set y 8.5
foreach i {0 1 2 3} { put $input_finger input_$i [expr {($i + 0.5) * 1.38}] $y }
foreach k {0 4} { stubs [expr {$k * 1.38 + 0.69}] $y 8 1 1 0 3.2 }
stubs [expr {2.76 - 0.69}] $y 8 1 1 1 2.6
foreach k {1 3} { stubs [expr {$k * 1.38 - 0.69}] $y 8 1 1 1 2.0 }
line fx 3.2 [expr {$column(fx) - 0.2}] 5.72 1
line fr 2.6 [expr {$column(fr) - 0.2}] 2.96 1
line tail 2.0 -1.52 [expr {$tail_x + 0.2}]
wire nwell -2.1 3.88 6.6 13.12
tap hvnsc hvnsd -1.4 5.0 -1.24 12.0
wire m1 -1.45 1.8 -1.19 12.05
via 1 -1.32 2.0

# gates: the outer fingers (XMix) to ax over metal2, the inner ones (XMir) to ar
set top [gate_top $y 8]
foreach x {0.69 4.83} {
    wire m1 [expr {$x - 0.44}] [expr {$top + 0.14}] [expr {$x + 0.44}] [expr {$top + 1.6}]
    via 1 $x [expr {$top + 1.4}]
}
line ax [expr {$top + 1.4}] [expr {$column(ax) - 0.2}] 5.03 1
wire m1 1.63 [expr {$top + 0.14}] 4.09 [expr {$top + 0.6}]
via 1 2.76 [expr {$top + 0.37}]
line ar [expr {$top + 0.37}] [expr {$column(ar) - 0.2}] 2.96 1

# cascodes, XMcx (fx out fx) and XMcr (fr mr fr); gates are vcna
set y 18.0
put $cascode cascode_x 1.38 $y
put $cascode cascode_r 6.14 $y
stubs 1.38 $y 1 1 2 0 15.2
stubs 1.38 $y 1 1 2 1 16.4
stubs 6.14 $y 1 1 2 0 14.6
stubs 6.14 $y 1 1 2 1 15.8
line fr 14.6 [expr {$column(fr) - 0.2}] 7.72 1
line fx 15.2 [expr {$column(fx) - 0.2}] 2.96 1
line mr 15.8 [expr {$column(mr) - 0.2}] 6.34 1
line out 16.4 [expr {$column(out) - 0.2}] 1.58 1
gates 1.38 $y 1 1 2 0.6
gates 6.14 $y 1 1 2 0.6
set top [gate_top $y 1]
wire m1 2.0 [expr {$top + 0.14}] 5.5 [expr {$top + 0.6}]
pin vcna m1 3.0 [expr {$top + 0.14}] 4.0 [expr {$top + 0.6}]

# folded-cascode sinks, contacts fx vss fr vss fx
set y 23.5
foreach i {0 1 2 3} { put $fold_finger fold_$i [expr {($i + 0.5) * 2.38}] $y }
foreach k {0 4} { stubs [expr {$k * 2.38 + 1.19}] $y 1.5 2 1 0 20.7 }
stubs [expr {4.76 - 1.19}] $y 1.5 2 1 1 21.3
foreach k {1 3} { stubs [expr {$k * 2.38 - 1.19}] $y 1.5 2 1 1 20.0 0 }
line fx 20.7 [expr {$column(fx) - 0.2}] 9.72 1
line fr 21.3 [expr {$column(fr) - 0.2}] 4.96 1
gates 4.76 $y 1.5 2 4 0.6
set fold_top [gate_top $y 1.5]

# level-shift sinks, contacts ax vss ar vss ax
set y 29.2
foreach i {0 1 2 3} { put $source_finger source_$i [expr {($i + 0.5) * 2.38}] $y }
foreach k {0 4} { stubs [expr {$k * 2.38 + 1.19}] $y 1 2 1 0 26.75 }
stubs [expr {4.76 - 1.19}] $y 1 2 1 1 27.8
foreach k {1 3} { stubs [expr {$k * 2.38 - 1.19}] $y 1 2 1 1 26.2 0 }
gates 4.76 $y 1 2 4 0.6
set source_top [gate_top $y 1]

# vnb on both rows' gates, joined right of the rows
wire m1 9.0 [expr {$fold_top + 0.14}] 10.72 [expr {$fold_top + 0.6}]
wire m1 9.0 [expr {$source_top + 0.14}] 10.72 [expr {$source_top + 0.6}]
wire m1 10.32 [expr {$fold_top + 0.14}] 10.72 [expr {$source_top + 0.6}]
pin vnb m1 10.32 27.5 10.72 28.5

# substrate ties of the nmos rows, one vss port; the middle one runs on under the followers
foreach y {19.92 31.32} { tap hvpsc hvpsd -0.55 $y 9.9 [expr {$y + 0.16}] }
tap hvpsc hvpsd -22.6 26.12 9.9 26.28
wire m1 -0.83 19.87 -0.57 31.53
pin vss m1 5 31.27 6 31.53

# level-shift followers, drains on a metal2 line to the vdd column
foreach net {ax ar} gate {x ref} x {-13.0 -20.0} yline {26.75 27.8} {
    set y 31.0
    put $follower follower_$net $x $y
    stubs $x $y 4 1 1 1 $yline
    stubs $x $y 4 1 1 0 28.8
    gates $x $y 4 1 1 0.6
    set top [gate_top $y 4]
    pin $gate m1 [expr {$x - 0.3}] [expr {$top + 0.14}] [expr {$x + 0.3}] [expr {$top + 0.6}]
}
line ax 26.75 [expr {[contact -13.0 1 1 1] - 0.2}] 9.72 1
line ar 27.8 [expr {[contact -20.0 1 1 1] - 0.2}] 4.96 1
line vdd 28.8 [expr {[contact -20.0 1 1 0] - 0.2}] [expr {$column(vdd) + 0.2}] 1

# compensation capacitor under the rows: top plate out, bottom plate vdd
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
gds write aux_p.gds
quit -noprompt
