proc kit {type args} {
    set parameters [sg13g2::${type}_check [dict merge [sg13g2::${type}_defaults] $args]]
    set name ${type}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] eq 0} {
        load $name -silent
        sg13g2::${type}_draw $parameters
        property library sg13g2
        property gencell $type
        property parameters $parameters
    }
    return $name
}

proc put {cell instance x y} {
    getcell $cell child 0 0 parent $x $y
    identify $instance
}

proc wire {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# one 0.2 um cut with 0.4 um pads, level 1 is metal1 to metal2
proc via {level x y} {
    set metals {m1 m2 m3 m4 m5}
    wire [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    wire [lindex $metals $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    wire via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tap {contact diffusion x1 y1 x2 y2} {
    wire $contact $x1 $y1 $x2 $y2
    wire $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    wire m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# contact centres and rails of a device drawn at (x, y) with topc 1 botc 0
proc contact {x l nf i} { expr {$x + ($i - $nf / 2.0) * ($l + 0.38)} }
proc gate_top {y w} { expr {$y + $w / 2.0 - 0.095} }

# metal1 stub from every contact of one kind (0 even, 1 odd) down to the line at yline
proc stubs {x y w l nf parity yline {cut 1}} {
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set xc [contact $x $l $nf $i]
        wire m1 [expr {$xc - 0.15}] [expr {$yline - 0.2}] [expr {$xc + 0.15}] [expr {[gate_top $y $w] - 0.07}]
        if {$cut} { via 1 $xc $yline }
    }
}

# metal1 over the poly contacts of every finger, up to height above the gate
proc gates {x y w l nf height} {
    set top [gate_top $y $w]
    set half [expr {max($l / 2.0 - 0.06, 0.23)}]
    wire m1 [expr {[contact $x $l $nf 0] + 0.19 + $l / 2.0 - $half}] [expr {$top + 0.14}] \
        [expr {[contact $x $l $nf $nf] - 0.19 - $l / 2.0 + $half}] [expr {$top + $height}]
}

# cut array over an area that both metals cover with 0.1 um to spare
proc cuts {level x1 y1 x2 y2} {
    wire via$level [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

proc gate_bottom {y w} { expr {$y - $w / 2.0 - 0.095} }

# metal2 strip over every contact, or every other from the first, joined by via1 along the contact
proc strips {x y w l nf half {first 0} {step 1}} {
    for {set i $first} {$i <= $nf} {incr i $step} {
        set xc [contact $x $l $nf $i]
        set low [expr {[gate_bottom $y $w] + 0.07}]
        set high [expr {[gate_top $y $w] - 0.07}]
        wire m1 [expr {$xc - 0.13}] $low [expr {$xc + 0.13}] $high
        wire m2 [expr {$xc - $half}] $low [expr {$xc + $half}] $high
        wire via1 [expr {$xc - 0.1}] [expr {$low + 0.1}] [expr {$xc + 0.1}] [expr {$high - 0.1}]
    }
}

# metal2 over every other contact only where it meets its bus, with via1 and via2
proc taps {x l nf first y1 y2} {
    for {set i $first} {$i <= $nf} {incr i 2} {
        set xc [contact $x $l $nf $i]
        wire m2 [expr {$xc - 0.2}] $y1 [expr {$xc + 0.2}] $y2
        wire via1 [expr {$xc - 0.1}] [expr {$y1 + 0.1}] [expr {$xc + 0.1}] [expr {$y2 - 0.1}]
        cuts 2 [expr {$xc - 0.2}] $y1 [expr {$xc + 0.2}] $y2
    }
}

# via2 from the strips of one kind to a metal3 bus across the device
proc bus {x w l nf half parity y1 y2 {x1 ""} {x2 ""}} {
    if {$x1 eq ""} { set x1 [expr {[contact $x $l $nf 0] - $half}] }
    if {$x2 eq ""} { set x2 [expr {[contact $x $l $nf $nf] + $half}] }
    wire m3 $x1 $y1 $x2 $y2
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set xc [contact $x $l $nf $i]
        cuts 2 [expr {$xc - $half}] $y1 [expr {$xc + $half}] $y2
    }
}
