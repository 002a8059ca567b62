* sized readout_ota in unity feedback with ideal bias lines, a 10 mV step on inp
* ------------------------------------------------------------------------------
* readout_step.sp    ringing after a small step of the netlisted readout_ota
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp
.include readout_ota.spice

* supply, and the reference with a 10 mV step at 20 ns
Vdd    vdd   0     {vdd}
Vinp   inp   0     pulse({vref} {vref + 0.01} 20n 1n 1n 10 20)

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

* amplifier in unity feedback and load
XOTA   inp out out bias_tail bias_fold bias_pcas bias_ncas bp_tail bp_fold bp_cas bn_tail bn_fold bn_cas
+ vdd 0 readout_ota
CL     out   0     {cload}

* At most 0.1 ns a step, 70 steps a period of the 140 MHz ringing seen before the boosters' loops
* were held.
.tran 0.1n 1.2u 0 0.1n

.control
run
if length(time) > 0
  * peak-to-peak of the output in the windows after the step (the step ends at 21 ns)
  meas tran out_max_early max v(out) from=100n to=200n
  meas tran out_min_early min v(out) from=100n to=200n
  meas tran out_max_mid   max v(out) from=300n to=420n
  meas tran out_min_mid   min v(out) from=300n to=420n
  meas tran out_max_late  max v(out) from=320n to=1.2u
  meas tran out_min_late  min v(out) from=320n to=1.2u
  meas tran out_max_end   max v(out) from=900n to=1.2u
  meas tran out_min_end   min v(out) from=900n to=1.2u
  meas tran out_final     find v(out) at=1.2u
  let pp_early = out_max_early - out_min_early
  let pp_mid   = out_max_mid - out_min_mid
  let pp_late  = out_max_late - out_min_late
  let pp_end   = out_max_end - out_min_end
  let final    = out_final
  print pp_early pp_mid pp_late pp_end final
end
echo "readout deck done"
.endc
.end
