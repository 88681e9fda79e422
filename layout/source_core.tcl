source [file join [file dirname [info script]] draw.tcl]

# sizes: mirror finger, cascodes, enable devices and kick capacitors (total width, length, fingers)
set width 21
set length 2.4
set input_cascode_size {80 0.5 4}
set output_cascode_size {1000 0.5 40}
set enable_p_size {20 0.4 2}
set enable_n_size {10 0.45 2}
set off_size {8 0.4 1}
set kick_side 16
set drain_side 29

units microns

# mirror: 4 rows of 44 fingers and a dummy at each end
set finger [kit sg13_hv_pmos w $width l $length nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set pitch [expr {$length + 0.38}]
set row_pitch [expr {$width + 3.0}]
set cells 46
set last [expr {$cells * $pitch}]
set centre [expr {23 * $pitch}]

# drain contact of each row's input and turnaround pair; point symmetric about the array's
# centre, and at the two points of a row whose bus potential is the row's mean
set input {14 32 14 32}
set turn {32 14 32 14}

foreach name {input_cascode output_cascode enable_p enable_n off} type {pmos pmos pmos nmos pmos} {
    lassign [set ${name}_size] w l nf
    set ${name}_w [expr {$w / double($nf)}]
    set ${name}_l $l
    set ${name}_nf $nf
    set $name [kit sg13_hv_$type w [set ${name}_w] l $l nf $nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
}
set kick [kit cap_cmim w $kick_side l $kick_side]
set drain_kick [kit cap_cmim w $drain_side l $drain_side]
set top_stack [kit via metalbot metal4 metaltop metal6 nxcuts 2 nycuts 2]

load source_core
units microns
box values 0 0 0 0

# left verticals and the extent of the well ties
set pin_x -3.0
set xin_x -4.5
set xturn_x -6.0
set tie_left -14.0
set tie_right [expr {$last + 10.4}]
set half_width [expr {$width / 2.0}]

for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $row_pitch}]
    for {set i 0} {$i < $cells} {incr i} {
        put $finger m_${row}_$i [expr {($i + 0.5) * $pitch}] $y
    }
    strips [expr {$cells * $pitch / 2.0}] $y $width $length $cells 1.0 1 2

    # source bus and xout bus, metal3; xin and xturn rise from their drains to metal4
    set vdd_low [expr {$y - $half_width + 0.3}]
    set vdd_high [expr {$y - 1.3}]
    set out_low [expr {$y - 0.7}]
    set out_high [expr {$y + $half_width - 4.5}]
    set pad_y [expr {$y + $half_width - 2.5}]
    bus [expr {$cells * $pitch / 2.0}] $width $length $cells 1.0 1 $vdd_low $vdd_high
    wire m3 [expr {2 * $pitch - 1.0}] $out_low [expr {$tie_right - 1.5}] $out_high

    # drains take metal2 only under their own bus, since xin, xturn and xout load the loops
    for {set k 0} {$k <= $cells} {incr k 2} {
        set xc [expr {$k * $pitch}]
        if {$k == 0 || $k == $cells} {
            set low $vdd_low
            set high $vdd_high
        } elseif {$k == [lindex $input $row] || $k == [lindex $turn $row]} {
            set low [expr {$pad_y - 0.4}]
            set high [expr {$pad_y + 0.4}]
            wire m3 [expr {$xc - 1.2}] $low [expr {$xc + 1.2}] $high
            set side [expr {$k == [lindex $input $row] ? -0.7 : 0.7}]
            via 3 [expr {$xc + $side}] $pad_y
        } else {
            set low $out_low
            set high $out_high
        }
        taps $xc $length 0 0 $low $high
    }

    # gates of the active fingers to pin, dummies tied to their outer contact
    set top [gate_top $y $width]
    wire m1 [expr {1.5 * $pitch - $length / 2.0 + 0.02}] [expr {$top + 0.14}] [expr {($cells - 1.5) * $pitch + $length / 2.0 - 0.02}] [expr {$top + 0.97}]
    wire m1 [expr {$pin_x - 0.2}] [expr {$top + 0.57}] [expr {1.5 * $pitch - 0.8}] [expr {$top + 0.97}]
    via 1 $pin_x [expr {$top + 0.77}]
    wire m1 -0.13 [expr {$top - 0.3}] 0.45 [expr {$top + 0.3}]
    wire m1 [expr {$last - 0.45}] [expr {$top - 0.3}] [expr {$last + 0.13}] [expr {$top + 0.3}]
}

# well ties between the rows, joined at the spine and at the right of the mirror
for {set row 0} {$row <= 4} {incr row} {
    set y [expr {$row * $row_pitch - $half_width - 1.4}]
    tap hvnsc hvnsd $tie_left $y [expr {$tie_right + 0.2}] [expr {$y + 0.16}]
    via 1 $centre [expr {$y + 0.08}]
    via 2 $centre [expr {$y + 0.08}]
    via 3 $centre [expr {$y + 0.08}]
}
set tie_bottom [expr {-$half_width - 1.4}]
set tie_top [expr {4 * $row_pitch - $half_width - 1.4 + 0.16}]

# supply line: one metal4 spine at the centre column ties the four row buses; the vdd port
# sits on it, between the middle rows, so that every row feeds it alike
wire m4 [expr {$centre - 5.0}] [expr {$tie_bottom - 0.1}] [expr {$centre + 5.0}] [expr {$tie_top + 0.1}]
for {set row 0} {$row < 4} {incr row} {
    set y [expr {$row * $row_pitch}]
    cuts 3 [expr {$centre - 5.0}] [expr {$y - $half_width + 0.3}] [expr {$centre + 5.0}] [expr {$y - 1.3}]
}
pin vdd m4 [expr {$centre - 5.0}] [expr {1.5 * $row_pitch - 0.5}] [expr {$centre + 5.0}] [expr {1.5 * $row_pitch + 0.5}]

# input cascode at the left of row 0 and turnaround cascode at the left of row 3: drains on
# the odd contacts (pin, turn), sources on the even ones (xin, xturn)
set cascode_x -10.5
set w $input_cascode_w
set l $input_cascode_l
set nf $input_cascode_nf
set cascode_half [expr {$w / 2.0}]
foreach name {input turn} y [list 0 [expr {3 * $row_pitch}]] {
    put $input_cascode ${name}_cascode $cascode_x $y
    taps $cascode_x $l $nf 1 [expr {$y - $cascode_half + 0.2}] [expr {$y - 0.4}]
    taps $cascode_x $l $nf 0 [expr {$y + 0.4}] [expr {$y + $cascode_half - 0.5}]
    gates $cascode_x $y $w $l $nf 0.7
    set ${name}_top [gate_top $y $w]
}
set left [expr {[contact $cascode_x $l $nf 0] - 0.2}]
set right [expr {[contact $cascode_x $l $nf $nf] + 0.2}]

wire m3 $left [expr {-$cascode_half + 0.2}] [expr {$pin_x + 0.3}] -0.4
via 2 $pin_x -2.6
wire m3 $left 0.4 [expr {$xin_x + 0.3}] [expr {$cascode_half - 0.5}]
via 3 $xin_x 2.45
pin gin m1 [expr {$cascode_x - 0.5}] [expr {$input_top + 0.14}] [expr {$cascode_x + 0.5}] [expr {$input_top + 0.7}]

set y [expr {3 * $row_pitch}]
wire m3 $left [expr {$y - $cascode_half + 0.2}] $right [expr {$y - 0.4}]
pin turn m3 $left [expr {$y - 3.0}] $right [expr {$y - 2.0}]
wire m3 $left [expr {$y + 0.4}] [expr {$xturn_x + 0.3}] [expr {$y + $cascode_half - 0.5}]
via 3 $xturn_x [expr {$y + 2.45}]
pin gturn m1 [expr {$cascode_x - 0.5}] [expr {$turn_top + 0.14}] [expr {$cascode_x + 0.5}] [expr {$turn_top + 0.7}]

set pin_top [expr {3 * $row_pitch + [gate_top 0 $width] + 0.77}]
wire m2 [expr {$pin_x - 0.3}] -2.8 [expr {$pin_x + 0.3}] [expr {$pin_top + 0.2}]
pin pin m2 [expr {$pin_x - 0.3}] 20 [expr {$pin_x + 0.3}] 21

# xin and xturn: a metal4 column over each of their drains, those of one net joined over
# metal5 and run to their cascode at the left; short and clear of xout
set low_drain [expr {14 * $pitch}]
set high_drain [expr {32 * $pitch}]
set pad_offset [expr {$half_width - 2.5}]
set join_low [expr {1.5 * $row_pitch - 2.0}]
set join_high [expr {1.5 * $row_pitch + 2.0}]
foreach net {xin xturn} side {-0.7 0.7} join [list $join_low $join_high] x_left [list $xin_x $xturn_x] \
        left_rows {{0 2} {1 3}} right_rows {{1 3} {0 2}} row_left {0 3} {
    set left_x [expr {$low_drain + $side}]
    set right_x [expr {$high_drain + $side}]
    lassign $left_rows first second
    wire m4 [expr {$left_x - 0.2}] [expr {$first * $row_pitch + $pad_offset - 0.2}] [expr {$left_x + 0.2}] [expr {$second * $row_pitch + $pad_offset + 0.2}]
    lassign $right_rows first second
    wire m4 [expr {$right_x - 0.2}] [expr {$first * $row_pitch + $pad_offset - 0.2}] [expr {$right_x + 0.2}] [expr {$second * $row_pitch + $pad_offset + 0.2}]
    via 4 $left_x $join
    via 4 $right_x $join
    wire m5 $left_x [expr {$join - 0.2}] $right_x [expr {$join + 0.2}]

    set y [expr {$row_left * $row_pitch}]
    wire m4 [expr {$x_left - 0.2}] [expr {$y + 2.25}] [expr {$x_left + 0.2}] [expr {$y + $pad_offset + 0.2}]
    wire m4 [expr {$x_left - 0.2}] [expr {$y + $pad_offset - 0.2}] $left_x [expr {$y + $pad_offset + 0.2}]
    pin $net m4 [expr {$x_left - 0.2}] [expr {$y + $pad_offset - 0.2}] [expr {$x_left + 0.8}] [expr {$y + $pad_offset + 0.2}]
}

# xout collector, metal3, beside the mirror
set xout_left [expr {$last + 3.0}]
set xout_right [expr {$xout_left + 6.0}]
wire m3 $xout_left [expr {-0.7}] $xout_right [expr {3 * $row_pitch + $half_width - 4.5}]
pin xout m3 $xout_left 30 $xout_right 31

# output cascode: sources to xout on the even contacts, drains to out on the odd ones
set w $output_cascode_w
set l $output_cascode_l
set nf $output_cascode_nf
set cascode_x [expr {$tie_right + 1.5 + $nf / 2.0 * ($l + 0.38)}]
set output_y 14.0
set cascode_half [expr {$w / 2.0}]
put $output_cascode output_cascode $cascode_x $output_y
strips $cascode_x $output_y $w $l $nf 0.2
bus $cascode_x $w $l $nf 0.2 0 [expr {$output_y - $cascode_half + 0.3}] [expr {$output_y - 0.6}] $xout_left
bus $cascode_x $w $l $nf 0.2 1 [expr {$output_y + 0.6}] [expr {$output_y + $cascode_half - 0.3}]
set mid_right [expr {[contact $cascode_x $l $nf $nf] + 0.2}]
pin out m3 [expr {$cascode_x - 1}] [expr {$output_y + 5}] [expr {$cascode_x + 1}] [expr {$output_y + 6}]
gates $cascode_x $output_y $w $l $nf 0.8
set output_top [gate_top $output_y $w]

foreach y [list [expr {$output_y - $cascode_half - 1.5}] [expr {$output_top + 1.5}]] {
    tap hvnsc hvnsd $tie_right $y [expr {$mid_right + 1.0}] [expr {$y + 0.16}]
}
tap hvnsc hvnsd [expr {$tie_right - 0.2}] $tie_bottom [expr {$tie_right + 0.2}] $tie_top

# enable switches right of the cascode: XMsp, XMoff, then XMsn outside the n-well
set switch_y 12.0
set sp_x [expr {$mid_right + 4.0}]
set off_x [expr {$sp_x + 3.0 + $enable_p_nf * ($enable_p_l + 0.38) / 2.0}]
set sn_x [expr {$off_x + 5.0 + $enable_n_nf * ($enable_n_l + 0.38) / 2.0}]
put $enable_p enable_p $sp_x $switch_y
put $off off $off_x $switch_y
put $enable_n enable_n $sn_x $switch_y
set widest [expr {max($enable_p_w, $off_w, $enable_n_w)}]
set line_gout [expr {$switch_y - $widest / 2.0 - 0.7}]
set line_gamp [expr {$switch_y - $widest / 2.0 - 1.3}]
set switch_tie [expr {$switch_y - $widest / 2.0 - 2.08}]
stubs $sp_x $switch_y $enable_p_w $enable_p_l $enable_p_nf 1 $line_gout
stubs $sp_x $switch_y $enable_p_w $enable_p_l $enable_p_nf 0 $line_gamp
stubs $off_x $switch_y $off_w $off_l $off_nf 0 $line_gout
stubs $off_x $switch_y $off_w $off_l $off_nf 1 $switch_tie 0
stubs $sn_x $switch_y $enable_n_w $enable_n_l $enable_n_nf 1 $line_gout
stubs $sn_x $switch_y $enable_n_w $enable_n_l $enable_n_nf 0 $line_gamp
set gout_x [expr {$mid_right + 1.8}]
set sn_right [contact $sn_x $enable_n_l $enable_n_nf $enable_n_nf]
wire m2 [expr {$gout_x - 0.2}] [expr {$line_gout - 0.15}] [expr {$sn_right + 0.2}] [expr {$line_gout + 0.15}]
wire m2 [contact $sp_x $enable_p_l $enable_p_nf 0] [expr {$line_gamp - 0.15}] $sn_right [expr {$line_gamp + 0.15}]
pin gamp m2 [contact $sp_x $enable_p_l $enable_p_nf 0] [expr {$line_gamp - 0.15}] [contact $sp_x $enable_p_l $enable_p_nf $enable_p_nf] [expr {$line_gamp + 0.15}]
set off_right [contact $off_x $off_l $off_nf $off_nf]
tap hvnsc hvnsd [expr {$mid_right + 0.5}] $switch_tie [expr {$off_right + 0.5}] [expr {$switch_tie + 0.16}]
tap hvnsc hvnsd [expr {$mid_right + 0.92}] [expr {$output_y - $cascode_half - 1.5}] [expr {$mid_right + 1.08}] [expr {$switch_tie + 0.16}]

# gout: the output cascode's gates down to the switch line
wire m1 [expr {[contact $cascode_x $l $nf $nf] - 0.5}] [expr {$output_top + 0.14}] [expr {$gout_x + 0.2}] [expr {$output_top + 0.8}]
via 1 $gout_x [expr {$output_top + 0.47}]
wire m2 [expr {$gout_x - 0.2}] $line_gout [expr {$gout_x + 0.2}] [expr {$output_top + 0.47}]

# switch gates: anodb on XMsp, anod on XMoff and XMsn
gates $sp_x $switch_y $enable_p_w $enable_p_l $enable_p_nf 0.6
gates $off_x $switch_y $off_w $off_l $off_nf 0.6
gates $sn_x $switch_y $enable_n_w $enable_n_l $enable_n_nf 0.6
set sp_top [gate_top $switch_y $enable_p_w]
set off_top [gate_top $switch_y $off_w]
set sn_top [gate_top $switch_y $enable_n_w]
pin anodb m1 [expr {$sp_x - 0.3}] [expr {$sp_top + 0.14}] [expr {$sp_x + 0.3}] [expr {$sp_top + 0.6}]
set anod_top [expr {max($off_top, $sn_top)}]
wire m1 [expr {$off_x - 0.2}] [expr {$off_top + 0.14}] [expr {$off_x + 0.2}] [expr {$anod_top + 0.6}]
wire m1 [expr {$sn_x - 0.2}] [expr {$sn_top + 0.14}] [expr {$sn_x + 0.2}] [expr {$anod_top + 0.6}]
wire m1 [expr {$off_x - 0.2}] [expr {$anod_top + 0.14}] [expr {$sn_x + 0.2}] [expr {$anod_top + 0.6}]
pin anod m1 [expr {$off_x - 0.2}] [expr {$off_top + 0.14}] [expr {$off_x + 0.2}] [expr {$off_top + 0.6}]

# one n-well over the pmos devices; XMsn with its own substrate tie outside it
set well_right [expr {$off_right + 1.3}]
wire nwell [expr {$tie_left - 1.0}] [expr {$tie_bottom - 1.0}] $well_right [expr {$tie_top + 1.0}]
set sn_left [contact $sn_x $enable_n_l $enable_n_nf 0]
set ptap_y [expr {$anod_top + 1.3}]
tap hvpsc hvpsd [expr {$sn_left - 0.3}] $ptap_y [expr {$sn_right + 0.3}] [expr {$ptap_y + 0.16}]
pin vss m1 [expr {$sn_left - 0.3}] [expr {$ptap_y - 0.05}] [expr {$sn_left + 0.5}] [expr {$ptap_y + 0.21}]

# kick capacitor: bottom plate anodb, top plate gout
set kick_x [expr {$sn_right + 6.0 + $kick_side / 2.0}]
set kick_y [expr {$sp_top + 3.0}]
put $kick kick $kick_x $kick_y
via 1 $sp_x [expr {$sp_top + 0.37}]
via 2 $sp_x [expr {$sp_top + 0.37}]
via 3 $sp_x [expr {$sp_top + 0.37}]
via 4 $sp_x [expr {$sp_top + 0.37}]
wire m5 [expr {$sp_x - 0.3}] [expr {$sp_top + 0.07}] [expr {$kick_x - $kick_side / 2.0 + 1.0}] [expr {$sp_top + 1.07}]

set stack_x [expr {$sn_right + 1.5}]
wire m2 [expr {$sn_right - 0.2}] [expr {$line_gout - 0.15}] $stack_x [expr {$line_gout + 0.15}]
via 2 $stack_x $line_gout
via 3 $stack_x $line_gout
put $top_stack kick_stack $stack_x $line_gout
wire m6 [expr {$stack_x - 1.2}] [expr {$line_gout - 1.2}] [expr {$stack_x + 1.2}] [expr {$kick_y + 3.0}]
wire m6 [expr {$stack_x - 1.2}] [expr {$kick_y + 1.0}] [expr {$kick_x - $kick_side / 2.0 + 3.0}] [expr {$kick_y + 3.0}]

# drain kick above the output cascode, clear of its out bus: top plate xout, tied to the
# collector beside it by a short metal6 run; bottom plate anodb, joined to the kick's on metal5
set drain_x [expr {$xout_right + 3.1 + $drain_side / 2.0}]
set drain_y [expr {$output_top + 3.0 + $drain_side / 2.0}]
put $drain_kick drain_kick $drain_x $drain_y
set xout_x [expr {($xout_left + $xout_right) / 2.0}]
via 3 $xout_x $drain_y
put $top_stack xout_stack $xout_x $drain_y
wire m6 [expr {$xout_x - 1.2}] [expr {$drain_y - 1.2}] [expr {$drain_x - $drain_side / 2.0 + 3.0}] [expr {$drain_y + 1.2}]

set drain_low [expr {$drain_y - $drain_side / 2.0 - 0.6}]
set kick_left [expr {$kick_x - $kick_side / 2.0}]
wire m5 [expr {$drain_x + $drain_side / 2.0}] $drain_low [expr {$kick_left + 1.4}] [expr {$drain_low + 2.0}]
wire m5 [expr {$kick_left - 0.6}] [expr {$kick_y + $kick_side / 2.0 - 1.0}] [expr {$kick_left + 1.4}] [expr {$drain_low + 2.0}]

select top cell
gds write source_core.gds
quit -noprompt
