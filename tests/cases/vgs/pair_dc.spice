* pair VGS at tt 27 C by a .dc sweep, source held at the reported tail node
* ------------------------------------------------------------------------------
* pair_dc.spice    second simulation of the pair VGS
* ------------------------------------------------------------------------------
* tests/vgs.test fills @LIB@, @VS@, @W@, @L@ and @NF@; VGS is read where the drain current is 20 uA.
.lib @LIB@ tt
.temp 27
X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt L=@L@ W=@W@ nf=@NF@
Vd d 0 1.0
Vs s 0 @VS@
Vg g 0 0.7
.control
dc Vg 0.5 1.1 0.0005
let id = -i(Vd)
meas dc vg20 find v(g) when id=20u
let vgs = vg20 - @VS@
echo "VGS_DC $&vgs"
.endc
.end
