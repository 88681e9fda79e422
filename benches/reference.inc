* reference, 1 Gohm across the source
iref vdd irefa 5u
riref vdd irefa 1g
viref irefa iref 0
