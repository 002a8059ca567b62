v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {branches.sch    device currents of readout_ota on readout_bias} -300 -300 0 0 0.4 0.4 {}
C {readout_bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 20 0 1 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 40 0 1 {name=l3 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 100 80 0 1 {name=l5 sig_type=std_logic lab=bias_pcas}
C {lab_pin.sym} 100 100 0 1 {name=l6 sig_type=std_logic lab=bias_ncas}
C {lab_pin.sym} 100 120 0 1 {name=l7 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 100 140 0 1 {name=l8 sig_type=std_logic lab=bp_fold}
C {lab_pin.sym} 100 160 0 1 {name=l9 sig_type=std_logic lab=bp_cas}
C {lab_pin.sym} 100 180 0 1 {name=l10 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 100 200 0 1 {name=l11 sig_type=std_logic lab=bn_fold}
C {lab_pin.sym} 100 220 0 1 {name=l12 sig_type=std_logic lab=bn_cas}
C {readout_ota.sym} 600 0 0 0 {name=xota}
C {lab_pin.sym} 500 0 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 500 20 0 0 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 40 0 0 {name=l15 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 500 60 0 0 {name=l16 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 500 80 0 0 {name=l17 sig_type=std_logic lab=bias_pcas}
C {lab_pin.sym} 500 100 0 0 {name=l18 sig_type=std_logic lab=bias_ncas}
C {lab_pin.sym} 500 120 0 0 {name=l19 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 500 140 0 0 {name=l20 sig_type=std_logic lab=bp_fold}
C {lab_pin.sym} 500 160 0 0 {name=l21 sig_type=std_logic lab=bp_cas}
C {lab_pin.sym} 500 180 0 0 {name=l22 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 500 200 0 0 {name=l23 sig_type=std_logic lab=bn_fold}
C {lab_pin.sym} 500 220 0 0 {name=l24 sig_type=std_logic lab=bn_cas}
C {lab_pin.sym} 700 0 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 20 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 40 0 1 {name=l27 sig_type=std_logic lab=0}
C {vsource.sym} -300 100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 70 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 130 0 0 {name=l29 sig_type=std_logic lab=0}
C {vsource.sym} -300 300 0 0 {name=Vref value=0.78 savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 330 0 0 {name=l31 sig_type=std_logic lab=0}
C {capa.sym} 900 100 0 0 {name=Cload m=1 value=1p}
C {lab_pin.sym} 900 70 0 0 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 130 0 0 {name=l33 sig_type=std_logic lab=0}
C {code_shown.sym} -300 500 0 0 {name=control only_toplevel=false value="
.control
op

* main stage: tails, folding sources, pfet and nfet cascodes, mirror (uA)
let i_main_mt1_ua  = 1e6 * abs(@m.xota.xmt1.msky130_fd_pr__nfet_01v8_lvt[id])
let i_main_mt2_ua  = 1e6 * abs(@m.xota.xmt2.msky130_fd_pr__nfet_01v8_lvt[id])
let i_main_mf1_ua  = 1e6 * abs(@m.xota.xmf1.msky130_fd_pr__pfet_01v8_lvt[id])
let i_main_mf2_ua  = 1e6 * abs(@m.xota.xmf2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_main_mpc1_ua = 1e6 * abs(@m.xota.xmpc1.msky130_fd_pr__pfet_01v8_lvt[id])
let i_main_mpc2_ua = 1e6 * abs(@m.xota.xmpc2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_main_mnc1_ua = 1e6 * abs(@m.xota.xmnc1.msky130_fd_pr__nfet_01v8_lvt[id])
let i_main_mnc2_ua = 1e6 * abs(@m.xota.xmnc2.msky130_fd_pr__nfet_01v8_lvt[id])
let i_main_mm1_ua  = 1e6 * abs(@m.xota.xmm1.msky130_fd_pr__nfet_01v8_lvt[id])
let i_main_mm2_ua  = 1e6 * abs(@m.xota.xmm2.msky130_fd_pr__nfet_01v8_lvt[id])

* booster P: nfet tails and mirror, pfet folding devices and cascodes
let i_bp_mt1_ua    = 1e6 * abs(@m.xota.xbp.xmt1.msky130_fd_pr__nfet_01v8_lvt[id])
let i_bp_mt2_ua    = 1e6 * abs(@m.xota.xbp.xmt2.msky130_fd_pr__nfet_01v8_lvt[id])
let i_bp_mf1_ua    = 1e6 * abs(@m.xota.xbp.xmf1.msky130_fd_pr__pfet_01v8_lvt[id])
let i_bp_mf2_ua    = 1e6 * abs(@m.xota.xbp.xmf2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_bp_mc1_ua    = 1e6 * abs(@m.xota.xbp.xmc1.msky130_fd_pr__pfet_01v8_lvt[id])
let i_bp_mc2_ua    = 1e6 * abs(@m.xota.xbp.xmc2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_bp_mm1_ua    = 1e6 * abs(@m.xota.xbp.xmm1.msky130_fd_pr__nfet_01v8_lvt[id])
let i_bp_mm2_ua    = 1e6 * abs(@m.xota.xbp.xmm2.msky130_fd_pr__nfet_01v8_lvt[id])

* booster N: pfet tails and mirror, nfet folding devices and cascodes
let i_bn_mt1_ua    = 1e6 * abs(@m.xota.xbn.xmt1.msky130_fd_pr__pfet_01v8_lvt[id])
let i_bn_mt2_ua    = 1e6 * abs(@m.xota.xbn.xmt2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_bn_mf1_ua    = 1e6 * abs(@m.xota.xbn.xmf1.msky130_fd_pr__nfet_01v8_lvt[id])
let i_bn_mf2_ua    = 1e6 * abs(@m.xota.xbn.xmf2.msky130_fd_pr__nfet_01v8_lvt[id])
let i_bn_mc1_ua    = 1e6 * abs(@m.xota.xbn.xmc1.msky130_fd_pr__nfet_01v8_lvt[id])
let i_bn_mc2_ua    = 1e6 * abs(@m.xota.xbn.xmc2.msky130_fd_pr__nfet_01v8_lvt[id])
let i_bn_mm1_ua    = 1e6 * abs(@m.xota.xbn.xmm1.msky130_fd_pr__pfet_01v8_lvt[id])
let i_bn_mm2_ua    = 1e6 * abs(@m.xota.xbn.xmm2.msky130_fd_pr__pfet_01v8_lvt[id])

print i_main_mt1_ua i_main_mt2_ua i_main_mf1_ua i_main_mf2_ua i_main_mpc1_ua
print i_main_mpc2_ua i_main_mnc1_ua i_main_mnc2_ua i_main_mm1_ua i_main_mm2_ua
print i_bp_mt1_ua i_bp_mt2_ua i_bp_mf1_ua i_bp_mf2_ua i_bp_mc1_ua i_bp_mc2_ua i_bp_mm1_ua i_bp_mm2_ua
print i_bn_mt1_ua i_bn_mt2_ua i_bn_mf1_ua i_bn_mf2_ua i_bn_mc1_ua i_bn_mc2_ua i_bn_mm1_ua i_bn_mm2_ua
.endc
"}
