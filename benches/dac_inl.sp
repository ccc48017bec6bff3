dac_inl: endpoint INL over all 256 codes
* codes lo..hi in the code sweep, and the buffer's sweep if buf = 1: the whole of it by default;
* scripts/dac_inl.tcl runs the code range in four parts at once
.param lo=0 hi=255 buf=1
.csparam lo={lo} hi={hi} buf={buf}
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
* D0..D7 from the code voltage CODE: bit b = floor(code/2^b) mod 2 (the register left out)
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
* the buffer as in mapli_dac_core, its input from VAMP: the DAC's operating point splits at
* this MOS gate, whose only coupling is its DC current (amp_iin_pa) times the tap's < 20 kOhm
Xbias VDD 0 VBP VBPC VBN VBNC mapli_bias
Vamp AIN 0 dc 0.3
Xamp VDD 0 AIN OUTA OUTA VBP VBPC VBN VBNC mapli_amp
RWout OUTA OUT 5
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
option itl2=500 klu
* the string's own INL: 1 TOhm from every node to ground in place of the configuration's 10 GOhm,
* whose currents from the taps bow the string by up to 0.17 LSB (doc/failures.rst 37); the
* extraction's capacitance-only nets keep a path to ground for the DC solution
option rshunt=1e12
save v(DACVA) v(OUT) i(Vamp)
* two sweeps, composed by post_inl.tcl --compose: one sweep of the joined circuit took 15-30
* minutes a corner and did not converge at ss_cold (doc/failures.rst 18)
dc Vcode $&lo $&hi 1
* a sweep that stopped early would leave too few points: fail
let npts = length(v(DACVA))
let need = hi - lo + 1
if npts lt need
  echo "dac_inl: error: the code sweep gave $&npts of $&need points"
  quit 1
end
wrdata inl_tap.txt v(DACVA)
if buf > 0
  * the buffer's transfer every 0.2 mV (0.17 LSB): linear interpolation between its points is
  * off by its curvature times (0.1 mV)^2 / 2, under a nanovolt
  dc Vamp 0.148 0.452 0.2m
  let npts = length(v(OUT))
  if npts lt 1521
    echo "dac_inl: error: the buffer sweep gave $&npts of 1521 points"
    quit 1
  end
  wrdata inl_buf.txt v(OUT)
  let iin = 1e12*maximum(abs(i(Vamp)))
  echo "amp_iin_pa = $&iin"
end
.endc
.end
