model loop: loop gain of mapli_amp at 0.3 V
Vdd VDD 0 {vdd}
Xb VDD 0 VBP VBPC VBN VBNC mapli_bias
Vin INP0 0 0.3
Rin INP0 INP 1k
Xa VDD 0 INP INN OUT VBP VBPC VBN VBNC mapli_amp
* amp_ac's loop break: DC through Lbrk, AC into INN through Cbrk
Lbrk OUT INN 1G
Cbrk INN INX 1
Vx INX 0 dc 0 ac 1
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
save v(OUT) v(INN)
ac dec 40 1 1g
let T = -v(OUT)/v(INN)
let tr = real(T)
let ti = imag(T)
wrdata loop.txt tr ti
.endc
.end
