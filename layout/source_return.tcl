source [file join [file dirname [info script]] return.tcl]

# sizes; the dummy's fingers are the source core's output fingers, 21 um by 2.4 um
set sizes {
    finger_w 21 finger_l 2.4 fingers 62 per_row 17
    on_w 40 on_l 0.4 on_nf 2
    off_w 0.3 off_l 2 off_nf 1
}

draw_return source_return sg13_hv_pmos {vdd pin xin anodb anod} $sizes
quit -noprompt
