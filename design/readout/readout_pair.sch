v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.5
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
C {lab_pin.sym} 20 -30 2 1 {name=l2 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 2 1 {name=l4 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 2 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=0.5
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
C {lab_pin.sym} 320 -30 2 1 {name=l7 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 2 1 {name=l9 sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 0 2 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MD1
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
C {lab_pin.sym} 20 270 2 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 330 2 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 2 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MD2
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
C {lab_pin.sym} 320 270 2 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 330 2 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 300 2 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 0 0 0 {name=R1
L=4
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 3 0 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 600 30 1 0 {name=l23 sig_type=std_logic lab=sm}
C {lab_pin.sym} 580 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 600 200 0 0 {name=R2
L=4
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 3 0 {name=l26 sig_type=std_logic lab=sm}
C {lab_pin.sym} 600 230 1 0 {name=l27 sig_type=std_logic lab=s2}
C {lab_pin.sym} 580 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p29 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p30 lab=inn}
C {iopin.sym} -300 -220 0 0 {name=p31 lab=d1}
C {iopin.sym} -300 -180 0 0 {name=p32 lab=d2}
C {iopin.sym} -300 -140 0 0 {name=p33 lab=s1}
C {iopin.sym} -300 -100 0 0 {name=p34 lab=s2}
C {iopin.sym} -300 -60 0 0 {name=p35 lab=vss}
T {readout_pair: input pair of the read-out amplifier. M1, M2 nfet_01v8_lvt in common centroid,
MD1, MD2 dummies (all terminals on vss), R1 + R2 res_xhigh_po between the split-tail nodes s1, s2.
Sizes are the first hand sizing (docs/design.md section 1) until the sizer sets them.} -300 420 0 0 0.3 0.3 {}
