* mapli_bias: constant-gm (beta-multiplier) bias reference with start-up and cascode bias legs.
* Hand-written. IHP SG13G2, sg13_lv devices, VDD 1.08 to 1.32 V, -40 to 125 C.
*
* Ports: VDD VSS VBP VBPC VBN VBNC
*   VBN  : gate of a diode-connected NMOS unit (w=2u l=2u) carrying IU, source VSS.
*   VBP  : gate of a diode-connected PMOS unit (w=4u l=2u) carrying IU, source VDD.
*   VBNC : gate for an NMOS cascode (w=2u l=1u) over an NMOS unit; holds the unit's drain
*          0.21 V above VSS at tt (ss_cold 0.21, ss_hot 0.29, ff_hot 0.26 V).
*   VBPC : gate for a PMOS cascode (w=4u l=1u) over a PMOS unit; holds the unit's drain
*          0.21 V below VDD at tt (ss_cold 0.18, ss_hot 0.29, ff_hot 0.28 V).
*   Simulated at each corner's own supply: VBN 0.34 V at tt (0.30 to 0.39 V), VDD - VBP
*   0.51 V (0.47 to 0.55 V), VBNC 0.53 V (0.51 to 0.64 V), VDD - VBPC 0.70 V (0.70 to 0.81 V).
*
* Unit current IU = 2.5 uA at tt. Near weak inversion a beta multiplier gives
* IU ~ n*VT*ln(K)/R, close to PTAT, so gm = IU/(n*VT) stays roughly flat; rppd's TC1 of
* +170 ppm/K adds little. Simulated IU (current of the VBN diode): tt 2.51 uA, ss_cold
* 1.86 uA (0.74x), ss_hot 3.17 uA (1.26x), ff_hot 3.82 uA (1.52x); tt at -40 C 1.98 uA,
* at 125 C 3.47 uA. From 1.08 to 1.32 V it moves 0.5 % (ss_cold) to 1.3 % (ff_hot).
* An NMOS unit held at 0.21 V by the cascode carries 6 % less than the diode at tt (10 % at
* ss_cold): the kit's L = 2u NMOS has gds/Id of about 0.4 /V; the PMOS unit 1 to 4 % less.
* Supply current: four IU branches (core 2, cascode legs 2) plus the start-up detector,
* 10.6 uA at tt (budget 15 uA); ss_cold 7.8, ss_hot 12.7, ff_hot 16.0 uA.
*
* Junction areas: as/ad/ps/pd are left at 0, which makes the kit's sg13_lv_nmos and
* sg13_lv_pmos subcircuits compute them from w and ng (as = ad = w*0.34u for ng = 1).
*
* Start-up: MS1 (always on, 0.14 to 0.42 uA over the corners) pulls NS high while the loop
* sits at zero, so MS3 draws current from VBP into VBN and both diodes turn on. Once the
* loop runs, MS2 (a unit copy on VBN) pulls NS to under 10 mV, and MS3 sits at Vgs = -VBN:
* off (under 20 pA at every corner), no current into the loop. MS4 pulls VBPC down while
* NS is high, so the PMOS cascodes (and the amplifier's large cascode gates) follow at once. The VBNC leg takes its
* current from a plain unit copy of VBP (no cascode), so it lights up as soon as VBP moves,
* and no state with all cascodes off can hold the core at zero.

.subckt mapli_bias VDD VSS VBP VBPC VBN VBNC

* ---- core: beta multiplier, K = 4 ---------------------------------------------------
* M1: the VBN unit itself (diode, w=2u l=2u as the contract says); L=2u for matching
*     and output resistance.
XM1   VBN  VBN  VSS  VSS  sg13_lv_nmos w=2u l=2u ng=1
* M2: K = 4 copies of M1 in one device (w=8u, same L) with R1 in its source: the
*     Vgs difference between M1 and M2 across R1 sets IU.
XM2   N2   VBN  NR   VSS  sg13_lv_nmos w=8u l=2u ng=1
* R1: rppd, 1u x 130u (about 34 kOhm) gives IU = 2.5 uA at tt; 1 um wide so that
*     width tolerance stays small against the length (drawn folded).
XR1   NR   VSS  VSS  rppd w=1u l=130u
* M2C: cascode on M2 so that M2's drain does not follow VDD. Same W/L as the amplifier's
*      NMOS cascode (M2's drain near 0.2 V) but L = 2u for its own output resistance:
*      with L = 1u IU moved 1.2 % from 1.08 to 1.32 V at tt, with 2u 0.6 %.
XM2C  VBP  VBNC N2   VSS  sg13_lv_nmos w=4u l=2u ng=1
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
*     0.14 V ss_cold and 0.37 V ff_hot, this one at 0.21 and 0.26 V.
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
*      (0.18 to 0.28 V over the corners).
XM10  N9   VBPC VDD  VDD  sg13_lv_pmos w=0.15u l=0.3u ng=1

* ---- start-up -------------------------------------------------------------------------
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
