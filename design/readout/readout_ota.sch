v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout_ota: core of the read-out amplifier. xpair (readout_pair) into
f1, f2 on the split tails MT1, MT2, MF1, MF2 folding sources, MPC1, MPC2 pfet cascodes,
MNC1, MNC2 nfet cascodes and MM1, MM2 mirror with its gate on d1. Booster P (xbp) drives gp to
its gain times f1 - f2 and booster N (xbn) drives gn to its gain times m1 - m2, so that f2
follows f1 and m2 follows m1. CCO on out sets the loop's unity-gain frequency below the poles of
the held nodes, and CCP on gp and CCN on gn set the boosters' local loops.
Drawn by design/readout/draw.tcl; every size is written by tcl/sizer.tcl size --write.} -300 800 0 0 0.3 0.3 {}
C {readout_pair.sym} 100 -400 0 0 {name=xpair}
C {lab_pin.sym} 0 -400 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 -380 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 -400 0 0 {name=l3 sig_type=std_logic lab=f1}
C {lab_pin.sym} 200 -380 0 0 {name=l4 sig_type=std_logic lab=f2}
C {lab_pin.sym} 200 -360 0 0 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} 200 -340 0 0 {name=l6 sig_type=std_logic lab=s2}
C {lab_pin.sym} 200 -320 0 0 {name=l7 sig_type=std_logic lab=vss}
C {readout_boost_p.sym} 500 -400 0 0 {name=xbp}
C {lab_pin.sym} 400 -400 0 0 {name=l8 sig_type=std_logic lab=f1}
C {lab_pin.sym} 400 -380 0 0 {name=l9 sig_type=std_logic lab=f2}
C {lab_pin.sym} 600 -400 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 400 -360 0 0 {name=l11 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 400 -340 0 0 {name=l12 sig_type=std_logic lab=bp_fold}
C {lab_pin.sym} 400 -320 0 0 {name=l13 sig_type=std_logic lab=bp_cas}
C {lab_pin.sym} 600 -380 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -360 0 0 {name=l15 sig_type=std_logic lab=vss}
C {readout_boost_n.sym} 900 -400 0 0 {name=xbn}
C {lab_pin.sym} 800 -400 0 0 {name=l16 sig_type=std_logic lab=m1}
C {lab_pin.sym} 800 -380 0 0 {name=l17 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1000 -400 0 0 {name=l18 sig_type=std_logic lab=gn}
C {lab_pin.sym} 800 -360 0 0 {name=l19 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 800 -340 0 0 {name=l20 sig_type=std_logic lab=bn_fold}
C {lab_pin.sym} 800 -320 0 0 {name=l21 sig_type=std_logic lab=bn_cas}
C {lab_pin.sym} 1000 -380 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -360 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MT1
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -30 0 0 {name=l24 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 0 0 0 {name=l25 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 120 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MT2
L=2
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l28 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 0 0 0 {name=l29 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 320 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MF1
L=2
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 30 0 0 {name=l32 sig_type=std_logic lab=f1}
C {lab_pin.sym} 480 0 0 0 {name=l33 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 520 -30 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=MF2
L=2
W=240
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 30 0 0 {name=l36 sig_type=std_logic lab=f2}
C {lab_pin.sym} 680 0 0 0 {name=l37 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 720 -30 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MPC1
L=0.5
W=50
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 0 {name=l40 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 200 0 0 {name=l41 sig_type=std_logic lab=bias_pcas}
C {lab_pin.sym} 520 170 0 0 {name=l42 sig_type=std_logic lab=f1}
C {lab_pin.sym} 520 200 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=MPC2
L=0.5
W=50
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 230 0 0 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 200 0 0 {name=l45 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 170 0 0 {name=l46 sig_type=std_logic lab=f2}
C {lab_pin.sym} 720 200 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MNC1
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 0 {name=l48 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 400 0 0 {name=l49 sig_type=std_logic lab=bias_ncas}
C {lab_pin.sym} 520 430 0 0 {name=l50 sig_type=std_logic lab=m1}
C {lab_pin.sym} 520 400 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MNC2
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 370 0 0 {name=l52 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 400 0 0 {name=l53 sig_type=std_logic lab=gn}
C {lab_pin.sym} 720 430 0 0 {name=l54 sig_type=std_logic lab=m2}
C {lab_pin.sym} 720 400 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MM1
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 570 0 0 {name=l56 sig_type=std_logic lab=m1}
C {lab_pin.sym} 480 600 0 0 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 630 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MM2
L=1
W=20
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 720 570 0 0 {name=l60 sig_type=std_logic lab=m2}
C {lab_pin.sym} 680 600 0 0 {name=l61 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 630 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=CCO
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l64 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 630 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CCP
model=cap_mim_m3_1
W=28
L=28
MF=1
spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l66 sig_type=std_logic lab=gp}
C {lab_pin.sym} 900 230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CCN
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l68 sig_type=std_logic lab=gn}
C {lab_pin.sym} 900 430 0 0 {name=l69 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=bias_tail}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=bias_fold}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=bias_pcas}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=bias_ncas}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=bp_tail}
C {ipin.sym} -300 20 0 0 {name=p9 lab=bp_fold}
C {ipin.sym} -300 60 0 0 {name=p10 lab=bp_cas}
C {ipin.sym} -300 100 0 0 {name=p11 lab=bn_tail}
C {ipin.sym} -300 140 0 0 {name=p12 lab=bn_fold}
C {ipin.sym} -300 180 0 0 {name=p13 lab=bn_cas}
C {iopin.sym} -300 220 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 260 0 0 {name=p15 lab=vss}
