* mapli_amp: three-stage DLPC buffer
.subckt mapli_amp VDD VSS INP INN OUT VBP VBPC VBN VBNC

* ---- Av1: folded-cascode PMOS pair ----------------------------------------------------------
* tail: 6 PMOS units at VBP, 15 uA (4 units gave 1.51 MHz at ss_cold, 100 pF, extracted).
* GBW = gm1/Ca; at ss_cold the tail carries least (8.8 uA) and the pair is weakly inverted
* (gm/Id 23 /V), so GBW there follows the tail: 2.03 MHz. At vin = 0.45 V and ss_hot the tail
* sits below its Vdsat (0.20 against 0.24 V; 0.23 V with 4 units) and still gives 2.1 MHz
XM101 S1 VBP VDD VDD sg13_lv_pmos w=24u l=2u ng=3
* pair: 7.5 uA each, weak to moderate inversion (gm1 ~ 120 uS at tt, 104 uS at ss_cold,
* 150 uS at ff_hot), low Vsg for headroom at vin = 0.45 V and ss_cold; n-well tied to the
* common source (no body effect); 80 um2 each
XM102 F1 INN S1 S1 sg13_lv_pmos w=40u l=2u ng=8
XM103 F2 INP S1 S1 sg13_lv_pmos w=40u l=2u ng=8
* folding sinks, 12.5 uA each (7.5 uA pair + 5 uA cascode branch), 2.5 x their own diode Msd
* fed by 2 PMOS units. With the sinks at 10 uA the cascode branch fell to 2.5 uA and the gain
* margin to 9.1 dB (ss_cold, 100 pF, schematic). Their mismatch is referred to the input with
* weight gm_sink/gm1 ~ 1.3, and headroom holds their W/L at 4 (Vdsat 0.25 V at ff_hot under
* F1/F2, Vds 0.30 V there as VCF sets it): L = 8 um at that W/L, 256 um2 each (4 x the 4 um cut), halves their
* term; longer L also lowers Vgs here
XMsb SN VBP VDD VDD sg13_lv_pmos w=8u l=2u
XMsd SN SN VSS VSS sg13_lv_nmos w=12.8u l=8u ng=2
XM104 F1 SN VSS VSS sg13_lv_nmos w=32u l=8u ng=4
XM105 F2 SN VSS VSS sg13_lv_nmos w=32u l=8u ng=4
* NMOS cascodes, 5 uA, gates on VCF (Mcf below): M107 and the sink M105 share V1's 0.47 V at
* ss, 125 C, 1.08 V with bcs passives (the bias cell's highest current, 1.9 x tt's there), so
* W/L 8: Vdsat 0.18 V there (0.22 V at W/L 4), where M107 is left just that and the gain
* holds 84 dB. L = 1 um: 8 um2 of gate on F1/F2, where 16 x 2 um cost 1 dB of gain margin at
* the cold corners (0.34 pF at 16 x 4 um had made a pole near the crossover)
XM106 X1 VCF F1 VSS sg13_lv_nmos w=8u l=1u
XM107 V1 VCF F2 VSS sg13_lv_nmos w=8u l=1u
* PMOS low-voltage cascode mirror, 5 uA: mirror W/L 4 so that its Vdsat (0.18 V) stays below
* the ~0.21 V that VBPC leaves it; cascodes at the VBPC reference density
XM108 Y1 X1 VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XM109 Y2 X1 VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XM110 X1 VBPC Y1 VDD sg13_lv_pmos w=16u l=2u ng=2
XM111 V1 VBPC Y2 VDD sg13_lv_pmos w=16u l=2u ng=2

* ---- Ava: active capacitive feedback (common-gate Ma, Ca from OUT) -------------------------
* One reference leg for Mc1 and the replica: 2 NMOS units at VBN (5 uA at tt) into the PMOS
* diode Mcp. Mc1 = 4 x Mcp, the replica's Mcb1 = 2 x Mcp.
XMrs PG VBN VSS VSS sg13_lv_nmos w=4u l=2u
XMcp PG PG VDD VDD sg13_lv_pmos w=48u l=4u ng=6
* Mc1: ~23 uA (4 x Mcp); W/L 48 so that its Vdsat (0.14 V at tt, 0.19 V at ff_hot) fits
* under Ma's source A (VDD - A = 0.20 V at tt); 768 um2 for matching to Mcb1
XMc1 A PG VDD VDD sg13_lv_pmos w=192u l=4u ng=24
* Ma: common gate at VBPC, 23 uA, weakly inverted: gma ~ 290 uS (~2.4 gm1, the paper's
* gma ~ 4 gm1 trimmed to the current) and a low Vsg so that Mc1 stays saturated. Above
* gma/(2 pi Ca) the loop gain flattens at ~gm1/gma; L = 1.5 um (not 2) halves the pole of
* Ma's gate capacitance at A, which had peaked the loop near 20 MHz (gain margin 6 dB at
* 20 pF; 13 dB now). L = 1 um gave 20 dB there but 9 dB at 150 pF.
XMa V1 VBPC A VDD sg13_lv_pmos w=64u l=1.5u ng=8
* Mc2: sinks from V1 what Ma injects; a self-biased cascode mirror copying the replica x2, so
* that Mc2 and Mcb2 sit at equal Vds (C2 = RC) at every corner (R2). The stack must fit under
* V1 = VDD - Vsg(M200): 0.47 V at ss, 125 C, 1.08 V with bcs passives, where it carries 42 uA.
* Mc2 at W/L 16 (L = 8 um for matching) puts C2 = Vgs(Mcb2) at 0.29 V there (0.36 V at W/L 8),
* and Mc2c at W/L 32 (L = 4 um, Vdsat 0.18 V) keeps its Vds above Vdsat: with Mc2c in triode
* its gate NG and C2 loaded V1, and the phase margin at 150 pF fell to 21 deg there
* (doc/failures.rst 68). Mc2c 1.5 times as wide at L = 8 um instead (more drain on V1) left
* 10.2-10.4 dB of gain margin at the cold crossings (schematic)
XMc2c V1 NG C2 VSS sg13_lv_nmos w=128u l=4u ng=16
XMc2 C2 RC VSS VSS sg13_lv_nmos w=128u l=8u ng=16
* Replica at half current (~11 uA): Mcb1 copies Mc1 (same PG), Mab copies Ma (same VBPC), so
* the replica carries what Mc1 injects; Mcb2c (gate NG) over Mcb2 (diode, sets RC). Mab's and
* Mcb2c's drains sit on RV, held at a copy of V1 by the replica loop below (not on NG, two NMOS
* Vgs, as before: V1 - NG ran from -0.13 V at ss_cold to +0.26 V at ff_hot, and through Mc2c's
* and Ma's drain dependence it left 0.58 mV of offset at ff_hot, extracted).
* Mab at Ma's W/L (21.3) at half Ma's current, so that RA = A and Mcb1 sits at Mc1's Vds: at
* L = 2 um with Ma at 1.5 um it had W/L 16, RA 13-24 mV above A, and Mc1 gave 33-63 nA more
* than twice Mcb1 (up to -0.8 mV). L = 2 um, not Ma's 1.5 um: at 1.5 um the replica cost
* the loop 4 deg of phase margin at ss_hot, 150 pF (doc/failures.rst 29, 30).
* Mc2 returns 2 x the replica's current; its error is referred to the input through gm1.
XMcb1 RA PG VDD VDD sg13_lv_pmos w=96u l=4u ng=12
XMab RV VBPC RA VDD sg13_lv_pmos w=42.5u l=2u ng=5
* Mcb2c: 7 of Mc2c's 8 um fingers for half its current less Mg's 1/8 (same density); Mcb2
* half of Mc2
XMcb2c RV NG RC VSS sg13_lv_nmos w=56u l=4u ng=7
XMcb2 RC RC VSS VSS sg13_lv_nmos w=64u l=8u ng=8
* Ca: OUT to Ma's source. GBW = gm1/Ca; eq. 5 of the compensation paper at CL = 150 pF gave
* ~3-5 pF; 7 pF (1.5 fF/um2 x 68.3 um x 68.3 um) holds the phase margin at 150 pF at ff_hot
XCa OUT A cap_cmim w=68.3u l=68.3u

* ---- Av2: non-inverting stage ------------------------------------------------------------
* M200: 10 uA, W/L 8 at L = 0.5 um: VDD - V1 = Vsg(M200) is 0.52 V at tt, 0.48 V at ff_hot
* (>= 0.4 V, R5) and leaves V1 0.52 V above VSS at ss_hot for the NMOS side; short L keeps
* V1's capacitance (with M501) low for the nondominant pair
XM200 N2 V1 VDD VDD sg13_lv_pmos w=4u l=0.5u
* NMOS mirror folds M200's current into V2 (1:1)
XM201 N2 N2 VSS VSS sg13_lv_nmos w=8u l=2u
XM202 V2 N2 VSS VSS sg13_lv_nmos w=8u l=2u
* PMOS source into V2: 4 PMOS units at VBP (10 uA), cascoded at VBPC for stage-2 gain
XM203 Y3 VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=2
XM203c V2 VBPC Y3 VDD sg13_lv_pmos w=16u l=1u ng=2

* ---- Av4: damping-factor stage with local bias loop ---------------------------------------
* M401: same gate and L as M301 at half its width: ~20 uA at tt, gm4 ~ 420 uS, so that the V2
* pole gm4/C2 stays above the nondominant pair at 20 pF (R1)
XM401 D401 V2 VSS VSS sg13_lv_nmos w=12u l=0.15u ng=3
* M401c: cascode at VBNC (reference density), for R4 ~ 1 MOhm: the local loop then has
* 30-45 dB of gain while V4 itself stays its dominant pole (R3)
XM401c V4 VBNC D401 VSS sg13_lv_nmos w=24u l=1u ng=3
* M402: load in two parts, both fed from YL. M402a: 2 PMOS units at VBP (3.7-7.6 uA); it
* keeps M402b's share (and so the local loop's gain, ~ gm402b R4) low where M401 carries
* least (7.8 uA at ss_cold, code 255); 3 units left M402b 16 uA instead of 20 at ff, 125 C,
* 1.08 V, and 39.8 deg of phase margin there (doc/failures.rst 35). M402b = 12 x M404, up to 12 x the tail (66 uA
* reached at ss_cold) under the local loop's control: a range that covers M401's current at
* every corner and code, and its rise on the falling full-scale step (74 uA at ss_cold,
* 150 pF) (S2)
XM402a Y4 VBP YL VDD sg13_lv_pmos w=8u l=2u ng=2
XM402b Y4 VB4 YL VDD sg13_lv_pmos w=48u l=1u ng=6
* M413: the load's switch (S2). In use K sits within 0.02 V of VSS and M413 is fully on (a few
* mV at YL). When M401 turns off (V2 falls on a rising full-scale step), K rises to VDD and
* cuts the whole load, so the charge on Cb stays as it was: V4 follows V2 down and back
* instead of running to VDD, and the damping stage works again as soon as V2 returns
XM413 YL K VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
* M402c: PMOS cascode at VBPC (reference density) for the same R4
XM402c V4 VBPC Y4 VDD sg13_lv_pmos w=56u l=1u ng=7
* Cb: V4 to V2, 7 pF (Ca's size, the block's height): the damping stage's damping factor;
* 5 pF left 2 deg less phase margin at ff_hot, 150 pF with the 15 uA tail (schematic)
XCb V4 V2 cap_cmim w=68.3u l=68.3u
* Local loop: NMOS pair compares V4 with VM = 0.38 VDD; V4 sits above VM by the pair's
* imbalance (M405 carries the tail less M404's 1-4 uA), 0.09-0.19 V. At 125 C and 1.08 V
* V4 has 0.49-0.60 V (M401c and M402c saturated); with VM = 0.45 VDD V4 sat at 0.668 V at
* ff_hot_lv, code 255, M402c in triode (Vsd 0.10 V, Vdsat 0.19 V), R4 low and the pair
* undamped: 27.6 deg (doc/failures.rst 55). Its VM side drives the PMOS diode M404 that
* M402b copies (x12). The loop's dominant pole is V4 itself (R4 with Cb). L = 4 um: the
* long-L threshold leaves the tail ~0.18 V at ss_cold; 16 um wide: a 64 um pair had less
* imbalance but its gate on V4 cost 4 deg at ff_hot, 150 pF, extracted (failure 55)
XM405 VDD V4 S4A VSS sg13_lv_nmos w=16u l=4u ng=2
XM406 VB4A VM S4B VSS sg13_lv_nmos w=16u l=4u ng=2
* VM: rhigh divider, ~600 kOhm in all (2 uA at tt); the ratio, not the value, counts. Drawn
* folded, 16 segments each (15 bends): 16 x 7.74 um and 16 x 4.74 um (0.38 of the whole)
XRm1 VDD VM VSS rhigh w=0.5u l=7.74u b=15
XRm2 VM VSS VSS rhigh w=0.5u l=4.74u b=15
* Rd: 0.5 kOhm rppd each side (2 squares), a little degeneration
XRda S4A S4 VSS rppd w=0.5u l=1u
XRdb S4B S4 VSS rppd w=0.5u l=1u
* tail: 4 NMOS units at VBN, 10 uA (the load's range is 12 x the tail)
XM407 S4 VBN VSS VSS sg13_lv_nmos w=8u l=2u
XM404 VB4A VB4A VDD VDD sg13_lv_pmos w=4u l=1u
* Rlb: the local loop's break point for local_loop (Middlebrook), a kit resistor so that VB4A
* and VB4 stay two nets through LVS and extraction; VB4 is a gate (no DC current), so its
* ~0.35 kOhm (rppd at the minimum 0.5 x 0.5 um) adds one pole far above the loop's crossover.
* Every path of the local loop passes it once (M404's source stays on VDD, not on YL).
XRlb VB4A VB4 VSS rppd w=0.5u l=0.5u
* Switch drive (S2): M409 is two fingers of M401 (same gate V2 and L), M410 one PMOS unit at
* VBP. M409 carries 2/3 I(M401) when saturated, 2.4 IU where M401 carries least (ss_cold,
* code 255), so in use it holds K near VSS; K rises only when I(M401) falls below ~1.5 IU.
* K is a rail in use, so this path carries no small-signal gain
XM409 K V2 VSS VSS sg13_lv_nmos w=8u l=0.15u ng=2
XM410 K VBP VDD VDD sg13_lv_pmos w=4u l=2u
* clamp (R3): gate at VBN, long L (low Vth): off in use (Vgs = VBN - V4 ~ -0.2 V, 0.07 nA at
* tt); conducts when V4 falls to ~0.15 V after a full-scale step
XM408 VDD VBN V4 VSS sg13_lv_nmos w=4u l=4u

* ---- Av3 / Av5: class-AB push-pull output ----------------------------------------------
* M501: 6 x M200 (same gate V1, source VDD, L): quiescent ~58 uA = 6 I(M200) at every corner
XM501 OUT V1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6
* M301: gate V2, carries M501's current less the load current (46 uA at 0.3 V). L = 0.15 um:
* at OUT = 0.15 V and 125 C its gm/gds stays ~6 (L = 1 um: ~3), which holds dc_gain there,
* and its threshold keeps V2 (M202's drain) ~0.32 V at ff_hot; gm3 ~ 0.9 mS
XM301 OUT V2 VSS VSS sg13_lv_nmos w=24u l=0.15u ng=6

* ---- Replica loop: RV held at a copy of V1 (the devices stand last so that the mismatch draws
* of the devices above stay as they were) --------------------------------------------------
* Mg: common gate from RV into RC, 1/8 of the replica (one 8 um finger at Mcb2c's density); it
* keeps RV low-impedance and returns its current to Mcb2, which so carries the whole replica
XMg RC V1G RV RV sg13_lv_pmos w=8u l=2u
* V1C = VDD - Vsg of an M200 copy near M200's density: 1.2 um (the narrowest finger that takes
* two bars) at the leg's 2.5 uA (one VBN unit): systematic offset 0.03-0.10 mV over the five
* corners, extracted. V1G: an Mg copy at twice Mg's
* current (2 fingers) below it. Two VBN units here (5 uA, Mx1 2.2 um, Mx2 4 fingers) gave the
* same offset but 191.4 uA of supply current at tt, against the 190 uA aim
XMx1 V1C V1C VDD VDD sg13_lv_pmos w=1.2u l=0.5u
XMx2 V1G V1G V1C V1C sg13_lv_pmos w=16u l=2u ng=2
XMxs V1G VBN VSS VSS sg13_lv_nmos w=2u l=2u
* OTA: RV against V1C, output NG (n-well on SQ, NMOS mirror at L = 8 um). Slow on purpose: a
* 0.2-0.6 uA tail puts the loop's crossover at 0.5-1.1 MHz (48-55 dB); with one VBP unit
* (2.5 uA, ~3 MHz) the main loop lost 5-17 deg at 150 pF (42.0 deg at ff_hot), with half this
* tail the fall step settled 0.1-0.27 us later (NG dragged by C2 through Mc2c's Cgs)
XMq1 DQ RV SQ SQ sg13_lv_pmos w=8u l=2u ng=2
XMq2 NG V1C SQ SQ sg13_lv_pmos w=8u l=2u ng=2
XMql1 DQ DQ VSS VSS sg13_lv_nmos w=4u l=8u
XMql2 NG DQ VSS VSS sg13_lv_nmos w=4u l=8u
XMqt SQ VBP VDD VDD sg13_lv_pmos w=2u l=8u

* ---- Folding cascodes' bias VCF --------------------------------------------------------------
* VCF = Vgs of a diode at 13 times M107's current density, fed by half a VBP unit: it follows
* the overdrives as the bias current spreads, so F1/F2 sit 14-50 mV above the sinks' Vdsat at
* every corner and crossing (0.19 V at tt, 0.29 V at ss, 125 C, 1.08 V, bcs). VBNC (a cascode
* copy's Vgs over a triode device) rose to 0.72 V there and put F2 at 0.33 V, M107 in triode
* (Vds 0.14 V against Vdsat 0.22 V). The diode is four 1.2 x 2 um devices in series (W/L
* 0.15; the drawn MOS takes fingers of 1.12 um or more): one 1.2 x 8 um device left F2 20 mV
* under the sinks' Vdsat at ss_cold and 30 mV over it at ff_hot. They stand last so that the
* mismatch draws above stay as they were
XMcfp VCF VBP VDD VDD sg13_lv_pmos w=2u l=2u
XMcf1 VCF VCF CF1 VSS sg13_lv_nmos w=1.2u l=2u
XMcf2 CF1 VCF CF2 VSS sg13_lv_nmos w=1.2u l=2u
XMcf3 CF2 VCF CF3 VSS sg13_lv_nmos w=1.2u l=2u
XMcf4 CF3 VCF VSS VSS sg13_lv_nmos w=1.2u l=2u
.ends mapli_amp
