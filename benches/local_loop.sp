local_loop: loop gain of the damping stage's local bias loop, main loop closed (R3)
* mapli_amp in unity gain (INN = OUT) at vin = 0.15 V and 0.45 V through 1 kOhm, biased by
* mapli_bias, load 100 pF || 25 kOhm. The local loop is broken at the amplifier's 0 V probe
* source Vlb, between the loop's diode (VB4A, return side) and M402b's gate (VB4, forward
* side), by Middlebrook's method: one AC run injects 1 V in Vlb (Tv = -v(VB4A)/v(VB4)), one
* injects 1 A into VB4 (Ti = -i(Vlb)/(i(Vlb) + 1)); T = (Tv Ti - 1)/(Tv + Ti + 2).
* loop_lo.txt (vin 0.15) and loop_hi.txt (vin 0.45) hold re(T) and im(T) against frequency.
Vdd VDD 0 {vdd}
Xb VDD 0 VBP VBPC VBN VBNC mapli_bias
Vin INP0 0 dc 0.15
Rin INP0 INP 1k
Xa VDD 0 INP OUT OUT VBP VBPC VBN VBNC mapli_amp
CL OUT 0 100p
RL OUT 0 25k
Iinj 0 xa.vb4 dc 0 ac 0
.control
set num_threads=1
* --- vin = 0.15 V: plots ac1 (voltage injection) and ac2 (current injection)
alter v.xa.vlb acmag=1
ac dec 40 1 1g
alter v.xa.vlb acmag=0
alter iinj acmag=1
ac dec 40 1 1g
alter iinj acmag=0
let tv = -ac1.v(xa.vb4a)/ac1.v(xa.vb4)
let ti = -i(v.xa.vlb)/(i(v.xa.vlb) + 1)
let T = (tv*ti - 1)/(tv + ti + 2)
let tr = real(T)
let tim = imag(T)
wrdata loop_lo.txt tr tim
* --- vin = 0.45 V: plots ac3 and ac4
alter vin dc=0.45
alter v.xa.vlb acmag=1
ac dec 40 1 1g
alter v.xa.vlb acmag=0
alter iinj acmag=1
ac dec 40 1 1g
let tv = -ac3.v(xa.vb4a)/ac3.v(xa.vb4)
let ti = -i(v.xa.vlb)/(i(v.xa.vlb) + 1)
let T = (tv*ti - 1)/(tv + ti + 2)
let tr = real(T)
let tim = imag(T)
wrdata loop_hi.txt tr tim
.endc
.end
