* hand-written case of tests/bias_loop.test: a two-pole stand-in for readout_bias and readout_ota
* ------------------------------------------------------------------------------
* toy_cells.spice    two-pole loop through a follower from d6 to g6
* ------------------------------------------------------------------------------
* T(f) = gm rd / ((1 + j f / p1) (1 + j f / p2)) with gm rd = 1000, p1 = 1 / (2 pi rd cd) = 1 kHz
* and p2 = 1 / (2 pi rs cg) = 1 MHz. The follower is a unity buffer behind rs, g6 holds cg, and
* a transconductance gm draws its current out of d6.

.subckt toy_nfet d g s b
E1   n1  b  g  b  1
R1   n1  s  10k
Rd   d   b  1meg
.ends

.subckt readout_bias vdd vss bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas
XM7  pb  d6  g6  vss  toy_nfet
Cg   g6  vss  15.91549431p
G6   d6  vss  g6  vss  1m
Rd   d6  vss  1meg
Cd   d6  vss  159.1549431p
Rpb  pb  vdd  1meg
R1   bias_tail vss 1meg
R2   bias_fold vss 1meg
R3   bias_pcas vss 1meg
R4   bias_ncas vss 1meg
R5   bp_tail   vss 1meg
R6   bp_fold   vss 1meg
R7   bp_cas    vss 1meg
R8   bn_tail   vss 1meg
R9   bn_fold   vss 1meg
R10  bn_cas    vss 1meg
.ends

.subckt readout_ota inp inn out bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas vdd vss
R1   out  inp  1k
.ends
