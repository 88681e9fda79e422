source [file join [file dirname [info script]] draw.tcl]

units microns

# unit array: 7 x 9 units in a ring of dummies, columns 0 and 10, rows 0 and 8
set unit [kit sg13_hv_nmos w 1 l 20 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set pitch_x 21.7
set pitch_y 5.6
set half_unit 10.34
set ring_left -11.2
set ring_right [expr {10 * $pitch_x + 11.2}]

# bit of each unit, top row of the map is row 7; the groups are point symmetric about the
# centre unit, so every group's centroid is the array's centre
set map {
    545454545
    352535253
    545454545
    351505153
    545454545
    352535253
    545454545
}

# cascode and steering slices, one per bit: fingers of 4 um or less
set cascode_w {1 2 4 4 4 4}
set cascode_nf {1 1 1 2 4 8}
set switch_w {2 2 2 4 4 4}
set switch_nf {1 1 1 1 2 4}
foreach bit {0 1 2 3 4 5} {
    set cascode($bit) [kit sg13_hv_nmos w [lindex $cascode_w $bit] l 1 nf [lindex $cascode_nf $bit] \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    set steering($bit) [kit sg13_hv_pmos w [lindex $switch_w $bit] l 0.5 nf [lindex $switch_nf $bit] \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
}

load dac
units microns
box values 0 0 0 0

# group buses beside the array, metal3
set bus_x0 [expr {$ring_right + 2.0}]
foreach bit {0 1 2 3 4 5} { set bus($bit) [expr {$bus_x0 + 1.0 * $bit}] }
set vcn_x [expr {$bus_x0 + 6.5}]
set vbn_x [expr {$ring_left - 1.5}]

# substrate ring and one tie strip under every row
set ring_bottom -3.98
set ring_top [expr {9 * $pitch_y - 3.98}]
for {set row 0} {$row <= 9} {incr row} {
    set y [expr {$row * $pitch_y - 3.98}]
    tap hvpsc hvpsd $ring_left $y $ring_right [expr {$y + 0.16}]
}
tap hvpsc hvpsd [expr {$ring_left - 0.08}] $ring_bottom [expr {$ring_left + 0.08}] [expr {$ring_top + 0.16}]
set slice_top [expr {5 * 2 * $pitch_y + 3.9 - 4.42}]
tap hvpsc hvpsd [expr {$ring_right - 0.08}] $ring_bottom [expr {$ring_right + 0.08}] [expr {max($ring_top + 0.16, $slice_top)}]
pin vss m1 [expr {$ring_left - 0.13}] 10 [expr {$ring_left + 0.13}] 11

set track_low 1e9
set track_high -1e9
for {set row 0} {$row <= 8} {incr row} {
    set y [expr {$row * $pitch_y}]
    set bits {}
    if {$row >= 1 && $row <= 7} {
        set bits [lsort -unique [split [lindex $map [expr {7 - $row}]] ""]]
    }

    for {set column 0} {$column <= 10} {incr column} {
        set x [expr {$column * $pitch_x}]
        put $unit u_${row}_$column $x $y
        if {$row == 0 || $row == 8 || $column == 0 || $column == 10} {
            # dummy: drain, gate and source on one metal1 plate down to the tie strip
            wire m1 [expr {$x - $half_unit}] [expr {$y - 3.9}] [expr {$x + $half_unit}] [expr {$y + 0.73}]
            continue
        }
        set bit [string index [lindex $map [expr {7 - $row}]] [expr {$column - 1}]]
        set track [expr {$y - 1.3 - 0.6 * [lsearch $bits $bit]}]
        stubs $x $y 1 20 1 0 $track
        stubs $x $y 1 20 1 1 [expr {$y - 3.9}] 0
    }

    # drain tracks, metal2, each to its group bus
    foreach bit $bits {
        set track [expr {$y - 1.3 - 0.6 * [lsearch $bits $bit]}]
        wire m2 [expr {$pitch_x - 10.34}] [expr {$track - 0.15}] [expr {$bus($bit) + 0.2}] [expr {$track + 0.15}]
        via 2 $bus($bit) $track
        set low($bit) [expr {min([info exists low($bit)] ? $low($bit) : 1e9, $track)}]
        set high($bit) [expr {max([info exists high($bit)] ? $high($bit) : -1e9, $track)}]
    }

    # gate line on metal1, out past the left dummy on metal2 to vbn
    if {$bits ne ""} {
        set left [expr {$pitch_x - 9.94}]
        wire m1 $left [expr {$y + 0.545}] [expr {9 * $pitch_x + 9.94}] [expr {$y + 0.705}]
        wire m1 $left [expr {$y + 0.52}] [expr {$left + 0.6}] [expr {$y + 0.73}]
        via 1 [expr {$left + 0.3}] [expr {$y + 0.625}]
        wire m2 $vbn_x [expr {$y + 0.475}] [expr {$left + 0.3}] [expr {$y + 0.775}]
    }
}
wire m2 [expr {$vbn_x - 0.2}] [expr {$pitch_y + 0.475}] [expr {$vbn_x + 0.2}] [expr {7 * $pitch_y + 0.775}]
pin vbn m2 [expr {$vbn_x - 0.2}] [expr {4 * $pitch_y}] [expr {$vbn_x + 0.2}] [expr {4 * $pitch_y + 1}]

# slices: cascode, then the on and off switches in one n-well
# the m lines cross the bus channel between the drain track bands of the array
set slice_pitch [expr {2 * $pitch_y}]
set slice_y0 3.9
set cascode_x [expr {$vcn_x + 4.0}]
set well_left [expr {$cascode_x + 14.0}]
set on_x [expr {$well_left + 4.0}]
set off_x [expr {$on_x + 7.0}]
set well_right [expr {$off_x + 5.0}]
set idac_x [expr {$well_right + 1.5}]
set vdd_x [expr {$well_right - 0.9}]
foreach bit {0 1 2 3 4 5} {
    set y [expr {$slice_y0 + $bit * $slice_pitch}]
    set cw [lindex $cascode_w $bit]
    set cnf [lindex $cascode_nf $bit]
    set sw [lindex $switch_w $bit]
    set snf [lindex $switch_nf $bit]
    set cx [expr {$cascode_x + ($cnf / 2.0) * 1.38}]
    put $cascode($bit) cascode_$bit $cx $y
    put $steering($bit) on_$bit $on_x $y
    put $steering($bit) off_$bit $off_x $y

    # lines under the slice: s at -2.7, m and vdd at -3.3, idac at -3.9
    set line_s [expr {$y - 2.7}]
    set line_m [expr {$y - 3.3}]
    set line_idac [expr {$y - 3.9}]

    stubs $cx $y $cw 1 $cnf 0 $line_m
    stubs $cx $y $cw 1 $cnf 1 $line_s
    wire m2 $bus($bit) [expr {$line_m - 0.15}] [contact $cx 1 $cnf $cnf] [expr {$line_m + 0.15}]
    via 2 $bus($bit) $line_m
    set low($bit) [expr {min($low($bit), $line_m)}]
    set high($bit) [expr {max($high($bit), $line_m)}]

    # switch source: the right contact of a single finger, else the even contacts
    stubs $on_x $y $sw 0.5 $snf [expr {$snf == 1}] $line_s
    stubs $off_x $y $sw 0.5 $snf [expr {$snf == 1}] $line_s
    stubs $on_x $y $sw 0.5 $snf [expr {$snf != 1}] $line_idac
    stubs $off_x $y $sw 0.5 $snf [expr {$snf != 1}] $line_m
    wire m2 [expr {[contact $cx 1 $cnf 1] - 0.2}] [expr {$line_s - 0.15}] \
        [expr {[contact $off_x 0.5 $snf $snf] + 0.2}] [expr {$line_s + 0.15}]
    wire m2 [expr {[contact $off_x 0.5 $snf 0] - 0.2}] [expr {$line_m - 0.15}] $vdd_x [expr {$line_m + 0.15}]
    via 1 $vdd_x $line_m
    wire m2 [expr {[contact $on_x 0.5 $snf 0] - 0.2}] [expr {$line_idac - 0.15}] $idac_x [expr {$line_idac + 0.15}]

    # gates: vcn through metal3, the switch gates are ports
    gates $cx $y $cw 1 $cnf 0.6
    set top [gate_top $y $cw]
    wire m1 [expr {$vcn_x - 0.2}] [expr {$top + 0.14}] [expr {[contact $cx 1 $cnf 0] + 0.5}] [expr {$top + 0.6}]
    via 1 $vcn_x [expr {$top + 0.37}]
    via 2 $vcn_x [expr {$top + 0.37}]
    foreach side {on off} name [list d${bit}b d$bit] {
        set sx [set ${side}_x]
        gates $sx $y $sw 0.5 $snf 0.6
        set top [gate_top $y $sw]
        pin $name m1 [expr {$sx - 0.2}] [expr {$top + 0.14}] [expr {$sx + 0.2}] [expr {$top + 0.6}]
    }

    # substrate tie under the cascode
    tap hvpsc hvpsd $ring_right [expr {$y - 4.58}] [expr {$well_left - 1.5}] [expr {$y - 4.42}]
}

# group buses and vcn, metal3
foreach bit {0 1 2 3 4 5} {
    wire m3 [expr {$bus($bit) - 0.2}] [expr {$low($bit) - 0.2}] [expr {$bus($bit) + 0.2}] [expr {$high($bit) + 0.2}]
}
set vcn_low [expr {[gate_top $slice_y0 1] + 0.17}]
set vcn_high [expr {[gate_top [expr {$slice_y0 + 5 * $slice_pitch}] 4] + 0.57}]
wire m3 [expr {$vcn_x - 0.2}] $vcn_low [expr {$vcn_x + 0.2}] $vcn_high
pin vcn m3 [expr {$vcn_x - 0.2}] $vcn_low [expr {$vcn_x + 0.2}] [expr {$vcn_low + 1}]

# n-well of the switches, tied to vdd along its right side
set well_bottom [expr {$slice_y0 - 4.3}]
set well_top [expr {$slice_y0 + 5 * $slice_pitch + 3.2}]
wire nwell $well_left $well_bottom $well_right $well_top
tap hvnsc hvnsd [expr {$vdd_x - 0.08}] [expr {$well_bottom + 0.8}] [expr {$vdd_x + 0.08}] [expr {$well_top - 0.8}]
pin vdd m1 [expr {$vdd_x - 0.13}] [expr {$well_top - 2}] [expr {$vdd_x + 0.13}] [expr {$well_top - 1}]

wire m2 [expr {$idac_x - 0.2}] [expr {$slice_y0 - 4.05}] [expr {$idac_x + 0.2}] [expr {$slice_y0 + 5 * $slice_pitch - 3.75}]
pin idac m2 [expr {$idac_x - 0.2}] [expr {$slice_y0 - 4.05}] [expr {$idac_x + 0.2}] [expr {$slice_y0 - 3}]

select top cell
gds write dac.gds
quit -noprompt
