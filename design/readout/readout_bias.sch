v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {readout_bias: bias cell of the read-out amplifier. PTAT loop M3, M4 on R1
(MP1, MP2) and VGS/R loop M6 on R6 with the follower M7 (MP6, MP7), summed by MPS1, MPS2
into MNS, CC6 the VGS/R loop's pole at d6. MP7 has more fingers than MP6, so M7 carries more than
M6 and the pole at g6 lies far above the loop's unity-gain frequency. Start-up: MSP1, MSP2 sense each loop's pfet gate, MSD1a-c, MSD2a-c pull su1, su2 down while a
loop is dead, and MST1, MST2 then inject into n1 and d6. MND, MPD feed the rest. nlev = VGS(MLA)
- VGS(MNAT), plev = vdd - VSG(MLP) + VSG(MFP). Cascode lines: MRNC, MRBNC on nlev and MRPC, MRBPC
on plev. Current lines: MRF under MRFC, MRBF under MRBFC, MRNF under MRNFC, MRT under MRTC,
MRBT under MRBTC (gate plev), MRNT under MRNTC (gate nlev), each fed by MS* or MF*.
Drawn by design/readout/draw.tcl; every size is written by tcl/sizer.tcl size --write.} -300 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 0 0 0 {name=MP1
L=2
W=90
nf=9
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
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=pa}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP2
L=2
W=90
nf=9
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
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pa}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M3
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
C {lab_pin.sym} 120 170 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 120 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M4
L=2
W=80
nf=8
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
C {lab_pin.sym} 320 170 0 0 {name=l13 sig_type=std_logic lab=pa}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 230 0 0 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 400 0 0 {name=R1a
L=14.328
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 370 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 100 430 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 400 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP6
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l20 sig_type=std_logic lab=d6}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP7
L=2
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
C {lab_pin.sym} 1220 30 0 0 {name=l24 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M6
L=2
W=80
nf=8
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
C {lab_pin.sym} 1020 170 0 0 {name=l28 sig_type=std_logic lab=d6}
C {lab_pin.sym} 980 200 0 0 {name=l29 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1020 230 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M7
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
C {lab_pin.sym} 1220 170 0 0 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 200 0 0 {name=l33 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1220 230 0 0 {name=l34 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1220 200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 400 0 0 {name=R6a
L=18.871
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l36 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1000 430 0 0 {name=l37 sig_type=std_logic lab=r6a}
C {lab_pin.sym} 980 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 400 0 0 {name=R6b
L=18.871
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 370 0 0 {name=l39 sig_type=std_logic lab=r6a}
C {lab_pin.sym} 1100 430 0 0 {name=l40 sig_type=std_logic lab=r6b}
C {lab_pin.sym} 1080 400 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 400 0 0 {name=R6c
L=18.871
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l42 sig_type=std_logic lab=r6b}
C {lab_pin.sym} 1200 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CC6
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l45 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1400 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 600 0 0 {name=MSP1
L=2
W=180
nf=18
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
C {lab_pin.sym} 120 630 0 0 {name=l47 sig_type=std_logic lab=su1}
C {lab_pin.sym} 80 600 0 0 {name=l48 sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 600 0 0 {name=MSD1a
L=0.9
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l51 sig_type=std_logic lab=su1}
C {lab_pin.sym} 280 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 630 0 0 {name=l53 sig_type=std_logic lab=sd1a}
C {lab_pin.sym} 320 600 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 600 0 0 {name=MSD1b
L=0.9
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 520 570 0 0 {name=l55 sig_type=std_logic lab=sd1a}
C {lab_pin.sym} 480 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 630 0 0 {name=l57 sig_type=std_logic lab=sd1b}
C {lab_pin.sym} 520 600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 700 600 0 0 {name=MSD1c
L=0.9
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 720 570 0 0 {name=l59 sig_type=std_logic lab=sd1b}
C {lab_pin.sym} 680 600 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 630 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MST1
L=1
W=1.5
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
C {lab_pin.sym} 920 630 0 0 {name=l63 sig_type=std_logic lab=n1}
C {lab_pin.sym} 880 600 0 0 {name=l64 sig_type=std_logic lab=su1}
C {lab_pin.sym} 920 570 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 600 0 0 {name=MSP2
L=2
W=160
nf=16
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
C {lab_pin.sym} 1120 630 0 0 {name=l67 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1080 600 0 0 {name=l68 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 600 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1300 600 0 0 {name=MSD2a
L=0.9
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1320 570 0 0 {name=l71 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1280 600 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 630 0 0 {name=l73 sig_type=std_logic lab=sd2a}
C {lab_pin.sym} 1320 600 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 600 0 0 {name=MSD2b
L=0.9
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 0 {name=l75 sig_type=std_logic lab=sd2a}
C {lab_pin.sym} 1480 600 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 630 0 0 {name=l77 sig_type=std_logic lab=sd2b}
C {lab_pin.sym} 1520 600 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1700 600 0 0 {name=MSD2c
L=0.9
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 1720 570 0 0 {name=l79 sig_type=std_logic lab=sd2b}
C {lab_pin.sym} 1680 600 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 630 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 600 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 600 0 0 {name=MST2
L=1
W=1.5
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
C {lab_pin.sym} 1920 630 0 0 {name=l83 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1880 600 0 0 {name=l84 sig_type=std_logic lab=su2}
C {lab_pin.sym} 1920 570 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 600 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 800 0 0 {name=MPS1
L=2
W=20
nf=2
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
C {lab_pin.sym} 120 830 0 0 {name=l87 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 80 800 0 0 {name=l88 sig_type=std_logic lab=pa}
C {lab_pin.sym} 120 770 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 800 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MPS2
L=2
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
C {lab_pin.sym} 320 830 0 0 {name=l91 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 280 800 0 0 {name=l92 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 770 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=MNS
L=2
W=80
nf=8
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
C {lab_pin.sym} 520 770 0 0 {name=l95 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 480 800 0 0 {name=l96 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 520 830 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 800 0 0 {name=MND
L=2
W=80
nf=8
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
C {lab_pin.sym} 720 770 0 0 {name=l99 sig_type=std_logic lab=psum}
C {lab_pin.sym} 680 800 0 0 {name=l100 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 720 830 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=MPD
L=2
W=80
nf=8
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
C {lab_pin.sym} 920 830 0 0 {name=l103 sig_type=std_logic lab=psum}
C {lab_pin.sym} 880 800 0 0 {name=l104 sig_type=std_logic lab=psum}
C {lab_pin.sym} 920 770 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 800 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1000 0 0 {name=MFLA
L=2
W=20
nf=2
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
C {lab_pin.sym} 120 1030 0 0 {name=l107 sig_type=std_logic lab=la}
C {lab_pin.sym} 80 1000 0 0 {name=l108 sig_type=std_logic lab=psum}
C {lab_pin.sym} 120 970 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1000 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1000 0 0 {name=MLA
L=1
W=80
nf=8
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
C {lab_pin.sym} 320 970 0 0 {name=l111 sig_type=std_logic lab=la}
C {lab_pin.sym} 280 1000 0 0 {name=l112 sig_type=std_logic lab=la}
C {lab_pin.sym} 320 1030 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 500 1000 0 0 {name=MNAT
L=0.9
W=1.1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 520 970 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1000 0 0 {name=l116 sig_type=std_logic lab=la}
C {lab_pin.sym} 520 1030 0 0 {name=l117 sig_type=std_logic lab=nlev}
C {lab_pin.sym} 520 1000 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1000 0 0 {name=MNLS
L=2
W=320
nf=32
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
C {lab_pin.sym} 720 970 0 0 {name=l119 sig_type=std_logic lab=nlev}
C {lab_pin.sym} 680 1000 0 0 {name=l120 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 720 1030 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1000 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MNLP
L=2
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
C {lab_pin.sym} 1020 970 0 0 {name=l123 sig_type=std_logic lab=lp}
C {lab_pin.sym} 980 1000 0 0 {name=l124 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1020 1030 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MLP
L=4
W=1.5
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
C {lab_pin.sym} 1220 1030 0 0 {name=l127 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1180 1000 0 0 {name=l128 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1220 970 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=MFP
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 1030 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l132 sig_type=std_logic lab=lp}
C {lab_pin.sym} 1420 970 0 0 {name=l133 sig_type=std_logic lab=plev}
C {lab_pin.sym} 1420 1000 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MPLS
L=2
W=300
nf=30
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
C {lab_pin.sym} 1620 1030 0 0 {name=l135 sig_type=std_logic lab=plev}
C {lab_pin.sym} 1580 1000 0 0 {name=l136 sig_type=std_logic lab=psum}
C {lab_pin.sym} 1620 970 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1000 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1200 0 0 {name=MFNC
L=2
W=100
nf=10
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
C {lab_pin.sym} 120 1230 0 0 {name=l139 sig_type=std_logic lab=bias_ncas}
C {lab_pin.sym} 80 1200 0 0 {name=l140 sig_type=std_logic lab=psum}
C {lab_pin.sym} 120 1170 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1200 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 0 {name=MRNC
L=0.5
W=1.5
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
C {lab_pin.sym} 320 1170 0 0 {name=l143 sig_type=std_logic lab=bias_ncas}
C {lab_pin.sym} 280 1200 0 0 {name=l144 sig_type=std_logic lab=bias_ncas}
C {lab_pin.sym} 320 1230 0 0 {name=l145 sig_type=std_logic lab=nlev}
C {lab_pin.sym} 320 1200 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MFBNC
L=2
W=80
nf=8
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
C {lab_pin.sym} 520 1230 0 0 {name=l147 sig_type=std_logic lab=bn_cas}
C {lab_pin.sym} 480 1200 0 0 {name=l148 sig_type=std_logic lab=psum}
C {lab_pin.sym} 520 1170 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=MRBNC
L=0.5
W=4.5
nf=3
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
C {lab_pin.sym} 720 1170 0 0 {name=l151 sig_type=std_logic lab=bn_cas}
C {lab_pin.sym} 680 1200 0 0 {name=l152 sig_type=std_logic lab=bn_cas}
C {lab_pin.sym} 720 1230 0 0 {name=l153 sig_type=std_logic lab=nlev}
C {lab_pin.sym} 720 1200 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MRPC
L=0.5
W=4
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
C {lab_pin.sym} 1020 1230 0 0 {name=l155 sig_type=std_logic lab=bias_pcas}
C {lab_pin.sym} 980 1200 0 0 {name=l156 sig_type=std_logic lab=bias_pcas}
C {lab_pin.sym} 1020 1170 0 0 {name=l157 sig_type=std_logic lab=plev}
C {lab_pin.sym} 1020 1200 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MSPC
L=2
W=90
nf=9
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
C {lab_pin.sym} 1220 1170 0 0 {name=l159 sig_type=std_logic lab=bias_pcas}
C {lab_pin.sym} 1180 1200 0 0 {name=l160 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1220 1230 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MRBPC
L=0.5
W=1.5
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
C {lab_pin.sym} 1420 1230 0 0 {name=l163 sig_type=std_logic lab=bp_cas}
C {lab_pin.sym} 1380 1200 0 0 {name=l164 sig_type=std_logic lab=bp_cas}
C {lab_pin.sym} 1420 1170 0 0 {name=l165 sig_type=std_logic lab=plev}
C {lab_pin.sym} 1420 1200 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MSBPC
L=2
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
C {lab_pin.sym} 1620 1170 0 0 {name=l167 sig_type=std_logic lab=bp_cas}
C {lab_pin.sym} 1580 1200 0 0 {name=l168 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1620 1230 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1400 0 0 {name=MRF
L=2
W=10.5
nf=7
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
C {lab_pin.sym} 120 1430 0 0 {name=l171 sig_type=std_logic lab=xf}
C {lab_pin.sym} 80 1400 0 0 {name=l172 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 120 1370 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1400 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1400 0 0 {name=MRFC
L=0.5
W=3
nf=2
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
C {lab_pin.sym} 320 1430 0 0 {name=l175 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 280 1400 0 0 {name=l176 sig_type=std_logic lab=bias_pcas}
C {lab_pin.sym} 320 1370 0 0 {name=l177 sig_type=std_logic lab=xf}
C {lab_pin.sym} 320 1400 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1400 0 0 {name=MSF
L=2
W=160
nf=16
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
C {lab_pin.sym} 520 1370 0 0 {name=l179 sig_type=std_logic lab=bias_fold}
C {lab_pin.sym} 480 1400 0 0 {name=l180 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 520 1430 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=MRBF
L=1
W=1.5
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
C {lab_pin.sym} 720 1430 0 0 {name=l183 sig_type=std_logic lab=xbf}
C {lab_pin.sym} 680 1400 0 0 {name=l184 sig_type=std_logic lab=bp_fold}
C {lab_pin.sym} 720 1370 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1400 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1400 0 0 {name=MRBFC
L=0.5
W=1.5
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
C {lab_pin.sym} 920 1430 0 0 {name=l187 sig_type=std_logic lab=bp_fold}
C {lab_pin.sym} 880 1400 0 0 {name=l188 sig_type=std_logic lab=bp_cas}
C {lab_pin.sym} 920 1370 0 0 {name=l189 sig_type=std_logic lab=xbf}
C {lab_pin.sym} 920 1400 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1400 0 0 {name=MSBF
L=2
W=40
nf=4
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
C {lab_pin.sym} 1120 1370 0 0 {name=l191 sig_type=std_logic lab=bp_fold}
C {lab_pin.sym} 1080 1400 0 0 {name=l192 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1120 1430 0 0 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1400 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1400 0 0 {name=MRNF
L=1
W=3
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
C {lab_pin.sym} 1320 1370 0 0 {name=l195 sig_type=std_logic lab=xnf}
C {lab_pin.sym} 1280 1400 0 0 {name=l196 sig_type=std_logic lab=bn_fold}
C {lab_pin.sym} 1320 1430 0 0 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1400 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1400 0 0 {name=MRNFC
L=0.5
W=12
nf=8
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
C {lab_pin.sym} 1520 1370 0 0 {name=l199 sig_type=std_logic lab=bn_fold}
C {lab_pin.sym} 1480 1400 0 0 {name=l200 sig_type=std_logic lab=bn_cas}
C {lab_pin.sym} 1520 1430 0 0 {name=l201 sig_type=std_logic lab=xnf}
C {lab_pin.sym} 1520 1400 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1400 0 0 {name=MFNF
L=2
W=130
nf=13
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
C {lab_pin.sym} 1720 1430 0 0 {name=l203 sig_type=std_logic lab=bn_fold}
C {lab_pin.sym} 1680 1400 0 0 {name=l204 sig_type=std_logic lab=psum}
C {lab_pin.sym} 1720 1370 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 1400 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1600 0 0 {name=MRT
L=2
W=1.5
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
C {lab_pin.sym} 120 1570 0 0 {name=l207 sig_type=std_logic lab=xt}
C {lab_pin.sym} 80 1600 0 0 {name=l208 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 120 1630 0 0 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1600 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1600 0 0 {name=MRTC
L=0.5
W=320
nf=32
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
C {lab_pin.sym} 320 1570 0 0 {name=l211 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 280 1600 0 0 {name=l212 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 320 1630 0 0 {name=l213 sig_type=std_logic lab=xt}
C {lab_pin.sym} 320 1600 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1600 0 0 {name=MFT
L=2
W=190
nf=19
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
C {lab_pin.sym} 520 1630 0 0 {name=l215 sig_type=std_logic lab=bias_tail}
C {lab_pin.sym} 480 1600 0 0 {name=l216 sig_type=std_logic lab=psum}
C {lab_pin.sym} 520 1570 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1600 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1600 0 0 {name=MRBT
L=2
W=3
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
C {lab_pin.sym} 720 1570 0 0 {name=l219 sig_type=std_logic lab=xbt}
C {lab_pin.sym} 680 1600 0 0 {name=l220 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 720 1630 0 0 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1600 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1600 0 0 {name=MRBTC
L=0.5
W=6
nf=4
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
C {lab_pin.sym} 920 1570 0 0 {name=l223 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 880 1600 0 0 {name=l224 sig_type=std_logic lab=plev}
C {lab_pin.sym} 920 1630 0 0 {name=l225 sig_type=std_logic lab=xbt}
C {lab_pin.sym} 920 1600 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1600 0 0 {name=MFBT
L=2
W=90
nf=9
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
C {lab_pin.sym} 1120 1630 0 0 {name=l227 sig_type=std_logic lab=bp_tail}
C {lab_pin.sym} 1080 1600 0 0 {name=l228 sig_type=std_logic lab=psum}
C {lab_pin.sym} 1120 1570 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1600 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1600 0 0 {name=MRNT
L=2
W=1.5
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
C {lab_pin.sym} 1320 1630 0 0 {name=l231 sig_type=std_logic lab=xnt}
C {lab_pin.sym} 1280 1600 0 0 {name=l232 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 1320 1570 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1600 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1600 0 0 {name=MRNTC
L=0.5
W=1.5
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
C {lab_pin.sym} 1520 1630 0 0 {name=l235 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 1480 1600 0 0 {name=l236 sig_type=std_logic lab=nlev}
C {lab_pin.sym} 1520 1570 0 0 {name=l237 sig_type=std_logic lab=xnt}
C {lab_pin.sym} 1520 1600 0 0 {name=l238 sig_type=std_logic lab=xnt}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1600 0 0 {name=MSNT
L=2
W=80
nf=8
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
C {lab_pin.sym} 1720 1570 0 0 {name=l239 sig_type=std_logic lab=bn_tail}
C {lab_pin.sym} 1680 1600 0 0 {name=l240 sig_type=std_logic lab=nsum}
C {lab_pin.sym} 1720 1630 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 1600 0 0 {name=l242 sig_type=std_logic lab=vss}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {opin.sym} -300 -220 0 0 {name=p3 lab=bias_tail}
C {opin.sym} -300 -180 0 0 {name=p4 lab=bias_fold}
C {opin.sym} -300 -140 0 0 {name=p5 lab=bias_pcas}
C {opin.sym} -300 -100 0 0 {name=p6 lab=bias_ncas}
C {opin.sym} -300 -60 0 0 {name=p7 lab=bp_tail}
C {opin.sym} -300 -20 0 0 {name=p8 lab=bp_fold}
C {opin.sym} -300 20 0 0 {name=p9 lab=bp_cas}
C {opin.sym} -300 60 0 0 {name=p10 lab=bn_tail}
C {opin.sym} -300 100 0 0 {name=p11 lab=bn_fold}
C {opin.sym} -300 140 0 0 {name=p12 lab=bn_cas}
