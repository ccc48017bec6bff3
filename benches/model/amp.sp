model amp: mapli_amp in unity gain, output resistance, offset and slew
Vdd VDD 0 {vdd}
Xb VDD 0 VBP VBPC VBN VBNC mapli_bias
* 0.3 V for the DC sweep; steps to code 255 at 1 us and back at 4 us, 1 ns edges
Vin INP0 0 dc 0.3 pwl(0 0.15 1u 0.15 1.001u 0.448828 4u 0.448828 4.001u 0.15)
Rin INP0 INP 50
Xa VDD 0 INP OUT OUT VBP VBPC VBN VBNC mapli_amp
CL OUT 0 100p
RL OUT 0 25k
* test current into OUT: -10, 0, +10 uA
Itest 0 OUT dc 0
.control
set num_threads=1
save v(OUT) v(INP)
dc Itest -10u 10u 10u
let vos = v(OUT) - v(INP)
wrdata rout.txt v(OUT) vos
tran 1n 7u 0 2n
wrdata slew.txt v(OUT)
.endc
.end
