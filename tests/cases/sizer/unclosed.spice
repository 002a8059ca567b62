* a subcircuit that is never closed
* ------------------------------------------------------------------------------
* unclosed.spice    netlist with an unclosed subcircuit
* ------------------------------------------------------------------------------
.subckt inner d g vss
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2
