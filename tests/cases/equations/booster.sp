* booster stage open-loop gain for the equation checks
* ------------------------------------------------------------------------------
* booster.sp    folded-cascode booster with a simple mirror
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp

* supply and inputs
Vdd    vdd   0     {vdd}
Vinp   inp   0     dc {vin} ac 1
Vinn   inn   0     dc {vin}

* The output is held at its working voltage at DC only, so the stage's own output resistance
* sets the gain at every AC frequency.
Lout   out   hold  1e9
Vhold  hold  0     {vout}

* load of the main cascode's gate that the booster drives
Cload  out   0     {cload}

* bias voltages
Vbt    vbt   0     {vb_tail}
Vbf    vbf   0     {vb_fold}
Vbp    vbp   0     {vb_pcas}

* input pair on one tail node
XM1    f1    inp   s     0     sky130_fd_pr__nfet_01v8_lvt  W={pair_w*pair_nf} nf={pair_nf} L={pair_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM2    f2    inn   s     0     sky130_fd_pr__nfet_01v8_lvt  W={pair_w*pair_nf} nf={pair_nf} L={pair_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* tails
XMT1   s     vbt   0     0     sky130_fd_pr__nfet_01v8_lvt  W={tail_w*tail_nf} nf={tail_nf} L={tail_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMT2   s     vbt   0     0     sky130_fd_pr__nfet_01v8_lvt  W={tail_w*tail_nf} nf={tail_nf} L={tail_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* folding sources
XMF1   f1    vbf   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W={fold_w*fold_nf} nf={fold_nf} L={fold_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMF2   f2    vbf   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W={fold_w*fold_nf} nf={fold_nf} L={fold_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* pfet cascodes
XMP1   d1    vbp   f1    vdd   sky130_fd_pr__pfet_01v8_lvt  W={pcas_w*pcas_nf} nf={pcas_nf} L={pcas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMP2   out   vbp   f2    vdd   sky130_fd_pr__pfet_01v8_lvt  W={pcas_w*pcas_nf} nf={pcas_nf} L={pcas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* simple mirror
XMM1   d1    d1    0     0     sky130_fd_pr__nfet_01v8_lvt  W={mirror_w*mirror_nf} nf={mirror_nf} L={mirror_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMM2   out   d1    0     0     sky130_fd_pr__nfet_01v8_lvt  W={mirror_w*mirror_nf} nf={mirror_nf} L={mirror_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

.control
ac dec 40 1 1e10

* A failed operating point leaves an empty sweep, so the figures wait for a frequency axis.
if length(frequency) > 0
  let gain       = v(out) / v(inp)
  let dc_gain_db = db(gain)[0]
  print dc_gain_db
  let gain_mag   = mag(gain)
  meas ac unity_crossing when gain_mag=1 fall=1
  let ugf_hz = unity_crossing
  print ugf_hz
end

echo "equations deck done"
.endc
.end
