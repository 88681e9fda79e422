* return held at vdd/2 through 100 ohm, following vdd as it ramps
rret ret half 100
ehalf half 0 vdd 0 0.5
