* folded-cascode OTA input noise with ideal degeneration for the equation checks
* ------------------------------------------------------------------------------
* ota_noise_ideal.sp    input noise at 1 MHz, ideal resistors
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp
.include ota_core.sp
.include feedback_dc.sp
.include res_ideal.sp

.control
* ngspice keeps each device's own noise only when every vector is saved.
save all

* gain at 1 MHz
ac lin 1 1e6 1e6
if length(v(out)) > 0
  let gain_1mhz = mag(v(out) / v(inp))
  print gain_1mhz
end

* noise at 1 MHz and 2 MHz, each device summarised
noise v(out) vinp lin 2 1e6 2e6 1
setplot noise1

* The vectors are densities (V/rtHz) already, and index 0 is 1 MHz.
if length(onoise_spectrum) > 0
  let en_1mhz = inoise_spectrum[0]
  print en_1mhz

  * four resistors, summed in power
  let res_power  = onoise_r1a[0]^2 + onoise_r1b[0]^2 + onoise_r2a[0]^2 + onoise_r2b[0]^2
  let res_onoise = sqrt(res_power)
  print res_onoise
end

echo "equations deck done"
.endc
.end
