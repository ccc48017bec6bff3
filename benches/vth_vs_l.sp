vth_vs_l: Vth against L of the switch NMOS, on-resistance and leakage

.param wsw=2u lsw=0.5u vtap=0.45 rsel=0 csel=0

* ---- Vth against L: W = 1 um, source at vtap, drain at vtap + 50 mV ----------
Vsrc s 0 {vtap}
Vg g 0 0.5
Vd1 d1 0 {vtap+0.05}
Vd2 d2 0 {vtap+0.05}
Vd3 d3 0 {vtap+0.05}
Vd4 d4 0 {vtap+0.05}
Vd5 d5 0 {vtap+0.05}
Vd6 d6 0 {vtap+0.05}
XM1 d1 g s 0 sg13_lv_nmos w=1u l=0.13u ng=1
XM2 d2 g s 0 sg13_lv_nmos w=1u l=0.3u ng=1
XM3 d3 g s 0 sg13_lv_nmos w=1u l=0.5u ng=1
XM4 d4 g s 0 sg13_lv_nmos w=1u l=1u ng=1
XM5 d5 g s 0 sg13_lv_nmos w=1u l=2u ng=1
XM6 d6 g s 0 sg13_lv_nmos w=1u l=4u ng=1

* ---- On-resistance: tap switch + column switch, gates at vdd ---------------
Vgon gon 0 {vdd}
Vtap tap 0 {vtap}
Vout1 o1 0 {vtap-1m}
Vout2 o2 0 {vtap-1m}
Vout3 o3 0 {vtap-1m}
Vout4 o4 0 {vtap-1m}
Vout5 o5 0 {vtap-1m}
Vout6 o6 0 {vtap-1m}
Vout7 o7 0 {vtap-1m}
XS1 tap gon c1 0 sg13_lv_nmos w={wsw} l=0.13u ng=1
XK1 c1 gon o1 0 sg13_lv_nmos w={wsw} l=0.13u ng=1
XS2 tap gon c2 0 sg13_lv_nmos w={wsw} l=0.3u ng=1
XK2 c2 gon o2 0 sg13_lv_nmos w={wsw} l=0.3u ng=1
XS3 tap gon c3 0 sg13_lv_nmos w={wsw} l=0.5u ng=1
XK3 c3 gon o3 0 sg13_lv_nmos w={wsw} l=0.5u ng=1
XS4 tap gon c4 0 sg13_lv_nmos w={wsw} l=1u ng=1
XK4 c4 gon o4 0 sg13_lv_nmos w={wsw} l=1u ng=1
XS5 tap gon c5 0 sg13_lv_nmos w={wsw} l=2u ng=1
XK5 c5 gon o5 0 sg13_lv_nmos w={wsw} l=2u ng=1
XS6 tap gon c6 0 sg13_lv_nmos w={wsw} l=4u ng=1
XK6 c6 gon o6 0 sg13_lv_nmos w={wsw} l=4u ng=1
XS7 tap gon c7 0 sg13_lv_nmos w={wsw} l={lsw} ng=1
XK7 c7 gon o7 0 sg13_lv_nmos w={wsw} l={lsw} ng=1

* ---- Off leakage, W = wsw: (a) Vgs = 0, Vds = 0.3 V; (b) in the matrix -------
Vlo lo 0 0.15
Vhi hi 0 0.3
Vhh hh 0 0.45
Vla1 la1 0 0
Vla2 la2 0 0
Vla3 la3 0 0
Vla4 la4 0 0
Vla5 la5 0 0
Vla6 la6 0 0
Vla7 la7 0 0
XA1 hi 0 la1 0 sg13_lv_nmos w={wsw} l=0.13u ng=1
XA2 hi 0 la2 0 sg13_lv_nmos w={wsw} l=0.3u ng=1
XA3 hi 0 la3 0 sg13_lv_nmos w={wsw} l=0.5u ng=1
XA4 hi 0 la4 0 sg13_lv_nmos w={wsw} l=1u ng=1
XA5 hi 0 la5 0 sg13_lv_nmos w={wsw} l=2u ng=1
XA6 hi 0 la6 0 sg13_lv_nmos w={wsw} l=4u ng=1
XA7 hi 0 la7 0 sg13_lv_nmos w={wsw} l={lsw} ng=1
Vlb1 lb1 lo 0
Vlb2 lb2 lo 0
Vlb3 lb3 lo 0
Vlb4 lb4 lo 0
Vlb5 lb5 lo 0
Vlb6 lb6 lo 0
Vlb7 lb7 lo 0
XB1 hh 0 lb1 0 sg13_lv_nmos w={wsw} l=0.13u ng=1
XB2 hh 0 lb2 0 sg13_lv_nmos w={wsw} l=0.3u ng=1
XB3 hh 0 lb3 0 sg13_lv_nmos w={wsw} l=0.5u ng=1
XB4 hh 0 lb4 0 sg13_lv_nmos w={wsw} l=1u ng=1
XB5 hh 0 lb5 0 sg13_lv_nmos w={wsw} l=2u ng=1
XB6 hh 0 lb6 0 sg13_lv_nmos w={wsw} l=4u ng=1
XB7 hh 0 lb7 0 sg13_lv_nmos w={wsw} l={lsw} ng=1

* ---- The tap array, one code selected by DC levels --------------------------
* References through 50 Ohm, as in the DAC benches; DACV open (the buffer
* input draws no DC current).
VREFH refh_src 0 0.45
RREFH refh_src refh 50
VREFL refl_src 0 0.15
RREFL refl_src refl 50
XTAPS 0 refh refl
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ dacv mapli_taps
* Row and column levels for row rsel, column line csel (the bench's own
* serpentine mapping below picks csel; the tap array holds the other copy).
VR0 row0 0 {(rsel==0) ? vdd : 0}
VR1 row1 0 {(rsel==1) ? vdd : 0}
VR2 row2 0 {(rsel==2) ? vdd : 0}
VR3 row3 0 {(rsel==3) ? vdd : 0}
VR4 row4 0 {(rsel==4) ? vdd : 0}
VR5 row5 0 {(rsel==5) ? vdd : 0}
VR6 row6 0 {(rsel==6) ? vdd : 0}
VR7 row7 0 {(rsel==7) ? vdd : 0}
VR8 row8 0 {(rsel==8) ? vdd : 0}
VR9 row9 0 {(rsel==9) ? vdd : 0}
VR10 row10 0 {(rsel==10) ? vdd : 0}
VR11 row11 0 {(rsel==11) ? vdd : 0}
VR12 row12 0 {(rsel==12) ? vdd : 0}
VR13 row13 0 {(rsel==13) ? vdd : 0}
VR14 row14 0 {(rsel==14) ? vdd : 0}
VR15 row15 0 {(rsel==15) ? vdd : 0}
VC0 col0 0 {(csel==0) ? vdd : 0}
VC1 col1 0 {(csel==1) ? vdd : 0}
VC2 col2 0 {(csel==2) ? vdd : 0}
VC3 col3 0 {(csel==3) ? vdd : 0}
VC4 col4 0 {(csel==4) ? vdd : 0}
VC5 col5 0 {(csel==5) ? vdd : 0}
VC6 col6 0 {(csel==6) ? vdd : 0}
VC7 col7 0 {(csel==7) ? vdd : 0}
VC8 col8 0 {(csel==8) ? vdd : 0}
VC9 col9 0 {(csel==9) ? vdd : 0}
VC10 col10 0 {(csel==10) ? vdd : 0}
VC11 col11 0 {(csel==11) ? vdd : 0}
VC12 col12 0 {(csel==12) ? vdd : 0}
VC13 col13 0 {(csel==13) ? vdd : 0}
VC14 col14 0 {(csel==14) ? vdd : 0}
VC15 col15 0 {(csel==15) ? vdd : 0}

.control
set num_threads=1
option method=gear reltol=1e-4
set noaskquit

* -- Vth: Vgs at Id = 100 nA x W/L (W = 1 um) --
dc Vg 0.3 1.6 1m
meas dc vg1 find v(g) when i(Vd1)=-769.2e-9
meas dc vg2 find v(g) when i(Vd2)=-333.3e-9
meas dc vg3 find v(g) when i(Vd3)=-200e-9
meas dc vg4 find v(g) when i(Vd4)=-100e-9
meas dc vg5 find v(g) when i(Vd5)=-50e-9
meas dc vg6 find v(g) when i(Vd6)=-25e-9
let vth1 = vg1 - 0.45
let vth2 = vg2 - 0.45
let vth3 = vg3 - 0.45
let vth4 = vg4 - 0.45
let vth5 = vg5 - 0.45
let vth6 = vg6 - 0.45
echo "vth_l0p13 = $&vth1"
echo "vth_l0p3 = $&vth2"
echo "vth_l0p5 = $&vth3"
echo "vth_l1 = $&vth4"
echo "vth_l2 = $&vth5"
echo "vth_l4 = $&vth6"

* -- On-resistance and off leakage: one operating point --
op
let ron1 = 1e-3 / i(Vout1) / 1e3
let ron2 = 1e-3 / i(Vout2) / 1e3
let ron3 = 1e-3 / i(Vout3) / 1e3
let ron4 = 1e-3 / i(Vout4) / 1e3
let ron5 = 1e-3 / i(Vout5) / 1e3
let ron6 = 1e-3 / i(Vout6) / 1e3
let ron7 = 1e-3 / i(Vout7) / 1e3
echo "ron_l0p13_kohm = $&ron1"
echo "ron_l0p3_kohm = $&ron2"
echo "ron_l0p5_kohm = $&ron3"
echo "ron_l1_kohm = $&ron4"
echo "ron_l2_kohm = $&ron5"
echo "ron_l4_kohm = $&ron6"
echo "ron_kohm = $&ron7"
* current into the source terminal's 0 V source = the switch's leakage
let ia1 = i(Vla1) * 1e9
let ia2 = i(Vla2) * 1e9
let ia3 = i(Vla3) * 1e9
let ia4 = i(Vla4) * 1e9
let ia5 = i(Vla5) * 1e9
let ia6 = i(Vla6) * 1e9
let ia7 = i(Vla7) * 1e9
echo "ioff0_l0p13_na = $&ia1"
echo "ioff0_l0p3_na = $&ia2"
echo "ioff0_l0p5_na = $&ia3"
echo "ioff0_l1_na = $&ia4"
echo "ioff0_l2_na = $&ia5"
echo "ioff0_l4_na = $&ia6"
echo "ioff0_na = $&ia7"
let ib1 = i(Vlb1) * 1e9
let ib2 = i(Vlb2) * 1e9
let ib3 = i(Vlb3) * 1e9
let ib4 = i(Vlb4) * 1e9
let ib5 = i(Vlb5) * 1e9
let ib6 = i(Vlb6) * 1e9
let ib7 = i(Vlb7) * 1e9
echo "ioff_l0p13_na = $&ib1"
echo "ioff_l0p3_na = $&ib2"
echo "ioff_l0p5_na = $&ib3"
echo "ioff_l1_na = $&ib4"
echo "ioff_l2_na = $&ib5"
echo "ioff_l4_na = $&ib6"
echo "ioff_na = $&ib7"
let rstr = (v(refh) - v(refl)) / (-i(VREFH)) / 1e3
echo "r_string_kohm = $&rstr"

* -- String and switches: error at DACV for eleven codes --
* Each op makes a new plot, so the running worst is a shell variable.
set worst = 0
set lworst = 0
foreach code 0 1 15 16 17 64 127 128 191 240 255
  let r = floor($code / 16)
  let j = $code - 16 * r
  let c = j
  if r - 2 * floor(r / 2) gt 0.5
    let c = 15 - j
  end
  set rr = "$&r"
  set cc = "$&c"
  alterparam rsel = $rr
  alterparam csel = $cc
  reset
  op
  let lsb = (v(refh) - v(refl)) / 256
  * tap 0 is the string's VREFL end itself; the others are the array's inner nets
  let vt = v(refl)
  if $code gt 0
    let vt = v(xtaps.t$code)
  end
  let e = abs(v(dacv) - vt) / lsb
  let lerr = abs(v(dacv) - v(refl) - $code * lsb) / lsb
  echo "code $code: row $rr column line $cc, |V(DACV) - V(T$code)| = $&e LSB, |V(DACV) - line| = $&lerr LSB"
  if e gt $worst
    set worst = "$&e"
  end
  if lerr gt $lworst
    set lworst = "$&lerr"
  end
end
echo "sw_err_lsb = $worst"
echo "line_err_lsb = $lworst"
.endc
.end
