* folded-cascode OTA input noise for the equation checks
* ------------------------------------------------------------------------------
* ota_noise.sp    input noise at 1 MHz, kit resistors
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp
.include ota_core.sp
.include feedback_dc.sp
.include res_kit.sp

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

  * input pair
  let m1_onoise   = onoise.m.xm1.msky130_fd_pr__nfet_01v8_lvt[0]
  let m2_onoise   = onoise.m.xm2.msky130_fd_pr__nfet_01v8_lvt[0]
  print m1_onoise m2_onoise

  * split tails
  let mt1_onoise  = onoise.m.xmt1.msky130_fd_pr__nfet_01v8_lvt[0]
  let mt2_onoise  = onoise.m.xmt2.msky130_fd_pr__nfet_01v8_lvt[0]
  print mt1_onoise mt2_onoise

  * folding sources
  let mf1_onoise  = onoise.m.xmf1.msky130_fd_pr__pfet_01v8_lvt[0]
  let mf2_onoise  = onoise.m.xmf2.msky130_fd_pr__pfet_01v8_lvt[0]
  print mf1_onoise mf2_onoise

  * pfet cascodes
  let mp1_onoise  = onoise.m.xmp1.msky130_fd_pr__pfet_01v8_lvt[0]
  let mp2_onoise  = onoise.m.xmp2.msky130_fd_pr__pfet_01v8_lvt[0]
  print mp1_onoise mp2_onoise

  * nfet cascodes
  let mn1_onoise  = onoise.m.xmn1.msky130_fd_pr__nfet_01v8_lvt[0]
  let mn2_onoise  = onoise.m.xmn2.msky130_fd_pr__nfet_01v8_lvt[0]
  print mn1_onoise mn2_onoise

  * mirror
  let mm1_onoise  = onoise.m.xmm1.msky130_fd_pr__nfet_01v8_lvt[0]
  let mm2_onoise  = onoise.m.xmm2.msky130_fd_pr__nfet_01v8_lvt[0]
  print mm1_onoise mm2_onoise

  * Only the heads of res_xhigh_po are noisy, because its body is a behavioural resistor.
  * The eight heads are summed in power.
  let res_power  = onoise_r.xr1a.x0.rend1[0]^2 + onoise_r.xr1a.x0.rend2[0]^2
  let res_power  = res_power + onoise_r.xr1b.x0.rend1[0]^2 + onoise_r.xr1b.x0.rend2[0]^2
  let res_power  = res_power + onoise_r.xr2a.x0.rend1[0]^2 + onoise_r.xr2a.x0.rend2[0]^2
  let res_power  = res_power + onoise_r.xr2b.x0.rend1[0]^2 + onoise_r.xr2b.x0.rend2[0]^2
  let res_onoise = sqrt(res_power)
  print res_onoise
end

echo "equations deck done"
.endc
.end
