amp_ac: loop gain of mapli_amp in unity gain
.param vin=0.3 cload=100p
* the bias cell's schematic, for a configuration that does not list it (an analog configuration
* lists drawn cells only); where it is listed, signoff drops this copy
.include cells/mapli_bias.sp
Vdd VDD 0 {vdd}
Xb VDD 0 VBP VBPC VBN VBNC mapli_bias
Vin INP0 0 {vin}
Rin INP0 INP 1k
Xa VDD 0 INP INN OUT VBP VBPC VBN VBNC mapli_amp
* DC loop closed through 1 GH, AC into INN through 1 F: T = -v(OUT)/v(INN)
Lbrk OUT INN 1G
Cbrk INN INX 1
Vx INX 0 dc 0 ac 1
CL OUT 0 {cload}
RL OUT 0 25k
.control
set num_threads=1
save v(OUT) v(INN) v(INP) v(VDD) v(xa.v1) v(xa.v4)
op
let hd = v(VDD) - v(xa.v1)
echo "vdd_minus_v1 = $&hd"
let v4 = v(xa.v4)
echo "v4_op = $&v4"
ac dec 40 1 1g
let T = -v(OUT)/v(INN)
let tr = real(T)
let ti = imag(T)
wrdata loop.txt tr ti
.endc
.end
