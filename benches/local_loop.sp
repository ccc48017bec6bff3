local_loop: loop gain of the damping stage's local bias loop
.param cload=100p
Vdd VDD 0 {vdd}
Xb VDD 0 VBP VBPC VBN VBNC mapli_bias
Vin INP0 0 dc 0.15
Rin INP0 INP 1k
Xa VDD 0 INP OUT OUT VBP VBPC VBN VBNC mapli_amp
CL OUT 0 {cload}
RL OUT 0 25k
* Middlebrook's double injection at the rppd Rlb, between the loop's diode (VB4A, return side)
* and M402b's gate (VB4, forward side): 1 A out of VB4A and into VB4, then 1 A into VB4 alone
Ipair xa.vb4a xa.vb4 dc 0 ac 0
Iinj 0 xa.vb4 dc 0 ac 0
.control
set num_threads=1
save v(xa.vb4a) v(xa.vb4)
* --- vin = 0.15 V: plots ac1 (current pair) and ac2 (current into VB4)
alter ipair acmag=1
ac dec 40 1 1g
alter ipair acmag=0
alter iinj acmag=1
ac dec 40 1 1g
alter iinj acmag=0
let a1r = real(ac1.v(xa.vb4a))
let a1i = imag(ac1.v(xa.vb4a))
let b1r = real(ac1.v(xa.vb4))
let b1i = imag(ac1.v(xa.vb4))
let a2r = real(v(xa.vb4a))
let a2i = imag(v(xa.vb4a))
let b2r = real(v(xa.vb4))
let b2i = imag(v(xa.vb4))
wrdata loop_lo.txt a1r a1i b1r b1i a2r a2i b2r b2i
* --- vin = 0.45 V: plots ac3 and ac4
alter vin dc=0.45
alter ipair acmag=1
ac dec 40 1 1g
alter ipair acmag=0
alter iinj acmag=1
ac dec 40 1 1g
let a1r = real(ac3.v(xa.vb4a))
let a1i = imag(ac3.v(xa.vb4a))
let b1r = real(ac3.v(xa.vb4))
let b1i = imag(ac3.v(xa.vb4))
let a2r = real(v(xa.vb4a))
let a2i = imag(v(xa.vb4a))
let b2r = real(v(xa.vb4))
let b2i = imag(v(xa.vb4))
wrdata loop_hi.txt a1r a1i b1r b1i a2r a2i b2r b2i
.endc
.end
