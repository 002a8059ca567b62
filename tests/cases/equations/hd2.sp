* second harmonic of node x, loaded by the drains of two off devices
* ------------------------------------------------------------------------------
* hd2.sp    second harmonic of a node with drain junctions
* ------------------------------------------------------------------------------
.include corner.sp
.include design.sp

.csparam freq   = {freq}
.csparam points = {periods * steps}

* ---------------------------------------------------------------- node x

* supply and bias choke
Vdd  vdd   0     {vdd}
Vx   bias  0     {vx}
Lx   bias  x     1e9

* linear load
Rx   x     0     {rx}
Cx   x     0     {cx}

* off drains
XMN  xn    0     0    0    sky130_fd_pr__nfet_01v8_lvt  W={nw} L={nl} nf=1 ad={nad} pd={npd} as=0 ps=0
XMP  xp    vdd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W={pw} L={pl} nf=1 ad={pad} pd={ppd} as=0 ps=0

* A device is left out (with_nfet or with_pfet 0) by swapping its two links, which parks its drain
* on the bias source away from x. A netlist .if is avoided because it makes the kit's unused
* parameters fatal.
Rn   x     xn    {with_nfet > 0 ? 1 : 1e12}
Rnb  bias  xn    {with_nfet > 0 ? 1e12 : 1}
Rp   x     xp    {with_pfet > 0 ? 1 : 1e12}
Rpb  bias  xp    {with_pfet > 0 ? 1e12 : 1}

* signal current
Iin  0     x     sin(0 {iamp} {freq})

* ---------------------------------------------------------------- transient

* KLU is used because Sparse 1.3 stops on a too-small time step when a drain is parked.
.options klu reltol=1e-6 abstol=1e-16 vntol=1e-9 chgtol=1e-20 method=gear maxord=2
.tran {1 / (freq * steps)} {(settle + periods) / freq} {settle / freq} {1 / (freq * steps)}

.control
let samples = 0
run
linearize v(x)
let samples = length(v(x)) - 1

* harmonics over whole periods
if abs(samples - points) < 0.5
  let last     = samples - 1
  let wave     = v(x)[0,last]
  let angle    = 2 * pi * freq * time[0,last]
  let first    = 2 * mean(wave * cos(angle)) - j(2 * mean(wave * sin(angle)))
  let second   = 2 * mean(wave * cos(2 * angle)) - j(2 * mean(wave * sin(2 * angle)))
  let fund     = mag(first)
  let hd2      = mag(second) / fund
  let vx_dc    = mean(wave)
  let relative = 180 / pi * ph(second / (first * first))
  echo "hd2 = $&hd2"
  echo "fund = $&fund"
  echo "vx_dc = $&vx_dc"
  echo "hd2_phase = $&relative"
end

echo "equations deck done"
.endc
.end
