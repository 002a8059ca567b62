* folded-cascode OTA loop gain in unity feedback for the equation checks
* ------------------------------------------------------------------------------
* ota_loop.sp    loop gain at the inverting input by double injection
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp
.include ota_core.sp
.include res_kit.sp

* probe between out (x) and inn (y): the 0 V source closes the loop at DC
Vz     inn   out   dc 0 ac 0
Iz     0     inn   dc 0 ac 0

.control
alter vinp acmag=0

* voltage injection: Tv = -v(x) / v(y), with T = (Tv Ti - 1) / (Tv + Ti + 2)
alter vz acmag=1
ac dec 40 1e4 1e10
if length(frequency) > 0
  let tv = -v(out) / v(inn)
end

* current injection into y: the source carries ie from x to y, so the x side takes -ie and the
* y side 1 + ie, and Ti = -ie / (1 + ie). T is written without Ti, so that it stays finite
* where the y side draws nothing.
alter vz acmag=0
alter iz acmag=1
ac dec 40 1e4 1e10

* A failed operating point leaves an empty sweep, so the figures wait for a frequency axis.
if length(frequency) > 0
  let ie = -i(vz)
  let loop       = -(1 + ie * (1 + ac1.tv)) / (2 + ac1.tv + ie * (1 + ac1.tv))
  let loop_mag   = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let dc_loop_db = db(loop)[0]
  print dc_loop_db

  * unity-gain frequency and phase margin
  meas ac unity_crossing when loop_mag=1 fall=1
  meas ac unity_phase find loop_phase at=unity_crossing
  let ugf_hz = unity_crossing
  print ugf_hz
  let pm_deg = 180 + unity_phase
  print pm_deg
end

echo "equations deck done"
.endc
.end
