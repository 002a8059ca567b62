v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 1 {name=M2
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
N 120 -30 120 -80 {lab=d1}
C {lab_pin.sym} 120 -80 3 0 {name=l1 sig_type=std_logic lab=d1}
N 620 -30 620 -80 {lab=d2}
C {lab_pin.sym} 620 -80 3 0 {name=l2 sig_type=std_logic lab=d2}
N 40 0 80 0 {lab=inp}
C {lab_pin.sym} 40 0 0 0 {name=l3 sig_type=std_logic lab=inp}
N 660 0 700 0 {lab=inn}
C {lab_pin.sym} 700 0 0 1 {name=l4 sig_type=std_logic lab=inn}
N 120 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l5 sig_type=std_logic lab=vss}
N 580 0 620 0 {lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 190 100 1 0 {name=R1a
L=2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
N 190 80 190 60 {lab=vss}
C {lab_pin.sym} 190 60 3 0 {name=l7 sig_type=std_logic lab=vss}
N 220 100 280 100 {lab=r1}
C {lab_pin.sym} 250 100 3 0 {name=l8 sig_type=std_logic lab=r1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 310 100 1 0 {name=R1b
L=2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
N 310 80 310 60 {lab=vss}
C {lab_pin.sym} 310 60 3 0 {name=l9 sig_type=std_logic lab=vss}
N 340 100 400 100 {lab=sm}
C {lab_pin.sym} 370 100 3 0 {name=l10 sig_type=std_logic lab=sm}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 430 100 1 0 {name=R2a
L=2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
N 430 80 430 60 {lab=vss}
C {lab_pin.sym} 430 60 3 0 {name=l11 sig_type=std_logic lab=vss}
N 460 100 520 100 {lab=r2}
C {lab_pin.sym} 490 100 3 0 {name=l12 sig_type=std_logic lab=r2}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 550 100 1 0 {name=R2b
L=2
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
N 550 80 550 60 {lab=vss}
C {lab_pin.sym} 550 60 3 0 {name=l13 sig_type=std_logic lab=vss}
N 120 30 120 100 {lab=s1}
N 120 100 160 100 {lab=s1}
N 120 100 120 140 {lab=s1}
C {lab_pin.sym} 120 140 1 0 {name=l14 sig_type=std_logic lab=s1}
N 580 100 620 100 {lab=s2}
N 620 30 620 100 {lab=s2}
N 620 100 620 140 {lab=s2}
C {lab_pin.sym} 620 140 1 0 {name=l15 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 260 0 0 {name=MD1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 260 0 1 {name=MD2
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
C {lab_pin.sym} 120 230 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 260 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 290 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 230 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 290 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l23 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p24 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p25 lab=inn}
C {iopin.sym} -300 -220 0 0 {name=p26 lab=d1}
C {iopin.sym} -300 -180 0 0 {name=p27 lab=d2}
C {iopin.sym} -300 -140 0 0 {name=p28 lab=s1}
C {iopin.sym} -300 -100 0 0 {name=p29 lab=s2}
C {iopin.sym} -300 -60 0 0 {name=p30 lab=vss}
T {readout_pair: input pair of the read-out amplifier. M1, M2 nfet_01v8_lvt in common centroid,
MD1, MD2 dummies (all terminals on vss). Degeneration R1 = R1a + R1b and R2 = R2a + R2b,
res_xhigh_po, between the split-tail nodes s1 and s2; the layout interdigitates the four segments.
Sizes are the first hand sizing (doc/design.md section 2) until the sizer sets them.} -300 380 0 0 0.3 0.3 {}
