taps_inl: endpoint INL of the tap array
* the array alone: references through 50 Ohm, each code's ROW and COL gates at the supply's
* rails through 1 kOhm (the decoder's output), DACV loaded only by the buffer's input gate
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
* the code as a voltage: row r = floor(code/16), tap j = code mod 16 under column line j on
* even rows and 15 - j on odd rows (the serpentine of rtl/mapli_decoder.sv)
Vcode CODE 0 0
BRS RSEL 0 V = floor((v(CODE) + 0.25)/16)
BJS JSEL 0 V = floor(v(CODE) + 0.25) - 16*v(RSEL)
BCS CSEL 0 V = v(JSEL) + (v(RSEL) - 2*floor((v(RSEL) + 0.25)/2)) * (15 - 2*v(JSEL))
BR0 R0S 0 V = {vdd} * (abs(v(RSEL) - 0) < 0.5 ? 1 : 0)
RR0 R0S ROW0 1k
BR1 R1S 0 V = {vdd} * (abs(v(RSEL) - 1) < 0.5 ? 1 : 0)
RR1 R1S ROW1 1k
BR2 R2S 0 V = {vdd} * (abs(v(RSEL) - 2) < 0.5 ? 1 : 0)
RR2 R2S ROW2 1k
BR3 R3S 0 V = {vdd} * (abs(v(RSEL) - 3) < 0.5 ? 1 : 0)
RR3 R3S ROW3 1k
BR4 R4S 0 V = {vdd} * (abs(v(RSEL) - 4) < 0.5 ? 1 : 0)
RR4 R4S ROW4 1k
BR5 R5S 0 V = {vdd} * (abs(v(RSEL) - 5) < 0.5 ? 1 : 0)
RR5 R5S ROW5 1k
BR6 R6S 0 V = {vdd} * (abs(v(RSEL) - 6) < 0.5 ? 1 : 0)
RR6 R6S ROW6 1k
BR7 R7S 0 V = {vdd} * (abs(v(RSEL) - 7) < 0.5 ? 1 : 0)
RR7 R7S ROW7 1k
BR8 R8S 0 V = {vdd} * (abs(v(RSEL) - 8) < 0.5 ? 1 : 0)
RR8 R8S ROW8 1k
BR9 R9S 0 V = {vdd} * (abs(v(RSEL) - 9) < 0.5 ? 1 : 0)
RR9 R9S ROW9 1k
BR10 R10S 0 V = {vdd} * (abs(v(RSEL) - 10) < 0.5 ? 1 : 0)
RR10 R10S ROW10 1k
BR11 R11S 0 V = {vdd} * (abs(v(RSEL) - 11) < 0.5 ? 1 : 0)
RR11 R11S ROW11 1k
BR12 R12S 0 V = {vdd} * (abs(v(RSEL) - 12) < 0.5 ? 1 : 0)
RR12 R12S ROW12 1k
BR13 R13S 0 V = {vdd} * (abs(v(RSEL) - 13) < 0.5 ? 1 : 0)
RR13 R13S ROW13 1k
BR14 R14S 0 V = {vdd} * (abs(v(RSEL) - 14) < 0.5 ? 1 : 0)
RR14 R14S ROW14 1k
BR15 R15S 0 V = {vdd} * (abs(v(RSEL) - 15) < 0.5 ? 1 : 0)
RR15 R15S ROW15 1k
BC0 C0S 0 V = {vdd} * (abs(v(CSEL) - 0) < 0.5 ? 1 : 0)
RC0 C0S COL0 1k
BC1 C1S 0 V = {vdd} * (abs(v(CSEL) - 1) < 0.5 ? 1 : 0)
RC1 C1S COL1 1k
BC2 C2S 0 V = {vdd} * (abs(v(CSEL) - 2) < 0.5 ? 1 : 0)
RC2 C2S COL2 1k
BC3 C3S 0 V = {vdd} * (abs(v(CSEL) - 3) < 0.5 ? 1 : 0)
RC3 C3S COL3 1k
BC4 C4S 0 V = {vdd} * (abs(v(CSEL) - 4) < 0.5 ? 1 : 0)
RC4 C4S COL4 1k
BC5 C5S 0 V = {vdd} * (abs(v(CSEL) - 5) < 0.5 ? 1 : 0)
RC5 C5S COL5 1k
BC6 C6S 0 V = {vdd} * (abs(v(CSEL) - 6) < 0.5 ? 1 : 0)
RC6 C6S COL6 1k
BC7 C7S 0 V = {vdd} * (abs(v(CSEL) - 7) < 0.5 ? 1 : 0)
RC7 C7S COL7 1k
BC8 C8S 0 V = {vdd} * (abs(v(CSEL) - 8) < 0.5 ? 1 : 0)
RC8 C8S COL8 1k
BC9 C9S 0 V = {vdd} * (abs(v(CSEL) - 9) < 0.5 ? 1 : 0)
RC9 C9S COL9 1k
BC10 C10S 0 V = {vdd} * (abs(v(CSEL) - 10) < 0.5 ? 1 : 0)
RC10 C10S COL10 1k
BC11 C11S 0 V = {vdd} * (abs(v(CSEL) - 11) < 0.5 ? 1 : 0)
RC11 C11S COL11 1k
BC12 C12S 0 V = {vdd} * (abs(v(CSEL) - 12) < 0.5 ? 1 : 0)
RC12 C12S COL12 1k
BC13 C13S 0 V = {vdd} * (abs(v(CSEL) - 13) < 0.5 ? 1 : 0)
RC13 C13S COL13 1k
BC14 C14S 0 V = {vdd} * (abs(v(CSEL) - 14) < 0.5 ? 1 : 0)
RC14 C14S COL14 1k
BC15 C15S 0 V = {vdd} * (abs(v(CSEL) - 15) < 0.5 ? 1 : 0)
RC15 C15S COL15 1k
Xtaps 0 VREFH VREFL
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ DACV mapli_taps
* DACV's load: mapli_amp's input transistor M103 (w=40u l=2u ng=8), its source and n-well
* at the pair's common source (about 0.9 V at mid-scale), its drain at the folding node; at DC
* it draws only its gate's leakage
Vs1 S1 0 0.9
Vf2 F2 0 0.25
XM103 F2 DACV S1 S1 sg13_lv_pmos w=40u l=2u ng=8
.control
set num_threads=1
save v(DACV) v(VREFH) v(VREFL) i(Vrh) i(Vrl)
* 256 DC operating points, each started from the code before
dc Vcode 0 255 1
let npts = length(v(DACV))
if npts ne 256
  echo "taps_inl: error: the code sweep gave $&npts of 256 points"
  quit 1
end
wrdata taps_inl.txt v(DACV)
* at code 128: the string's resistance between its pins, and the current out of the VREFL pin
* less the current in at the VREFH pin (what enters elsewhere: the selected gates' leakage,
* junctions, the shunt)
let rstr = (v(VREFH)[128] - v(VREFL)[128]) / (-i(Vrh)[128]) / 1e3
let iother = (i(Vrl)[128] + i(Vrh)[128]) * 1e9
echo "r_string_kohm = $&rstr"
echo "i_other_na = $&iother"
.endc
.end
