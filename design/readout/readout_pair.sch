v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout_pair: input pair of the read-out amplifier. M1, M2 nfet_01v8_lvt,
common centroid in the layout, MD1, MD2 dummies with every terminal on vss. R1 (s1 to sm) and
R2 (sm to s2) are 4 res_xhigh_po_5p73 segments each, in parallel.
Drawn by design/readout/draw.tcl; every size is written by tcl/sizer.tcl size --write.} -300 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M1
L=1
W=60
nf=6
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
C {lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2
L=1
W=60
nf=6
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
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=s2}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MD1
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
C {lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MD2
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
C {lab_pin.sym} 720 -30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 100 200 0 0 {name=R1a
L=5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 170 0 0 {name=l17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 100 230 0 0 {name=l18 sig_type=std_logic lab=sm}
C {lab_pin.sym} 80 200 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 100 340 0 0 {name=R2a
L=5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 310 0 0 {name=l20 sig_type=std_logic lab=sm}
C {lab_pin.sym} 100 370 0 0 {name=l21 sig_type=std_logic lab=s2}
C {lab_pin.sym} 80 340 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 200 0 0 {name=R1b
L=5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l23 sig_type=std_logic lab=s1}
C {lab_pin.sym} 200 230 0 0 {name=l24 sig_type=std_logic lab=sm}
C {lab_pin.sym} 180 200 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 200 340 0 0 {name=R2b
L=5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 310 0 0 {name=l26 sig_type=std_logic lab=sm}
C {lab_pin.sym} 200 370 0 0 {name=l27 sig_type=std_logic lab=s2}
C {lab_pin.sym} 180 340 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 200 0 0 {name=R1c
L=5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 170 0 0 {name=l29 sig_type=std_logic lab=s1}
C {lab_pin.sym} 300 230 0 0 {name=l30 sig_type=std_logic lab=sm}
C {lab_pin.sym} 280 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 300 340 0 0 {name=R2c
L=5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 310 0 0 {name=l32 sig_type=std_logic lab=sm}
C {lab_pin.sym} 300 370 0 0 {name=l33 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 340 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 200 0 0 {name=R1d
L=5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 230 0 0 {name=l36 sig_type=std_logic lab=sm}
C {lab_pin.sym} 380 200 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 340 0 0 {name=R2d
L=5
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 310 0 0 {name=l38 sig_type=std_logic lab=sm}
C {lab_pin.sym} 400 370 0 0 {name=l39 sig_type=std_logic lab=s2}
C {lab_pin.sym} 380 340 0 0 {name=l40 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=d1}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=d2}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=s1}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=s2}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
