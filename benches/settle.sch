v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {settle.sch    readout_ota on readout_bias after a 100 ns supply ramp from 0 V} -300 -300 0 0 0.4 0.4 {}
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
C {vsource.sym} -300 100 0 0 {name=Vdd value="pwl(0 0 100n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 70 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 130 0 0 {name=l29 sig_type=std_logic lab=0}
C {vsource.sym} -300 300 0 0 {name=Vref value=0.78 savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l30 sig_type=std_logic lab=ref}
C {lab_pin.sym} -300 330 0 0 {name=l31 sig_type=std_logic lab=0}
C {capa.sym} 900 100 0 0 {name=Cload m=1 value=1p}
C {lab_pin.sym} 900 70 0 0 {name=l32 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 130 0 0 {name=l33 sig_type=std_logic lab=0}
C {res.sym} -200 300 1 0 {name=Rref value=1k m=1}
C {lab_pin.sym} -230 300 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} -170 300 0 1 {name=l35 sig_type=std_logic lab=inp}
C {code_shown.sym} -300 500 0 0 {name=control only_toplevel=false value="
.control
* No .ic and no nodeset: the cell starts itself. The step is held to 20 ns, a thirty-fifth
* of the period of a VGS/R loop ringing at 1.4 MHz.
save v(xbias.d6) v(out)
tran 20n 120u 0 20n uic

* Peak-to-peak over the last 20 us (mV): the samples before 100 us are lifted out of
* reach, so that vecmin and vecmax read the window alone.
let early     = time lt 100u
let d6_pp_mv  = 1000 * (vecmax(v(xbias.d6) - 1e30 * early) - vecmin(v(xbias.d6) + 1e30 * early))
let out_pp_mv = 1000 * (vecmax(v(out) - 1e30 * early) - vecmin(v(out) + 1e30 * early))
let d6_v      = v(xbias.d6)[length(time) - 1]
print d6_pp_mv out_pp_mv d6_v
.endc
"}
