* ------------------------------------------------------------------------------
* bins.spice    model file of two bins for tables.test
* ------------------------------------------------------------------------------
* hand-written case of tests/tables.test: a model file of one subcircuit and two bins
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b casemodel l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__nfet_01v8_lvt

.model casemodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 5E-6 version = 4.5
.model casemodel.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 5E-6
+ wmax = 1E-4 version = 4.5
