* loop gain probe on a loop of known gain for the equation checks
* ------------------------------------------------------------------------------
* probe_toy.sp    double injection on a one-pole loop with a loaded input
* ------------------------------------------------------------------------------

* An inverting gain of 1000 behind 10 kOhm drives 1 pF, and the input it feeds holds 0.5 pF,
* so the loop gain is 1000 / (1 + j w 10 kOhm 1.5 pF): 991.1956 - j 93.4180 at 1 MHz.
Ea     a     0     0     inn   1000
Ra     a     out   10k
CL     out   0     1p
Cin    inn   0     0.5p

* probe between out (x) and inn (y), as in ota_loop.sp
Vz     inn   out   dc 0 ac 0
Iz     0     inn   dc 0 ac 0

.control
alter vz acmag=1
ac lin 1 1e6 1e6
let tv = -v(out) / v(inn)
alter vz acmag=0
alter iz acmag=1
ac lin 1 1e6 1e6
let ie = -i(vz)
let loop    = -(1 + ie * (1 + ac1.tv)) / (2 + ac1.tv + ie * (1 + ac1.tv))
let loop_re = real(loop)
let loop_im = imag(loop)
print loop_re loop_im
echo "equations deck done"
.endc
.end
