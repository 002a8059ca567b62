* sized readout_ota in unity feedback with ideal bias lines
* ------------------------------------------------------------------------------
* readout_loop.sp    operating point, main loop gain and each booster's local loop gain of the
*                   netlisted readout_ota
* ------------------------------------------------------------------------------
* readout_probed.spice is the netlist with a probe between each booster's output and the gate that
* it drives: vlp from gpx (booster P's output) to gp, vln from gnx to gn, and a current source into
* each gate, all 0 V and 0 A at DC.

.include corner.sp
.include design.sp
.include readout_probed.spice

* supply and reference
Vdd    vdd   0     {vdd}
Vinp   inp   0     dc {vref}

* main stage bias lines
Vbt    bias_tail  0  {vb_tail}
Vbf    bias_fold  0  {vb_fold}
Vbp    bias_pcas  0  {vb_pcas}
Vbn    bias_ncas  0  {vb_ncas}

* booster bias lines
Vbpt   bp_tail    0  {bp_tail}
Vbpf   bp_fold    0  {bp_fold}
Vbpc   bp_cas     0  {bp_cas}
Vbnt   bn_tail    0  {bn_tail}
Vbnf   bn_fold    0  {bn_fold}
Vbnc   bn_cas     0  {bn_cas}

* amplifier and load
XOTA   inp inn out bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas
+ vdd 0 readout_ota
CL     out   0     {cload}

* probe between out (x) and inn (y): the 0 V source closes the loop at DC
Vz     inn   out   dc 0 ac 0
Iz     0     inn   dc 0 ac 0

.control
op

* A failed operating point leaves empty node vectors, so the nodes wait for v(out).
if length(v(out)) > 0
  let node_f1  = v(xota.f1)
  let node_f2  = v(xota.f2)
  let node_m1  = v(xota.m1)
  let node_m2  = v(xota.m2)
  let node_gp  = v(xota.gp)
  let node_gn  = v(xota.gn)
  let node_out = v(out)
  print node_f1 node_f2 node_m1 node_m2 node_gp node_gn node_out
end

* The probes are the double injection of ota_loop.sp, x the driving side and y the driven one.
* voltage injection: Tv = -v(x) / v(y), with T = (Tv Ti - 1) / (Tv + Ti + 2)
* current injection into y: the source carries ie from x to y, so the x side takes -ie and the
* y side 1 + ie, and Ti = -ie / (1 + ie). T is written without Ti, so that it stays finite
* where the y side draws nothing:
*   T = -(1 + ie (1 + Tv)) / (2 + Tv + ie (1 + Tv))
* Each loop's magnitude and phase (deg, continuous) go to a file of three columns, frequency,
* magnitude and phase: loop_main.txt, loop_bp.txt and loop_bn.txt.

* ---------------------------------------------------------------- main loop, out (x) to inn (y)
alter vz acmag=1
ac dec 40 1e3 1e10
if length(frequency) > 0
  let tv = -v(out) / v(inn)
end
alter vz acmag=0
alter iz acmag=1
ac dec 40 1e3 1e10

* A failed operating point leaves an empty sweep, so the figures wait for a frequency axis.
if length(frequency) > 0
  let ie = -i(vz)
  let loop       = -(1 + ie * (1 + ac1.tv)) / (2 + ac1.tv + ie * (1 + ac1.tv))
  let loop_mag   = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let dc_loop_db = db(loop)[0]
  print dc_loop_db

  * unity-gain frequency and phase margin at the first crossing
  meas ac unity_crossing when loop_mag=1 fall=1
  meas ac unity_phase find loop_phase at=unity_crossing
  let ugf_hz = unity_crossing
  print ugf_hz
  let pm_deg = 180 + unity_phase
  print pm_deg
  set wr_singlescale
  set wr_vecnames
  wrdata loop_main.txt loop_mag loop_phase
end
alter iz acmag=0

* ---------------------------------------------------------------- booster P, gpx (x) to gp (y)
alter @v.xota.vlp[acmag]=1
ac dec 40 1e3 1e10
if length(frequency) > 0
  let tv = -v(xota.gpx) / v(xota.gp)
end
alter @v.xota.vlp[acmag]=0
alter @i.xota.ilp[acmag]=1
ac dec 40 1e3 1e10
if length(frequency) > 0
  let ie = -i(v.xota.vlp)
  let loop       = -(1 + ie * (1 + ac3.tv)) / (2 + ac3.tv + ie * (1 + ac3.tv))
  let loop_mag   = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  wrdata loop_bp.txt loop_mag loop_phase
end
alter @i.xota.ilp[acmag]=0

* ---------------------------------------------------------------- booster N, gnx (x) to gn (y)
alter @v.xota.vln[acmag]=1
ac dec 40 1e3 1e10
if length(frequency) > 0
  let tv = -v(xota.gnx) / v(xota.gn)
end
alter @v.xota.vln[acmag]=0
alter @i.xota.iln[acmag]=1
ac dec 40 1e3 1e10
if length(frequency) > 0
  let ie = -i(v.xota.vln)
  let loop       = -(1 + ie * (1 + ac5.tv)) / (2 + ac5.tv + ie * (1 + ac5.tv))
  let loop_mag   = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  wrdata loop_bn.txt loop_mag loop_phase
end

echo "readout deck done"
.endc
.end
