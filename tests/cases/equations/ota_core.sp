* folded-cascode OTA core of the equation checks
* ------------------------------------------------------------------------------
* ota_core.sp    folded-cascode OTA without its feedback
* ------------------------------------------------------------------------------

* supply and inputs
Vdd    vdd   0     {vdd}
Vinp   inp   0     dc {vref} ac 1

* cascode bias voltages; the tail and fold lines come from lines_ideal.sp or lines_noisy.sp
Vbp    vbp   0     {vb_pcas}
Vbn    vbn   0     {vb_ncas}

* input pair
XM1    f1    gsp   s1    0     sky130_fd_pr__nfet_01v8_lvt  W={pair_w*pair_nf} nf={pair_nf} L={pair_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XM2    f2    inn   s2    0     sky130_fd_pr__nfet_01v8_lvt  W={pair_w*pair_nf} nf={pair_nf} L={pair_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* split tails
XMT1   s1    gst   0     0     sky130_fd_pr__nfet_01v8_lvt  W={tail_w*tail_nf} nf={tail_nf} L={tail_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMT2   s2    vbt   0     0     sky130_fd_pr__nfet_01v8_lvt  W={tail_w*tail_nf} nf={tail_nf} L={tail_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* folding sources
XMF1   f1    gsf   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W={fold_w*fold_nf} nf={fold_nf} L={fold_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMF2   f2    vbf   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W={fold_w*fold_nf} nf={fold_nf} L={fold_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* pfet cascodes
XMP1   d1    vbp   f1    vdd   sky130_fd_pr__pfet_01v8_lvt  W={pcas_w*pcas_nf} nf={pcas_nf} L={pcas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMP2   out   gsc   f2    vdd   sky130_fd_pr__pfet_01v8_lvt  W={pcas_w*pcas_nf} nf={pcas_nf} L={pcas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* nfet cascodes
XMN1   d1    vbn   m1    0     sky130_fd_pr__nfet_01v8_lvt  W={ncas_w*ncas_nf} nf={ncas_nf} L={ncas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMN2   out   gsn   m2    0     sky130_fd_pr__nfet_01v8_lvt  W={ncas_w*ncas_nf} nf={ncas_nf} L={ncas_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* mirror
XMM1   m1    d1    0     0     sky130_fd_pr__nfet_01v8_lvt  W={mirror_w*mirror_nf} nf={mirror_nf} L={mirror_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
XMM2   m2    gsm   0     0     sky130_fd_pr__nfet_01v8_lvt  W={mirror_w*mirror_nf} nf={mirror_nf} L={mirror_l}
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

* load
CL     out   0     {cload}

* gate steps of one device of each group for the offset checks, 0 V unless a deck alters them
Vsh_pair   gsp   inp   dc 0
Vsh_tail   gst   vbt   dc 0
Vsh_fold   gsf   vbf   dc 0
Vsh_pcas   gsc   gp2   dc 0
Vsh_ncas   gsn   gn2   dc 0
Vsh_mirror gsm   d1    dc 0

* The boosters that drive gp2 and gn2 come from boost_ideal.sp or boost_kit.sp and the tail and
* fold lines from lines_ideal.sp or lines_noisy.sp, which design.sp includes. The feedback from
* out to inn is the deck's own.
