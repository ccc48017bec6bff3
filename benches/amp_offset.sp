amp_offset: input offset of mapli_amp in unity gain at vin = 0.3 V (operating point)
* mapli_amp biased by mapli_bias, INN tied to OUT, INP at 0.3 V through 1 kOhm (no DC drop),
* load 100 pF || 25 kOhm. offset_mv = OUT - INP. With a row's samples = N, signoff turns the
* kit's mismatch on and runs N seeds; without, this is the systematic offset of the corner.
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
