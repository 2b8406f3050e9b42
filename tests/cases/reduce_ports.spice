* reduce_ports.spice   An instance short of one net, for the reducer test
.include reduce_leaf.spice
.subckt short VDD OUT
xs1 VDD OUT slice
.ends short
