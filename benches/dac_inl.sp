dac_inl: endpoint INL over all 256 codes from DC operating points (R7)
* The synthesised mapli_decoder drives mapli_dac_path (switch matrix and string) with the
* register left out: D0..D7 are DC levels, 0 or {vdd}, made from a code voltage CODE by
* bench-side behavioural sources (bit b = floor(code/2^b) mod 2). The buffer, mapli_amp with
* mapli_bias and the output wire wired as in mapli_dac_core, sits in the same deck with its
* input on a source VAMP.
* The DAC's operating point splits at the buffer's input, a MOS gate: the only coupling is its
* DC input current, printed as amp_iin_pa (worst over the sweep), times the tap's resistance
* (< 20 kOhm): 30 pA and 0.6 uV at tt. So two DC sweeps of this deck give the 256 operating
* points:
*   1. CODE from 0 to 255 in steps of 1: the tap voltage at the buffer's input, v(DACVA),
*      against code (inl_tap.txt); the decoder's and the matrix's transistors carry the code.
*   2. VAMP from 0.148 to 0.452 V in 0.1 mV steps: the buffer's DC transfer (inl_buf.txt).
* scripts/post_inl.tcl --compose takes the output per code from the two and fits the endpoint
* line. (One sweep of the joined circuit needed 15-30 minutes a corner and did not converge at
* ss_cold: doc/failures.rst.)
* References are ideal sources through 50 Ohm with 1 pF at each pin; load 100 pF || 25 kOhm.
.include cells/mapli_dac.sp
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
* pad and wire capacitance at each reference pin
Crh VREFH 0 1p
Crl VREFL 0 1p
Vcode CODE 0 0
BD0 D0 0 V = {vdd} * (floor((v(CODE) + 0.25)/1) - 2*floor((v(CODE) + 0.25)/2))
BD1 D1 0 V = {vdd} * (floor((v(CODE) + 0.25)/2) - 2*floor((v(CODE) + 0.25)/4))
BD2 D2 0 V = {vdd} * (floor((v(CODE) + 0.25)/4) - 2*floor((v(CODE) + 0.25)/8))
BD3 D3 0 V = {vdd} * (floor((v(CODE) + 0.25)/8) - 2*floor((v(CODE) + 0.25)/16))
BD4 D4 0 V = {vdd} * (floor((v(CODE) + 0.25)/16) - 2*floor((v(CODE) + 0.25)/32))
BD5 D5 0 V = {vdd} * (floor((v(CODE) + 0.25)/32) - 2*floor((v(CODE) + 0.25)/64))
BD6 D6 0 V = {vdd} * (floor((v(CODE) + 0.25)/64) - 2*floor((v(CODE) + 0.25)/128))
BD7 D7 0 V = {vdd} * (floor((v(CODE) + 0.25)/128) - 2*floor((v(CODE) + 0.25)/256))
Xdec D0 D1 D2 D3 D4 D5 D6 D7 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15 VDDD 0 mapli_decoder
Xpath 0 VREFH VREFL ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15 DACVA mapli_dac_path
* the buffer as in mapli_dac_core, its input from VAMP
Xbias VDD 0 VBP VBPC VBN VBNC mapli_bias
Vamp AIN 0 dc 0.3
Xamp VDD 0 AIN OUTA OUTA VBP VBPC VBN VBNC mapli_amp
RWout OUTA OUT 5
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
option itl2=500 klu
save v(DACVA) v(OUT) i(Vamp)
dc Vcode 0 255 1
* a sweep that stopped early would leave too few points: fail
let npts = length(v(DACVA))
if npts lt 256
  echo "dac_inl: error: the code sweep gave $&npts of 256 points"
  quit 1
end
wrdata inl_tap.txt v(DACVA)
dc Vamp 0.148 0.452 0.1m
let npts = length(v(OUT))
if npts lt 3041
  echo "dac_inl: error: the buffer sweep gave $&npts of 3041 points"
  quit 1
end
wrdata inl_buf.txt v(OUT)
let iin = 1e12*maximum(abs(i(Vamp)))
echo "amp_iin_pa = $&iin"
.endc
.end
