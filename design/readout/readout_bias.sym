v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 260 -80 260 -80 -20 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
T {vdd} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {vss} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=bias_tail dir=out}
T {bias_tail} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=bias_fold dir=out}
T {bias_fold} 75 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=bias_pcas dir=out}
T {bias_pcas} 75 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=bias_ncas dir=out}
T {bias_ncas} 75 94 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=bp_tail dir=out}
T {bp_tail} 75 114 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=bp_fold dir=out}
T {bp_fold} 75 134 0 1 0.2 0.2 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=bp_cas dir=out}
T {bp_cas} 75 154 0 1 0.2 0.2 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=bn_tail dir=out}
T {bn_tail} 75 174 0 1 0.2 0.2 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=bn_fold dir=out}
T {bn_fold} 75 194 0 1 0.2 0.2 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=bn_cas dir=out}
T {bn_cas} 75 214 0 1 0.2 0.2 {}
T {@symname} 0 250 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -34 0 0 0.2 0.2 {hcenter=true}
