* a device line before any subcircuit
* ------------------------------------------------------------------------------
* outside.spice    netlist with a device outside a subcircuit
* ------------------------------------------------------------------------------
XM9 d g s vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2
.subckt inner d g vss
.ends
