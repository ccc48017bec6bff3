* mapli_bias: constant-gm bias with start-up

.subckt mapli_bias VDD VSS VBP VBPC VBN VBNC

* ---- core: beta multiplier, K = 4 ---------------------------------------------------
* Near weak inversion IU ~ n VT ln(K) / R1, close to PTAT, so gm = IU / (n VT) stays roughly
* flat; rppd's TC1 of +170 ppm/K adds little.
* M1: the VBN unit itself (diode, w=2u l=2u as the contract says); L=2u for matching
*     and output resistance.
XM1   VBN  VBN  VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1
* M2: K = 4 copies of M1 with R1 in their source: the Vgs difference between M1 and M2
*     across R1 sets IU. Four units of M1's own size, as drawn round M1 (common centroid):
*     one w=8u device has a lower Vth than the w=2u M1 (narrow-width effect), which added
*     about 30 mV to the Vgs difference and set IU, not K.
XM2U1 N2   VBN  NR   VSS  sg13_lv_nmos w=2u l=2u ng=1
XM2U2 N2   VBN  NR   VSS  sg13_lv_nmos w=2u l=2u ng=1
XM2U3 N2   VBN  NR   VSS  sg13_lv_nmos w=2u l=2u ng=1
XM2U4 N2   VBN  NR   VSS  sg13_lv_nmos w=2u l=2u ng=1
* R1: rppd, 1 um wide so that width tolerance stays small against the length. Six equal
*     segments in series, as drawn (folded, joined head to head by Metal1), each with its
*     two heads (35 Ohm a head in the kit's model): 6 x 16.2 um, about 25.6 kOhm, gives
*     IU = 2.49 uA at tt with M2 as four units (18 um segments gave 2.14 uA).
XR1A  NR   NR1  VSS  rppd w=1u l=16.2u
XR1B  NR1  NR2  VSS  rppd w=1u l=16.2u
XR1C  NR2  NR3  VSS  rppd w=1u l=16.2u
XR1D  NR3  NR4  VSS  rppd w=1u l=16.2u
XR1E  NR4  NR5  VSS  rppd w=1u l=16.2u
XR1F  NR5  VSS  VSS  rppd w=1u l=16.2u
* M2C: cascode on M2 so that M2's drain does not follow VDD. Same W/L as the amplifier's
*      NMOS cascode (M2's drain near 0.2 V) but L = 2u for its own output resistance:
*      with L = 1u IU moved 1.2 % from 1.08 to 1.32 V at tt, with 2u 0.6 %.
*      Two 2 um fingers, as tall as the units in its row.
XM2C  VBP  VBNC N2   VSS  sg13_lv_nmos w=4u l=2u ng=2
* M4: the VBP unit itself (diode, w=4u l=2u as the contract says).
XM4   VBP  VBP  VDD  VDD  sg13_lv_pmos w=4u l=2u ng=1
* M3: 1:1 copy of M4 feeding M1.
XM3   N3   VBP  VDD  VDD  sg13_lv_pmos w=4u l=2u ng=1
* M3C: cascode on M3 (the amplifier's PMOS cascode size); keeps M3's drain near
*      VDD - 0.2 V whatever VDD is, so IU moves about 1 % over the supply range.
XM3C  VBN  VBPC N3   VDD  sg13_lv_pmos w=4u l=1u ng=1

* ---- VBNC leg: IU into a copy of the NMOS cascode over a short triode device ----------
* M5: unit copy of M4 sourcing IU (no cascode, so this leg starts with VBP alone).
XM5   VBNC VBP  VDD  VDD  sg13_lv_pmos w=4u l=2u ng=1
* M6: diode copy of the amplifier's NMOS cascode (w=2u l=1u) at IU: its source N6 sits
*     where the amplifier's unit drain will sit.
XM6   VBNC VBNC N6   VSS  sg13_lv_nmos w=2u l=1u ng=1
* M7: minimum-width short device in triode, gate at VBNC, sets N6 = 0.2 V. Short L
*     chosen because its Vth (halo) tracks the corners: long-L versions put N6 at
*     0.14 V ss_cold and 0.37 V ff_hot, this one at 0.19 and 0.23 V.
XM7   N6   VBNC VSS  VSS  sg13_lv_nmos w=0.15u l=0.55u ng=1

* ---- VBPC leg: IU out of a copy of the PMOS cascode over a short triode device --------
* M8: unit copy of M1 sinking IU. M8C: NMOS cascode at VBNC, so that the leg's current
*     does not follow VDD through M8's poor output resistance (it moved VBPC and with it
*     IU). Only this leg is cascoded from the other leg's bias: VBNC starts from VBP alone,
*     so the two legs cannot hold each other off.
XM8   N8   VBN  VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1
XM8C  VBPC VBNC N8   VSS  sg13_lv_nmos w=2u l=1u ng=1
* M9: diode copy of the amplifier's PMOS cascode (w=4u l=1u) at IU.
XM9   VBPC VBPC N9   VDD  sg13_lv_pmos w=4u l=1u ng=1
* M10: minimum-width short PMOS in triode, gate at VBPC, sets N9 = VDD - 0.21 V
*      (0.18 to 0.29 V over the corners).
XM10  N9   VBPC VDD  VDD  sg13_lv_pmos w=0.15u l=0.3u ng=1

* ---- start-up -------------------------------------------------------------------------
* While the loop sits at zero MS1 pulls NS high and MS3 draws current from VBP into VBN; once
* it runs MS2 pulls NS under 10 mV and MS3 is off (under 20 pA at every corner).
* MS1: always-on weak pull-up (gate at VSS), minimum width and long L: a few hundred nA,
*      well below what MS2 sinks once the loop runs at any corner.
XMS1  NS   VSS  VDD  VDD  sg13_lv_pmos w=0.15u l=20u ng=1
* MS2: detector, a unit copy on VBN: sinks up to IU once the loop runs, pulling NS low.
XMS2  NS   VBN  VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1
* MS3: injector from VBP to VBN while NS is high; off (Vgs = -VBN) once the loop runs.
XMS3  VBP  NS   VBN  VSS  sg13_lv_nmos w=1u l=0.5u ng=1
* MS4: pulls VBPC down while NS is high, so the PMOS cascodes conduct at once; without it
*      VBPC waits for the VBPC leg (IU through a cascode at VBNC) to discharge the
*      amplifier's cascode gates, and start-up took 4.4 us at ss_cold. L = 1u keeps its
*      leakage at Vgs ~ 0 small once the loop runs: 0.1 nA at tt, 21 nA at ff_hot 1.32 V,
*      drawn from the VBPC leg (0.6 % of its current), not from the core.
XMS4  VBPC NS   VSS  VSS  sg13_lv_nmos w=0.5u l=1u ng=1

.ends mapli_bias
