* ------------------------------------------------------------------------------
* readout_bias.spice    toy bias cell of the drift bench test
* ------------------------------------------------------------------------------
* hand-written case of tests/drift.test: one nfet diode MNS fed from vdd through a res_xhigh_po
.subckt readout_bias vdd vss bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold
+ bn_cas
XR1 vdd g vss sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
XMNS g g vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 mult=1 m=1

* lines tied to the diode or to vss
R1 bias_tail g 1k
R2 bias_fold g 1k
R3 bias_pcas vss 1k
R4 bias_ncas vss 1k
R5 bp_tail vss 1k
R6 bp_fold vss 1k
R7 bp_cas vss 1k
R8 bn_tail g 1k
R9 bn_fold g 1k
R10 bn_cas vss 1k
.ends
