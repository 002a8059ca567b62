v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {powerup.sch    start-up of readout_bias on slow and fast supply ramps} -300 -300 0 0 0.4 0.4 {}
C {readout_bias.sym} 0 0 0 0 {name=xslow}
C {lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=vdd_slow}
C {lab_pin.sym} 100 20 0 1 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 40 0 1 {name=l3 sig_type=std_logic lab=slow_bias_tail}
C {lab_pin.sym} 100 60 0 1 {name=l4 sig_type=std_logic lab=slow_bias_fold}
C {lab_pin.sym} 100 80 0 1 {name=l5 sig_type=std_logic lab=slow_bias_pcas}
C {lab_pin.sym} 100 100 0 1 {name=l6 sig_type=std_logic lab=slow_bias_ncas}
C {lab_pin.sym} 100 120 0 1 {name=l7 sig_type=std_logic lab=slow_bp_tail}
C {lab_pin.sym} 100 140 0 1 {name=l8 sig_type=std_logic lab=slow_bp_fold}
C {lab_pin.sym} 100 160 0 1 {name=l9 sig_type=std_logic lab=slow_bp_cas}
C {lab_pin.sym} 100 180 0 1 {name=l10 sig_type=std_logic lab=slow_bn_tail}
C {lab_pin.sym} 100 200 0 1 {name=l11 sig_type=std_logic lab=slow_bn_fold}
C {lab_pin.sym} 100 220 0 1 {name=l12 sig_type=std_logic lab=slow_bn_cas}
C {vsource.sym} -300 100 0 0 {name=Vslow value="pwl(0 0 100u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 70 0 0 {name=l13 sig_type=std_logic lab=vdd_slow}
C {lab_pin.sym} -300 130 0 0 {name=l14 sig_type=std_logic lab=0}
C {readout_bias.sym} 0 400 0 0 {name=xfast}
C {lab_pin.sym} 100 400 0 1 {name=l15 sig_type=std_logic lab=vdd_fast}
C {lab_pin.sym} 100 420 0 1 {name=l16 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 440 0 1 {name=l17 sig_type=std_logic lab=fast_bias_tail}
C {lab_pin.sym} 100 460 0 1 {name=l18 sig_type=std_logic lab=fast_bias_fold}
C {lab_pin.sym} 100 480 0 1 {name=l19 sig_type=std_logic lab=fast_bias_pcas}
C {lab_pin.sym} 100 500 0 1 {name=l20 sig_type=std_logic lab=fast_bias_ncas}
C {lab_pin.sym} 100 520 0 1 {name=l21 sig_type=std_logic lab=fast_bp_tail}
C {lab_pin.sym} 100 540 0 1 {name=l22 sig_type=std_logic lab=fast_bp_fold}
C {lab_pin.sym} 100 560 0 1 {name=l23 sig_type=std_logic lab=fast_bp_cas}
C {lab_pin.sym} 100 580 0 1 {name=l24 sig_type=std_logic lab=fast_bn_tail}
C {lab_pin.sym} 100 600 0 1 {name=l25 sig_type=std_logic lab=fast_bn_fold}
C {lab_pin.sym} 100 620 0 1 {name=l26 sig_type=std_logic lab=fast_bn_cas}
C {vsource.sym} -300 500 0 0 {name=Vfast value="pwl(0 0 100n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 470 0 0 {name=l27 sig_type=std_logic lab=vdd_fast}
C {lab_pin.sym} -300 530 0 0 {name=l28 sig_type=std_logic lab=0}
C {code_shown.sym} -300 900 0 0 {name=control only_toplevel=false value="
.control
save @m.xslow.xmns.msky130_fd_pr__nfet_01v8_lvt[id] @m.xfast.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
tran 20n 200u uic

* summed currents (uA)
let islow = 1e6 * @m.xslow.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let ifast = 1e6 * @m.xfast.xmns.msky130_fd_pr__nfet_01v8_lvt[id]

* 20 us after each ramp's end
meas tran slow_20us_ua find islow at=120u
meas tran fast_20us_ua find ifast at=20.1u

* Extremes over the last 20 us: the samples before 180 us are lifted out of reach, so that
* vecmin and vecmax read the window alone and print all their digits, which meas does not.
let early       = time lt 180u
let slow_min_ua = vecmin(islow + 1e30 * early)
let slow_max_ua = vecmax(islow - 1e30 * early)
let fast_min_ua = vecmin(ifast + 1e30 * early)
let fast_max_ua = vecmax(ifast - 1e30 * early)
print slow_min_ua slow_max_ua fast_min_ua fast_max_ua
.endc
"}
