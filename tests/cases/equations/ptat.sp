* PTAT loop of two weak-inversion nfets and an xhigh_po resistor
* ------------------------------------------------------------------------------
* ptat.sp    PTAT current of a weak-inversion pair
* ------------------------------------------------------------------------------
.include corner.sp
.include design.sp

.csparam rseg_n = {rseg_n}

* ---------------------------------------------------------------- loop

* diode and source-degenerated device
XM3  n1  n1  0   0  sky130_fd_pr__nfet_01v8_lvt  W={bw * a3} nf={a3} L={bl}
XM4  n3  n1  n2  0  sky130_fd_pr__nfet_01v8_lvt  W={bw * a4} nf={a4} L={bl}

* drain hold and mirror
Vd4  n3  0   {vd4}
F3   n1  0   Vd4  1

* The segment count is a parameter, so the chain has four slots and every slot past rseg_n
* is shorted by its bypass.
XR1  n2  r1  0  sky130_fd_pr__res_xhigh_po_0p35  L={rseg_l}
XR2  r1  r2  0  sky130_fd_pr__res_xhigh_po_0p35  L={rseg_l}
XR3  r2  r3  0  sky130_fd_pr__res_xhigh_po_0p35  L={rseg_l}
XR4  r3  0   0  sky130_fd_pr__res_xhigh_po_0p35  L={rseg_l}
RB1  n2  r1  {rseg_n >= 1 ? 1e15 : 1e-3}
RB2  r1  r2  {rseg_n >= 2 ? 1e15 : 1e-3}
RB3  r2  r3  {rseg_n >= 3 ? 1e15 : 1e-3}
RB4  r3  0   {rseg_n >= 4 ? 1e15 : 1e-3}

* The loop also holds at zero current, and op is started near the PTAT state to avoid it.
.nodeset v(n1)=0.35 v(n2)=0.05
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* ---------------------------------------------------------------- operating point

.control
let iptat = 0
op
let iptat = -i(vd4)

* A current under 10 nA is the zero-current state and prints no figure.
if rseg_n >= 1 & rseg_n <= 4 & iptat > 10n
  let v_n1 = v(n1)
  let v_n2 = v(n2)
  let vth_m3 = @m.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
  echo "iptat = $&iptat"
  echo "v_n1 = $&v_n1"
  echo "v_n2 = $&v_n2"
  echo "vth_m3 = $&vth_m3"
end

echo "equations deck done"
.endc
.end
