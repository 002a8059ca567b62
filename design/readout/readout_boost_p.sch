v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout_boost_p: booster P, nfet input, in the read-out amplifier's core.
It drives out to its gain times inp - inn, the diode side's node minus the held node. M1, M2
input pair on the tails MT1, MT2 into s, MF1, MF2 folding sources, MC1, MC2 cascodes, MM1, MM2
mirror with its diode on d1.
Drawn by design/readout/draw.tcl; every size is written by tcl/sizer.tcl size --write.} -300 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1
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
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=f1}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=f2}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=s}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MT1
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
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=s}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 520 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MT2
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
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=s}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 720 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 200 0 0 {name=MF1
L=1
W=40
nf=4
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
C {lab_pin.sym} 120 230 0 0 {name=l17 sig_type=std_logic lab=f1}
C {lab_pin.sym} 80 200 0 0 {name=l18 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 120 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MF2
L=1
W=40
nf=4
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
C {lab_pin.sym} 320 230 0 0 {name=l21 sig_type=std_logic lab=f2}
C {lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 320 170 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 400 0 0 {name=MC1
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 430 0 0 {name=l25 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 400 0 0 {name=l26 sig_type=std_logic lab=bias_cas}
C {lab_pin.sym} 120 370 0 0 {name=l27 sig_type=std_logic lab=f1}
C {lab_pin.sym} 120 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MC2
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 400 0 0 {name=l30 sig_type=std_logic lab=bias_cas}
C {lab_pin.sym} 320 370 0 0 {name=l31 sig_type=std_logic lab=f2}
C {lab_pin.sym} 320 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MM1
L=1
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
C {lab_pin.sym} 520 370 0 0 {name=l33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 480 400 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 400 0 0 {name=MM2
L=1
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
C {lab_pin.sym} 720 370 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 400 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 720 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -220 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=bias_tail}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=bias_fold}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=bias_cas}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=vss}
