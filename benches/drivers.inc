* standard-cell drivers of the channel's logic inputs, on their own supply port
.subckt drivers in0 in1 in2 in3 in4 in5 incath inanod inshort d0 d1 d2 d3 d4 d5 cathodic anodic
+ shorting supply vss
xb0 d0 in0 supply vss sg13g2_buf_2
xb1 d1 in1 supply vss sg13g2_buf_2
xb2 d2 in2 supply vss sg13g2_buf_2
xb3 d3 in3 supply vss sg13g2_buf_2
xb4 d4 in4 supply vss sg13g2_buf_2
xb5 d5 in5 supply vss sg13g2_buf_2
xbcath cathodic incath supply vss sg13g2_buf_2
xbanod anodic inanod supply vss sg13g2_buf_2
xbshort shorting inshort supply vss sg13g2_buf_2
.ends drivers
