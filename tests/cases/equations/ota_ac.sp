* folded-cascode OTA open-loop gain for the equation checks
* ------------------------------------------------------------------------------
* ota_ac.sp    open-loop gain of the OTA test circuit
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp
.include ota_core.sp
.include feedback_dc.sp
.include res_kit.sp

.control
ac dec 20 1 1e10

* A failed operating point leaves an empty sweep, so the figures wait for a frequency axis.
if length(frequency) > 0

  * gain from inp to out
  let gain       = v(out) / v(inp)
  let gain_mag   = mag(gain)
  let gain_db    = db(gain)
  let gain_phase = 180 / pi * cph(gain)
  let dc_gain_db = gain_db[0]
  print dc_gain_db

  * unity-gain frequency and phase margin
  meas ac unity_crossing when gain_mag=1 fall=1
  meas ac unity_phase find gain_phase at=unity_crossing
  let ugf_hz = unity_crossing
  print ugf_hz
  let pm_deg = 180 + unity_phase
  print pm_deg
end

echo "equations deck done"
.endc
.end
