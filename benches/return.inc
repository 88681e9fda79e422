* return held at vdd/2 through 100 ohm
rret ret half 100
vhalf half 0 {vdd / 2}
