* reduce_open.spice   A subcircuit without its end, for the reducer test
.subckt open A B
xa A B A A sky130_fd_pr__nfet_01v8 w=1 l=0.15
