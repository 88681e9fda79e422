source [file join [file dirname [info script]] draw.tcl]

# the generator joins the plates of a 2 x 2 array by columns only
proc join_columns {x y size} {
    foreach side {-1 1} {
        set yc [expr {$y + $side * ($size / 2.0 + 0.9)}]
        wire m5 [expr {$x - 1.0}] [expr {$yc - 2.0}] [expr {$x + 1.0}] [expr {$yc + 2.0}]
        wire m6 [expr {$x - 3.0}] [expr {$yc - 1.0}] [expr {$x + 3.0}] [expr {$yc + 1.0}]
    }
}

units microns

# mirror: 4 rows of 42 fingers and a dummy at each end, one finger 19.25 um by 5.6 um
set finger [kit sg13_hv_nmos w 19.25 l 5.6 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set width 19.25
set length 5.6
set pitch [expr {$length + 0.38}]
set row_pitch 21.9
set cells 44
set last [expr {$cells * $pitch}]
set centre [expr {22 * $pitch}]

# the input pair of each row, as drain contact index; point symmetric about the array's centre
set input {12 32 12 32}

set input_cascode [kit sg13_hv_nmos w 10 l 0.5 nf 4 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set output_cascode [kit sg13_hv_nmos w 15 l 0.6 nf 40 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set split_cascode [kit sg13_hv_nmos w 25 l 0.5 nf 40 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set enable_n [kit sg13_hv_nmos w 5 l 0.45 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set enable_p [kit sg13_hv_pmos w 10 l 0.4 nf 2 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set off [kit sg13_hv_nmos w 4 l 0.45 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set kick_size 8.5
set kick [kit cap_cmim w $kick_size l $kick_size nx 2 ny 2]
set drain_kick_width 29
set drain_kick [kit cap_cmim w $drain_kick_width l 22.5 nx 2 ny 1]
set top_stack [kit via metalbot metal4 metaltop metal6 nxcuts 2 nycuts 2]

load sink_core
units microns
box values 0 0 0 0

# left verticals and the extent of the substrate ties
set nin_x -3.0
set xin_x -4.5
set tie_left -13.0
set tie_right 273.5

for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $row_pitch}]
    set in_drain [lindex $input $row]
    for {set i 0} {$i < $cells} {incr i} {
        put $finger m_${row}_$i [expr {($i + 0.5) * $pitch}] $y
    }
    strips [expr {$cells * $pitch / 2.0}] $y $width $length $cells 1.0 1 2

    # source bus and xout bus, metal3; xin rises from its drain contacts to metal4
    set vss_low [expr {$y - 9.3}]
    set vss_high [expr {$y - 1.3}]
    set out_low [expr {$y - 0.7}]
    set out_high [expr {$y + 5.3}]
    bus [expr {$cells * $pitch / 2.0}] $width $length $cells 1.0 1 $vss_low $vss_high
    wire m3 [expr {2 * $pitch - 1.0}] $out_low [expr {$tie_right - 1.5}] $out_high

    # drains take metal2 only under their own bus, since xin and xout load the loops
    for {set k 0} {$k <= 44} {incr k 2} {
        set xc [expr {$k * $pitch}]
        if {$k == 0 || $k == 44} {
            set low $vss_low
            set high $vss_high
        } elseif {$k == $in_drain} {
            set low [expr {$y + 7.2}]
            set high [expr {$y + 8.0}]
            wire m3 [expr {$xc - 0.4}] $low [expr {$xc + 0.4}] $high
            via 3 $xc [expr {$y + 7.6}]
        } else {
            set low $out_low
            set high $out_high
        }
        taps $xc $length 0 0 $low $high
    }

    # gates of the active fingers to nin, dummies tied to their outer contact
    set top [gate_top $y $width]
    wire m1 [expr {1.5 * $pitch - 2.78}] [expr {$top + 0.14}] [expr {42.5 * $pitch + 2.78}] [expr {$top + 0.97}]
    wire m1 [expr {$nin_x - 0.2}] [expr {$top + 0.57}] [expr {1.5 * $pitch - 2.0}] [expr {$top + 0.97}]
    via 1 $nin_x [expr {$top + 0.77}]
    wire m1 -0.13 [expr {$top - 0.3}] 0.45 [expr {$top + 0.3}]
    wire m1 [expr {$last - 0.45}] [expr {$top - 0.3}] [expr {$last + 0.13}] [expr {$top + 0.3}]
}

# substrate ties between the rows, joined at the spine and at the right of the mirror
for {set row 0} {$row <= 4} {incr row} {
    set y [expr {$row * $row_pitch - 10.83}]
    tap hvpsc hvpsd $tie_left $y $tie_right [expr {$y + 0.16}]
    via 1 $centre [expr {$y + 0.08}]
    via 2 $centre [expr {$y + 0.08}]
    via 3 $centre [expr {$y + 0.08}]
}
set tie_top [expr {4 * $row_pitch - 10.83 + 0.16}]

# source line: one metal4 spine at the centre column ties the four row buses; the vss
# port sits on it, between the middle rows, so that every row feeds it alike
set spine_low -10.9
set spine_high [expr {$tie_top + 0.1}]
wire m4 [expr {$centre - 5.0}] $spine_low [expr {$centre + 5.0}] $spine_high
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $row_pitch}]
    cuts 3 [expr {$centre - 5.0}] [expr {$y - 9.3}] [expr {$centre + 5.0}] [expr {$y - 1.3}]
}
pin vss m4 [expr {$centre - 5.0}] [expr {1.5 * $row_pitch - 0.5}] [expr {$centre + 5.0}] [expr {1.5 * $row_pitch + 0.5}]

# input cascode at the left, drain nin on its odd contacts
set cascode_x -9.0
put $input_cascode input_cascode $cascode_x 0
taps $cascode_x 0.5 4 1 -4.8 -0.4
taps $cascode_x 0.5 4 0 0.4 4.5
wire m3 [expr {[contact $cascode_x 0.5 4 0] - 0.2}] -4.8 [expr {$nin_x + 0.3}] -0.4
wire m3 [expr {[contact $cascode_x 0.5 4 0] - 0.2}] 0.4 [expr {$xin_x + 0.3}] 4.5
via 2 $nin_x -2.6
via 3 $xin_x 2.45
gates $cascode_x 0 10 0.5 4 0.7
pin gin m1 [expr {$cascode_x - 0.5}] [expr {[gate_top 0 10] + 0.14}] [expr {$cascode_x + 0.5}] [expr {[gate_top 0 10] + 0.7}]

set nin_top [expr {3 * $row_pitch + [gate_top 0 $width] + 0.77}]
wire m2 [expr {$nin_x - 0.3}] -2.8 [expr {$nin_x + 0.3}] [expr {$nin_top + 0.2}]
pin nin m2 [expr {$nin_x - 0.3}] 20 [expr {$nin_x + 0.3}] 21

# xin: a metal4 column over each pair of input drains, joined over metal5 and run to the
# input cascode at the left; short and clear of xout, since it loads the input loop
set left_drain [expr {[lindex $input 0] * $pitch}]
set right_drain [expr {[lindex $input 1] * $pitch}]
set join_y [expr {2 * $row_pitch - 10.75}]
wire m4 [expr {$left_drain - 0.2}] 7.4 [expr {$left_drain + 0.2}] [expr {2 * $row_pitch + 7.8}]
wire m4 [expr {$right_drain - 0.2}] [expr {$row_pitch + 7.4}] [expr {$right_drain + 0.2}] [expr {3 * $row_pitch + 7.8}]
wire m4 [expr {$xin_x - 0.2}] 2.25 [expr {$xin_x + 0.2}] 7.8
wire m4 [expr {$xin_x - 0.2}] 7.4 $left_drain 7.8
via 4 $left_drain $join_y
via 4 $right_drain $join_y
wire m5 $left_drain [expr {$join_y - 0.2}] $right_drain [expr {$join_y + 0.2}]
pin xin m4 [expr {$xin_x - 0.2}] 7.4 [expr {$xin_x + 0.8}] 7.8

# xout collector, metal3, beside the mirror
set xout_left [expr {$last + 3.0}]
set xout_right [expr {$xout_left + 6.0}]
wire m3 $xout_left -0.7 $xout_right [expr {3 * $row_pitch + 5.3}]
pin xout m3 $xout_left 30 $xout_right 31

# output cascode and the plain cascode above it; mid is one metal3 plate across both
set cascode_x [expr {$tie_right + 1.5 + 20 * 0.98}]
set output_y 12.0
set split_y 34.5
put $output_cascode output_cascode $cascode_x $output_y
put $split_cascode split_cascode $cascode_x $split_y
strips $cascode_x $output_y 15 0.6 40 0.2
strips $cascode_x $split_y 25 0.5 40 0.2
bus $cascode_x 15 0.6 40 0.2 0 [expr {$output_y - 7.2}] [expr {$output_y - 0.6}] $xout_left
bus $cascode_x 15 0.6 40 0.2 1 [expr {$output_y + 0.6}] [expr {$output_y + 7.0}]
bus $cascode_x 25 0.5 40 0.2 0 [expr {$split_y - 12.2}] [expr {$split_y - 1.0}]
bus $cascode_x 25 0.5 40 0.2 1 [expr {$split_y + 0.2}] [expr {$split_y + 12.1}]
set mid_right [expr {[contact $cascode_x 0.6 40 40] + 0.2}]
wire m3 [expr {[contact $cascode_x 0.6 40 0] - 0.2}] [expr {$output_y + 0.6}] $mid_right [expr {$split_y - 1.0}]
pin out m3 [expr {$cascode_x - 1}] [expr {$split_y + 5}] [expr {$cascode_x + 1}] [expr {$split_y + 6}]

gates $cascode_x $output_y 15 0.6 40 0.8
gates $cascode_x $split_y 25 0.5 40 0.7
set split_top [gate_top $split_y 25]
pin vcs m1 [expr {$cascode_x - 1}] [expr {$split_top + 0.14}] [expr {$cascode_x + 1}] [expr {$split_top + 0.7}]

foreach y [list [expr {$output_y - 8.4}] [expr {[gate_top $output_y 15] + 1.5}] [expr {$split_top + 1.5}]] {
    tap hvpsc hvpsd $tie_right $y [expr {$mid_right + 1.0}] [expr {$y + 0.16}]
}
tap hvpsc hvpsd [expr {$tie_right - 0.08}] [expr {-$row_pitch / 2 - 0.33}] [expr {$tie_right + 0.08}] [expr {$split_top + 1.66}]

# enable switches right of the cascodes: XMsn, XMoff, then XMsp in its n-well
set switch_y 12.0
set sn_x [expr {$mid_right + 4.0}]
set off_x [expr {$sn_x + 3.0}]
set sp_x [expr {$off_x + 5.0}]
put $enable_n enable_n $sn_x $switch_y
put $off off $off_x $switch_y
put $enable_p enable_p $sp_x $switch_y
set line_gout [expr {$switch_y - 5.7}]
set line_gamp [expr {$switch_y - 6.3}]
set switch_tie [expr {$switch_y - 7.08}]
stubs $sn_x $switch_y 5 0.45 2 1 $line_gout
stubs $sn_x $switch_y 5 0.45 2 0 $line_gamp
stubs $off_x $switch_y 4 0.45 1 0 $line_gout
stubs $off_x $switch_y 4 0.45 1 1 $switch_tie 0
stubs $sp_x $switch_y 10 0.4 2 1 $line_gout
stubs $sp_x $switch_y 10 0.4 2 0 $line_gamp
set gout_x [expr {$mid_right + 1.8}]
wire m2 [expr {$gout_x - 0.2}] [expr {$line_gout - 0.15}] [expr {[contact $sp_x 0.4 2 1] + 0.2}] [expr {$line_gout + 0.15}]
wire m2 [contact $sn_x 0.45 2 0] [expr {$line_gamp - 0.15}] [contact $sp_x 0.4 2 2] [expr {$line_gamp + 0.15}]
pin gamp m2 [contact $sn_x 0.45 2 0] [expr {$line_gamp - 0.15}] [contact $sn_x 0.45 2 2] [expr {$line_gamp + 0.15}]
tap hvpsc hvpsd [expr {$mid_right + 0.5}] $switch_tie [expr {$off_x + 1.0}] [expr {$switch_tie + 0.16}]
tap hvpsc hvpsd [expr {$mid_right + 0.92}] [expr {$output_y - 8.4}] [expr {$mid_right + 1.08}] [expr {$switch_tie + 0.16}]

# gout: the output cascode's gates down to the switch line
set output_top [gate_top $output_y 15]
wire m1 [expr {[contact $cascode_x 0.6 40 40] - 0.5}] [expr {$output_top + 0.14}] [expr {$gout_x + 0.2}] [expr {$output_top + 0.8}]
via 1 $gout_x [expr {$output_top + 0.47}]
wire m2 [expr {$gout_x - 0.2}] $line_gout [expr {$gout_x + 0.2}] [expr {$output_top + 0.47}]

# switch gates: cath on XMsn, cathb on XMoff and XMsp
gates $sn_x $switch_y 5 0.45 2 0.6
gates $off_x $switch_y 4 0.45 1 0.6
gates $sp_x $switch_y 10 0.4 2 0.6
set sn_top [gate_top $switch_y 5]
set off_top [gate_top $switch_y 4]
set sp_top [gate_top $switch_y 10]
pin cath m1 [expr {$sn_x - 0.3}] [expr {$sn_top + 0.14}] [expr {$sn_x + 0.3}] [expr {$sn_top + 0.6}]
wire m1 [expr {$off_x + 0.2}] [expr {$off_top + 0.14}] [expr {$off_x + 0.6}] [expr {$sp_top + 0.6}]
wire m1 [expr {$off_x + 0.2}] [expr {$sp_top + 0.14}] $sp_x [expr {$sp_top + 0.6}]
pin cathb m1 [expr {$off_x - 0.2}] [expr {$off_top + 0.14}] [expr {$off_x + 0.2}] [expr {$off_top + 0.6}]

set well_left [expr {$sp_x - 2.6}]
set well_right [expr {$sp_x + 2.6}]
set well_bottom [expr {[gate_bottom $switch_y 10] - 0.7}]
set ntap_y [expr {$sp_top + 1.3}]
wire nwell $well_left $well_bottom $well_right [expr {$ntap_y + 1.0}]
tap hvnsc hvnsd [expr {$well_left + 0.85}] $ntap_y [expr {$well_right - 0.85}] [expr {$ntap_y + 0.16}]
pin vdd m1 [expr {$well_left + 0.8}] [expr {$ntap_y - 0.05}] [expr {$well_left + 1.6}] [expr {$ntap_y + 0.21}]

# kick capacitor: bottom plate cath, top plate gout
set kick_x [expr {$well_right + 4.5 + $kick_size}]
set kick_y 10.0
put $kick kick $kick_x $kick_y
join_columns $kick_x $kick_y $kick_size
via 1 $sn_x [expr {$sn_top + 0.37}]
via 2 $sn_x [expr {$sn_top + 0.37}]
via 3 $sn_x [expr {$sn_top + 0.37}]
via 4 $sn_x [expr {$sn_top + 0.37}]
wire m5 [expr {$sn_x - 0.3}] [expr {$sn_top + 0.07}] [expr {$kick_x - $kick_size}] [expr {$sn_top + 1.07}]

set stack_x [expr {$well_right + 1.2}]
wire m2 [expr {[contact $sp_x 0.4 2 1] - 0.2}] [expr {$line_gout - 0.15}] $stack_x [expr {$line_gout + 0.15}]
via 2 $stack_x $line_gout
via 3 $stack_x $line_gout
put $top_stack kick_stack $stack_x $line_gout
wire m6 [expr {$stack_x - 1.2}] [expr {$line_gout - 1.2}] [expr {$kick_x - $kick_size / 2.0 - 0.5}] [expr {$line_gout + 1.2}]

# drain kick right of the kick, its two plates joined across the gap: bottom plate cath,
# from the kick's lower row on metal5; top plate xout, from the top of the xout collector
# over metal6
set drain_x [expr {$kick_x + $kick_size + 6.0 + $drain_kick_width}]
set drain_y $kick_y
put $drain_kick drain_kick $drain_x $drain_y
wire m5 [expr {$drain_x - 1.0}] [expr {$drain_y - 2.0}] [expr {$drain_x + 1.0}] [expr {$drain_y + 2.0}]
wire m6 [expr {$drain_x - 3.0}] [expr {$drain_y - 1.0}] [expr {$drain_x + 3.0}] [expr {$drain_y + 1.0}]
set row_low [expr {$kick_y - $kick_size / 2.0 - 0.9}]
wire m5 [expr {$kick_x + $kick_size}] [expr {$row_low - 1.0}] [expr {$drain_x - $drain_kick_width}] [expr {$row_low + 1.0}]
set xout_x [expr {($xout_left + $xout_right) / 2.0}]
set xout_y [expr {3 * $row_pitch + 2.0}]
via 3 $xout_x $xout_y
put $top_stack xout_stack $xout_x $xout_y
wire m6 [expr {$xout_x - 1.2}] [expr {$xout_y - 1.2}] [expr {$drain_x + 1.2}] [expr {$xout_y + 1.2}]
wire m6 [expr {$drain_x - 1.2}] $drain_y [expr {$drain_x + 1.2}] [expr {$xout_y + 1.2}]

select top cell
gds write sink_core.gds
quit -noprompt
