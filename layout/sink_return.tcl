source [file join [file dirname [info script]] return.tcl]

# sizes; the dummy's fingers are the sink core's output fingers, 19.25 um by 5.6 um
set sizes {
    finger_w 19.25 finger_l 5.6 fingers 57 per_row 17
    on_w 60 on_l 0.45 on_nf 4
    off_w 0.3 off_l 6 off_nf 1
}

draw_return sink_return sg13_hv_nmos {vss nin xin cath cathb} $sizes
quit -noprompt
