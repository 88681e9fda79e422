* reference, 5 uA into the channel (to 1e-12 of it while vdd stands 1.4 V or more above the
* node, as in every bench once powered) and 1 Gohm across the source; the current falls to
* zero as the node nears vdd, so it follows a supply that ramps from zero, and no Newton
* iterate can drive the node above vdd
biref vdd irefa i = 5u * tanh(max(v(vdd) - v(irefa), 0) / 0.1)
riref vdd irefa 1g
* the reference line's wiring; without it the reference node can swing in a single step
* as the bias starts, and the transient stops there
cref irefa 0 1p
viref irefa iref 0
