* ------------------------------------------------------------------------------
* term.spice    model file of threshold terms for tables.test
* ------------------------------------------------------------------------------
* hand-written case of tests/tables.test: subcircuits whose delvto reads a section parameter
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt}
Msky130_fd_pr__nfet_01v8_lvt  d g s b termmodel l = {l} w = {w} nf = {nf}
* + deltox = 0
+ delvto = {swx_vth*(0.1*2/w+0.9)+0.001/l}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b ptermmodel l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt*(0.1*2/w+0.9)}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt  sky130_fd_pr__nfet_missing  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_missing  d g s b termmodel l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_nokit*(0.1*2/w+0.9)}
.ends sky130_fd_pr__nfet_missing

.subckt  sky130_fd_pr__nfet_garbled  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_garbled  d g s b termmodel l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt*(0.1*2/w+)}
.ends sky130_fd_pr__nfet_garbled

.subckt  sky130_fd_pr__nfet_suffix  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_suffix  d g s b termmodel l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_sky130_fd_pr__nfet_01v8_lvt*(0.1*2u/w+0.9)}
.ends sky130_fd_pr__nfet_suffix

.subckt  sky130_fd_pr__nfet_plain  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_plain  d g s b termmodel l = {l} w = {w} nf = {nf}
.ends sky130_fd_pr__nfet_plain

.model termmodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-4 version = 4.5
.model ptermmodel.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-4 version = 4.5
