* two subcircuits, the inner one's device continued on a second line
* ------------------------------------------------------------------------------
* two_cells.spice    netlist of a cell and its subcell
* ------------------------------------------------------------------------------
.subckt outer a b vss
XI1 a b vss inner
.ends
.subckt inner d g vss
*.PININFO d:B g:I vss:B
XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
.ends
.end
