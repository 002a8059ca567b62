* VGS over R loop of one nfet and an xhigh_po resistor
* ------------------------------------------------------------------------------
* vgsr.sp    self-biased VGS over R current
* ------------------------------------------------------------------------------
.include corner.sp
.include design.sp

.csparam r6seg_n = {r6seg_n}

* ---------------------------------------------------------------- loop

* sensing device
XM6  n7  n6  0   0  sky130_fd_pr__nfet_01v8_lvt  W={bw6 * a6} nf={a6} L={bl6}

* drain hold and mirror
Vd6  n7  0   {vd6}
F6   n6  0   Vd6  1

* The segment count is a parameter, so the chain has four slots and every slot past r6seg_n
* is shorted by its bypass.
XR1  n6  r1  0  sky130_fd_pr__res_xhigh_po_0p35  L={r6seg_l}
XR2  r1  r2  0  sky130_fd_pr__res_xhigh_po_0p35  L={r6seg_l}
XR3  r2  r3  0  sky130_fd_pr__res_xhigh_po_0p35  L={r6seg_l}
XR4  r3  0   0  sky130_fd_pr__res_xhigh_po_0p35  L={r6seg_l}
RB1  n6  r1  {r6seg_n >= 1 ? 1e15 : 1e-3}
RB2  r1  r2  {r6seg_n >= 2 ? 1e15 : 1e-3}
RB3  r2  r3  {r6seg_n >= 3 ? 1e15 : 1e-3}
RB4  r3  0   {r6seg_n >= 4 ? 1e15 : 1e-3}

* The loop also holds at zero current, and op is started near the VGS/R state to avoid it.
.nodeset v(n6)=0.45
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---------------------------------------------------------------- operating point

.control
let ivgs = 0
op
let ivgs = -i(vd6)

* A current under 10 nA is the zero-current state and prints no figure.
if r6seg_n >= 1 & r6seg_n <= 4 & ivgs > 10n
  let v_n6 = v(n6)
  let vth_m6 = @m.xm6.msky130_fd_pr__nfet_01v8_lvt[vth]
  echo "ivgs = $&ivgs"
  echo "v_n6 = $&v_n6"
  echo "vth_m6 = $&vth_m6"
end

echo "equations deck done"
.endc
.end
