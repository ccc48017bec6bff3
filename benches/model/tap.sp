model tap: tap impedance at the buffer input
* the selected row and column (the runner sets this line)
.param row=8 col=0
.include cells/mapli_dac.sp
Vdd VDD 0 {vdd}
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
Crh VREFH 0 1p
Crl VREFL 0 1p
VR0 ROW0 0 {row == 0 ? vdd : 0}
VR1 ROW1 0 {row == 1 ? vdd : 0}
VR2 ROW2 0 {row == 2 ? vdd : 0}
VR3 ROW3 0 {row == 3 ? vdd : 0}
VR4 ROW4 0 {row == 4 ? vdd : 0}
VR5 ROW5 0 {row == 5 ? vdd : 0}
VR6 ROW6 0 {row == 6 ? vdd : 0}
VR7 ROW7 0 {row == 7 ? vdd : 0}
VR8 ROW8 0 {row == 8 ? vdd : 0}
VR9 ROW9 0 {row == 9 ? vdd : 0}
VR10 ROW10 0 {row == 10 ? vdd : 0}
VR11 ROW11 0 {row == 11 ? vdd : 0}
VR12 ROW12 0 {row == 12 ? vdd : 0}
VR13 ROW13 0 {row == 13 ? vdd : 0}
VR14 ROW14 0 {row == 14 ? vdd : 0}
VR15 ROW15 0 {row == 15 ? vdd : 0}
VC0 COL0 0 {col == 0 ? vdd : 0}
VC1 COL1 0 {col == 1 ? vdd : 0}
VC2 COL2 0 {col == 2 ? vdd : 0}
VC3 COL3 0 {col == 3 ? vdd : 0}
VC4 COL4 0 {col == 4 ? vdd : 0}
VC5 COL5 0 {col == 5 ? vdd : 0}
VC6 COL6 0 {col == 6 ? vdd : 0}
VC7 COL7 0 {col == 7 ? vdd : 0}
VC8 COL8 0 {col == 8 ? vdd : 0}
VC9 COL9 0 {col == 9 ? vdd : 0}
VC10 COL10 0 {col == 10 ? vdd : 0}
VC11 COL11 0 {col == 11 ? vdd : 0}
VC12 COL12 0 {col == 12 ? vdd : 0}
VC13 COL13 0 {col == 13 ? vdd : 0}
VC14 COL14 0 {col == 14 ? vdd : 0}
VC15 COL15 0 {col == 15 ? vdd : 0}
Xpath 0 VREFH VREFL
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ DACVA mapli_dac_path
Xb VDD 0 VBP VBPC VBN VBNC mapli_bias
Xa VDD 0 DACVA OUT OUT VBP VBPC VBN VBNC mapli_amp
CL OUT 0 100p
RL OUT 0 25k
* Z = v(DACVA) for 1 A AC into DACVA
Iz 0 DACVA dc 0 ac 1
.control
set num_threads=1
save v(DACVA) v(VREFH) v(VREFL) i(Vrh)
op
let istr = -i(Vrh)
let vspan = v(VREFH) - v(VREFL)
echo "$&vspan $&istr" > tap_op.txt
ac dec 20 1k 10g
let zr = real(v(DACVA))
let zi = imag(v(DACVA))
wrdata tap.txt zr zi
.endc
.end
