* folded-cascode OTA core of the equation checks
* ------------------------------------------------------------------------------
* ota_core.sp    folded-cascode OTA without its feedback
* ------------------------------------------------------------------------------

* supply and inputs
Vdd    vdd   0     {vdd}
Vinp   inp   0     dc {vref} ac 1

* bias voltages
Vbt    vbt   0     {vb_tail}
Vbf    vbf   0     {vb_fold}
Vbp    vbp   0     {vb_pcas}
Vbn    vbn   0     {vb_ncas}

* input pair
XM1    f1    inp   s1    0     sky130_fd_pr__nfet_01v8_lvt  W={pair_w*pair_nf} nf={pair_nf} L={pair_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM2    f2    inn   s2    0     sky130_fd_pr__nfet_01v8_lvt  W={pair_w*pair_nf} nf={pair_nf} L={pair_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* split tails
XMT1   s1    vbt   0     0     sky130_fd_pr__nfet_01v8_lvt  W={tail_w*tail_nf} nf={tail_nf} L={tail_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMT2   s2    vbt   0     0     sky130_fd_pr__nfet_01v8_lvt  W={tail_w*tail_nf} nf={tail_nf} L={tail_l}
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
XMP2   out   gp2   f2    vdd   sky130_fd_pr__pfet_01v8_lvt  W={pcas_w*pcas_nf} nf={pcas_nf} L={pcas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* nfet cascodes
XMN1   d1    vbn   m1    0     sky130_fd_pr__nfet_01v8_lvt  W={ncas_w*ncas_nf} nf={ncas_nf} L={ncas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMN2   out   gn2   m2    0     sky130_fd_pr__nfet_01v8_lvt  W={ncas_w*ncas_nf} nf={ncas_nf} L={ncas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* mirror
XMM1   m1    d1    0     0     sky130_fd_pr__nfet_01v8_lvt  W={mirror_w*mirror_nf} nf={mirror_nf} L={mirror_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMM2   m2    d1    0     0     sky130_fd_pr__nfet_01v8_lvt  W={mirror_w*mirror_nf} nf={mirror_nf} L={mirror_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* load
CL     out   0     {cload}

* The boosters that drive gp2 and gn2 come from boost_ideal.sp or boost_kit.sp, which design.sp
* includes. The feedback from out to inn is the deck's own.
