source [file join [file dirname [info script]] draw.tcl]

# a return: the dummy in rows of fingers with every contact on chan, the two switches below
# it, ties between all rows. The on switch's outer contacts are chan and its inner ones the
# rail, so its finger count must be even; the off switch's even contacts are chan and its odd
# ones xin.
# nets names the cell's ports: rail, gate line, xin, the on switch's gate, the off switch's gate
proc draw_return {cell mos nets sizes} {
    dict with sizes {}
    lassign $nets rail line xin on_gate off_gate
    if {$mos eq "sg13_hv_pmos"} {
        lassign {hvnsc hvnsd} contact_layer diffusion_layer
    } else {
        lassign {hvpsc hvpsd} contact_layer diffusion_layer
    }
    if {$on_nf % 2} { error "the on switch's finger count must be even" }

    set finger [kit $mos w $finger_w l $finger_l nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    set on [kit $mos w [expr {$on_w / double($on_nf)}] l $on_l nf $on_nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    set off [kit $mos w [expr {$off_w / double($off_nf)}] l $off_l nf $off_nf topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]

    load $cell
    units microns
    box values 0 0 0 0

    set pitch [expr {$finger_l + 0.38}]
    set rows [expr {($fingers + $per_row - 1) / $per_row}]
    set row_pitch [expr {$finger_w + 3.75}]
    set collector_x -1.5
    set line_x [expr {$per_row * $pitch + 1.5}]
    set tie_left -3.6
    set tie_right [expr {$line_x + 1.0}]

    # dummy rows, each contact down to the row's chan line, gates out to the line column
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        set count [expr {min($per_row, $fingers - $row * $per_row)}]
        for {set i 0} {$i < $count} {incr i} {
            put $finger dummy_${row}_$i [expr {($i + 0.5) * $pitch}] $y
        }
        set centre [expr {$count * $pitch / 2.0}]
        set chan_y [expr {$y - $finger_w / 2.0 - 0.675}]
        stubs $centre $y $finger_w $finger_l $count 0 $chan_y
        stubs $centre $y $finger_w $finger_l $count 1 $chan_y
        wire m2 [expr {$collector_x - 0.3}] [expr {$chan_y - 0.15}] [expr {$count * $pitch + 0.2}] [expr {$chan_y + 0.15}]
        lappend chan_lines $chan_y

        gates $centre $y $finger_w $finger_l $count 0.6
        set top [gate_top $y $finger_w]
        wire m1 [expr {$count * $pitch - 0.5}] [expr {$top + 0.14}] [expr {$line_x + 0.3}] [expr {$top + 0.6}]
        via 1 $line_x [expr {$top + 0.37}]
        lappend gate_lines [expr {$top + 0.37}]

        set tie_y [expr {$y - $finger_w / 2.0 - 1.875}]
        tap $contact_layer $diffusion_layer $tie_left $tie_y $tie_right [expr {$tie_y + 0.16}]
    }
    set top_tie [expr {($rows - 1) * $row_pitch + $finger_w / 2.0 + 1.575}]
    tap $contact_layer $diffusion_layer $tie_left $top_tie $tie_right [expr {$top_tie + 0.16}]

    set low [tcl::mathfunc::min {*}$gate_lines]
    set high [tcl::mathfunc::max {*}$gate_lines]
    wire m2 [expr {$line_x - 0.3}] [expr {$low - 0.2}] [expr {$line_x + 0.3}] [expr {$high + 0.2}]
    pin $line m2 [expr {$line_x - 0.3}] [expr {$low - 0.2}] [expr {$line_x + 0.3}] [expr {$low + 0.2}]

    # switches below the dummy: XMon chan to the rail, XMoff chan to xin
    set on_finger [expr {$on_w / double($on_nf)}]
    set off_finger [expr {$off_w / double($off_nf)}]
    set widest [expr {max($on_finger, $off_finger)}]
    set bottom_tie [expr {-$finger_w / 2.0 - 1.875}]
    set switch_y [expr {$bottom_tie - 0.5 - $widest / 2.0 - 0.505}]
    set on_x [expr {2.0 + $on_nf * ($on_l + 0.38) / 2.0}]
    set off_x [expr {$on_x + $on_nf * ($on_l + 0.38) / 2.0 + 2.5 + $off_nf * ($off_l + 0.38) / 2.0}]
    put $on switch_on $on_x $switch_y
    put $off switch_off $off_x $switch_y
    set switch_chan [expr {$switch_y - $widest / 2.0 - 0.7}]
    set switch_xin [expr {$switch_y - $widest / 2.0 - 1.3}]
    set switch_tie [expr {$switch_y - $widest / 2.0 - 2.08}]
    stubs $on_x $switch_y $on_finger $on_l $on_nf 0 $switch_chan
    stubs $on_x $switch_y $on_finger $on_l $on_nf 1 $switch_tie 0
    stubs $off_x $switch_y $off_finger $off_l $off_nf 0 $switch_chan
    stubs $off_x $switch_y $off_finger $off_l $off_nf 1 $switch_xin
    set off_left [contact $off_x $off_l $off_nf 0]
    set off_right [contact $off_x $off_l $off_nf $off_nf]
    wire m2 [expr {$collector_x - 0.3}] [expr {$switch_chan - 0.15}] [expr {$off_right + 0.2}] [expr {$switch_chan + 0.15}]
    wire m2 [expr {$off_left - 0.2}] [expr {$switch_xin - 0.15}] [expr {$off_right + 1.5}] [expr {$switch_xin + 0.15}]
    pin $xin m2 [expr {$off_right + 0.5}] [expr {$switch_xin - 0.15}] [expr {$off_right + 1.5}] [expr {$switch_xin + 0.15}]
    tap $contact_layer $diffusion_layer $tie_left $switch_tie [expr {$off_right + 2.0}] [expr {$switch_tie + 0.16}]

    gates $on_x $switch_y $on_finger $on_l $on_nf 0.6
    gates $off_x $switch_y $off_finger $off_l $off_nf 0.6
    set on_top [gate_top $switch_y $on_finger]
    set off_top [gate_top $switch_y $off_finger]
    pin $on_gate m1 [expr {$on_x - 0.2}] [expr {$on_top + 0.14}] [expr {$on_x + 0.2}] [expr {$on_top + 0.6}]
    pin $off_gate m1 [expr {$off_x - 0.2}] [expr {$off_top + 0.14}] [expr {$off_x + 0.2}] [expr {$off_top + 0.6}]

    # chan collector, metal2 left of the rows
    wire m2 [expr {$collector_x - 0.3}] [expr {$switch_chan - 0.15}] [expr {$collector_x + 0.3}] [expr {[tcl::mathfunc::max {*}$chan_lines] + 0.15}]

    # ties joined at the left, one rail port; a pmos return sits in one n-well
    wire m1 [expr {$tie_left - 0.05}] [expr {$switch_tie - 0.05}] [expr {$tie_left + 0.21}] [expr {$top_tie + 0.21}]
    pin $rail m1 [expr {$tie_left - 0.05}] [expr {$switch_tie - 0.05}] [expr {$tie_left + 0.21}] [expr {$switch_tie + 0.21}]
    if {$mos eq "sg13_hv_pmos"} {
        wire nwell [expr {$tie_left - 0.8}] [expr {$switch_tie - 0.8}] [expr {$tie_right + 0.8}] [expr {$top_tie + 0.96}]
    }

    select top cell
    gds write $cell.gds
}
