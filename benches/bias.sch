v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    operating point of readout_bias alone} -300 -300 0 0 0.4 0.4 {}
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
C {vsource.sym} -300 100 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 70 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 130 0 0 {name=l14 sig_type=std_logic lab=0}
C {code_shown.sym} -300 400 0 0 {name=control only_toplevel=false value="
.control
op

* summed current of the cell, in uA
let isum_ua       = 1e6 * @m.xbias.xmns.msky130_fd_pr__nfet_01v8_lvt[id]

* the ten lines, in V
let v_bias_tail   = v(bias_tail)
let v_bias_fold   = v(bias_fold)
let v_bias_pcas   = v(bias_pcas)
let v_bias_ncas   = v(bias_ncas)
let v_bp_tail     = v(bp_tail)
let v_bp_fold     = v(bp_fold)
let v_bp_cas      = v(bp_cas)
let v_bn_tail     = v(bn_tail)
let v_bn_fold     = v(bn_fold)
let v_bn_cas      = v(bn_cas)

print isum_ua
print v_bias_tail v_bias_fold v_bias_pcas v_bias_ncas
print v_bp_tail v_bp_fold v_bp_cas v_bn_tail v_bn_fold v_bn_cas
.endc
"}
