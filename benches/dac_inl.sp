dac_inl: endpoint INL over all 256 codes from DC operating points (R7)
* mapli_dac_core (switches, string, buffer, bias) driven by the synthesised mapli_decoder, with
* the register left out: D0..D7 are DC levels, 0 or {vdd}, made from a code voltage CODE by
* bench-side behavioural sources (bit b = floor(code/2^b) mod 2 at integer CODE). Between two
* codes the bits that change ramp over CODE = c + 0.3 .. c + 0.7, so that a DC sweep of CODE
* in steps of 0.25 walks from each operating point to the next by continuation; the points at
* integer CODE (bits exactly 0 or {vdd}) are the 256 codes' operating points.
* inl.txt holds "code vout"; scripts/post_inl.tcl fits the endpoint line.
* References are ideal sources through 50 Ohm; load 100 pF || 25 kOhm (the capacitor does not
* act at DC).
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
BD0 D0 0 V = {vdd} * ((floor(floor(v(CODE))/1) - 2*floor(floor(v(CODE))/2)) + ((floor((floor(v(CODE)) + 1)/1) - 2*floor((floor(v(CODE)) + 1)/2)) - (floor(floor(v(CODE))/1) - 2*floor(floor(v(CODE))/2))) * min(max((v(CODE) - floor(v(CODE)) - 0.3)/0.4, 0), 1))
BD1 D1 0 V = {vdd} * ((floor(floor(v(CODE))/2) - 2*floor(floor(v(CODE))/4)) + ((floor((floor(v(CODE)) + 1)/2) - 2*floor((floor(v(CODE)) + 1)/4)) - (floor(floor(v(CODE))/2) - 2*floor(floor(v(CODE))/4))) * min(max((v(CODE) - floor(v(CODE)) - 0.3)/0.4, 0), 1))
BD2 D2 0 V = {vdd} * ((floor(floor(v(CODE))/4) - 2*floor(floor(v(CODE))/8)) + ((floor((floor(v(CODE)) + 1)/4) - 2*floor((floor(v(CODE)) + 1)/8)) - (floor(floor(v(CODE))/4) - 2*floor(floor(v(CODE))/8))) * min(max((v(CODE) - floor(v(CODE)) - 0.3)/0.4, 0), 1))
BD3 D3 0 V = {vdd} * ((floor(floor(v(CODE))/8) - 2*floor(floor(v(CODE))/16)) + ((floor((floor(v(CODE)) + 1)/8) - 2*floor((floor(v(CODE)) + 1)/16)) - (floor(floor(v(CODE))/8) - 2*floor(floor(v(CODE))/16))) * min(max((v(CODE) - floor(v(CODE)) - 0.3)/0.4, 0), 1))
BD4 D4 0 V = {vdd} * ((floor(floor(v(CODE))/16) - 2*floor(floor(v(CODE))/32)) + ((floor((floor(v(CODE)) + 1)/16) - 2*floor((floor(v(CODE)) + 1)/32)) - (floor(floor(v(CODE))/16) - 2*floor(floor(v(CODE))/32))) * min(max((v(CODE) - floor(v(CODE)) - 0.3)/0.4, 0), 1))
BD5 D5 0 V = {vdd} * ((floor(floor(v(CODE))/32) - 2*floor(floor(v(CODE))/64)) + ((floor((floor(v(CODE)) + 1)/32) - 2*floor((floor(v(CODE)) + 1)/64)) - (floor(floor(v(CODE))/32) - 2*floor(floor(v(CODE))/64))) * min(max((v(CODE) - floor(v(CODE)) - 0.3)/0.4, 0), 1))
BD6 D6 0 V = {vdd} * ((floor(floor(v(CODE))/64) - 2*floor(floor(v(CODE))/128)) + ((floor((floor(v(CODE)) + 1)/64) - 2*floor((floor(v(CODE)) + 1)/128)) - (floor(floor(v(CODE))/64) - 2*floor(floor(v(CODE))/128))) * min(max((v(CODE) - floor(v(CODE)) - 0.3)/0.4, 0), 1))
BD7 D7 0 V = {vdd} * ((floor(floor(v(CODE))/128) - 2*floor(floor(v(CODE))/256)) + ((floor((floor(v(CODE)) + 1)/128) - 2*floor((floor(v(CODE)) + 1)/256)) - (floor(floor(v(CODE))/128) - 2*floor(floor(v(CODE))/256))) * min(max((v(CODE) - floor(v(CODE)) - 0.3)/0.4, 0), 1))
Xdec D0 D1 D2 D3 D4 D5 D6 D7 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15 VDDD 0 mapli_decoder
Xcore VDD 0 VREFH VREFL ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15 OUT mapli_dac_core
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
option itl2=500 klu
save v(OUT)
dc Vcode 0 255 0.25
* a sweep that stopped early would leave too few points: fail rather than index past the end
let npts = length(v(OUT))
if npts lt 1021
  echo "dac_inl: error: the DC sweep gave $&npts of 1021 points"
  quit 1
end
let n = 0
while n < 256
  let cc = n
  let vo = v(OUT)[4*n]
  echo "$&cc $&vo" >> inl.txt
  let n = n + 1
end
.endc
.end
