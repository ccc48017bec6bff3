amp_offset: input offset of mapli_amp in unity gain
.param vin=0.3
Vdd VDD 0 {vdd}
Xb VDD 0 VBP VBPC VBN VBNC mapli_bias
Vin INP0 0 {vin}
Rin INP0 INP 1k
Xa VDD 0 INP OUT OUT VBP VBPC VBN VBNC mapli_amp
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
op
let off = 1000*(v(OUT) - v(INP))
echo "offset_mv = $&off"
.endc
.end
