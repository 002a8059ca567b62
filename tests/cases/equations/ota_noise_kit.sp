* folded-cascode OTA booster and bias-line noise for the equation checks
* ------------------------------------------------------------------------------
* ota_noise_kit.sp    noise at 1 MHz of the transistor boosters and noisy lines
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

noise v(out) vinp lin 2 1e6 2e6 1
setplot noise1

* The vectors are densities (V/rtHz), index 0 is 1 MHz. Each booster's ten devices are summed
* in power, and each line is its own resistor.
if length(onoise_spectrum) > 0
  let en_1mhz = inoise_spectrum[0]
  print en_1mhz

  * booster P: nfet pair, tails and mirror, pfet folding sources and cascodes
  let bp_power = onoise.m.xbp1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xbp2.msky130_fd_pr__nfet_01v8_lvt[0]^2
  let bp_power = bp_power + onoise.m.xbpt1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xbpt2.msky130_fd_pr__nfet_01v8_lvt[0]^2
  let bp_power = bp_power + onoise.m.xbpm1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xbpm2.msky130_fd_pr__nfet_01v8_lvt[0]^2
  let bp_power = bp_power + onoise.m.xbpf1.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xbpf2.msky130_fd_pr__pfet_01v8_lvt[0]^2
  let bp_power = bp_power + onoise.m.xbpp1.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xbpp2.msky130_fd_pr__pfet_01v8_lvt[0]^2
  let bp_onoise = sqrt(bp_power)
  print bp_onoise

  * booster N: pfet pair, tails and mirror, nfet folding sinks and cascodes
  let bn_power = onoise.m.xbn1.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xbn2.msky130_fd_pr__pfet_01v8_lvt[0]^2
  let bn_power = bn_power + onoise.m.xbnt1.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xbnt2.msky130_fd_pr__pfet_01v8_lvt[0]^2
  let bn_power = bn_power + onoise.m.xbnm1.msky130_fd_pr__pfet_01v8_lvt[0]^2 + onoise.m.xbnm2.msky130_fd_pr__pfet_01v8_lvt[0]^2
  let bn_power = bn_power + onoise.m.xbnf1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xbnf2.msky130_fd_pr__nfet_01v8_lvt[0]^2
  let bn_power = bn_power + onoise.m.xbnp1.msky130_fd_pr__nfet_01v8_lvt[0]^2 + onoise.m.xbnp2.msky130_fd_pr__nfet_01v8_lvt[0]^2
  let bn_onoise = sqrt(bn_power)
  print bn_onoise

  * tail and fold lines
  let line_tail_onoise = onoise_rbt[0]
  let line_fold_onoise = onoise_rbf[0]
  print line_tail_onoise line_fold_onoise
end

echo "equations deck done"
.endc
.end
