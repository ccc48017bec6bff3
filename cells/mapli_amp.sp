* mapli_amp: three-stage unity-gain buffer with dual-loop parallel compensation (DLPC).
* Topology after "A Dual-Path Bandwidth Extension Amplifier Topology With Dual-Loop Parallel
* Compensation" (Lee, Leung, Mok), Fig. 4: folded PMOS input stage (Av1), active capacitive
* feedback through common-gate Ma and Ca (Ava), non-inverting stage M200 (Av2), damping-factor
* stage M401 with Cb and a local bias loop (Av4), class-AB push-pull output M301/M501 (Av3/Av5).
* Signs: V1 and V2 move in phase; V1 to OUT inverts; INN sits on the mirror's diode side.
* Bias from mapli_bias: unit current IU = 2.5 uA; VBN = NMOS unit w=2u l=2u, VBP = PMOS unit
* w=4u l=2u, VBNC / VBPC hold a unit's drain ~0.22 V from its rail through a cascode of
* w=2u l=1u (NMOS) / w=4u l=1u (PMOS) at IU. Every mirror below keeps the unit's W/L per uA.
* Junction areas: as/ad/ps/pd are left 0 so that the kit's model computes them from w and ng.
* Sizes hand-written; first cut at tt. Quiescent current at tt ~150 uA (budget 150 uA).
.subckt mapli_amp VDD VSS INP INN OUT VBP VBPC VBN VBNC

* ---- Av1: folded-cascode PMOS pair ------------------------------------------------------
* tail 10 uA = 4 PMOS units at VBP
XM101 S1 VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=4
* pair: 5 uA each, deep weak inversion (gm1 ~ 150 uS, low Vsg for headroom at vin = 0.45 V,
* ss_cold); n-well tied to the common source (no body effect); 80 um2 each: sigma(dVth)
* = 2.2 mV um / sqrt(80 um2) = 0.25 mV (offset budget 0.8 mV)
XM102 F1 INN S1 S1 sg13_lv_pmos w=40u l=2u ng=8
XM103 F2 INP S1 S1 sg13_lv_pmos w=40u l=2u ng=8
* folding sinks 10 uA = 4 NMOS units at VBN (5 uA pair + 5 uA cascode branch);
* 32 um2 each, weighted by gm_sink/gm1 ~ 0.8: ~0.55 mV input referred (budget 0.8 mV)
XMsb SN VBP VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XMsd SN SN VSS VSS sg13_lv_nmos w=8u l=4u ng=2
XM104 F1 SN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
XM105 F2 SN VSS VSS sg13_lv_nmos w=16u l=4u ng=4
* NMOS cascodes at 5 uA (2x the VBNC reference density): hold F1/F2 ~0.22 V
XM106 X1 VBNC F1 VSS sg13_lv_nmos w=16u l=4u ng=4
XM107 V1 VBNC F2 VSS sg13_lv_nmos w=16u l=4u ng=4
* PMOS low-voltage cascode mirror, 5 uA: mirror long (16 um2, Vov ~0.2 V) so that its
* input-referred mismatch is ~0.15 mV; cascodes at 2x the VBPC reference density
XM108 Y1 X1 VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XM109 Y2 X1 VDD VDD sg13_lv_pmos w=8u l=2u ng=2
XM110 X1 VBPC Y1 VDD sg13_lv_pmos w=16u l=2u ng=4
XM111 V1 VBPC Y2 VDD sg13_lv_pmos w=16u l=2u ng=4

* ---- Ava: active capacitive feedback (common-gate Ma, Ca from OUT) ------------------------
* Local reference leg: 5 uA (2 NMOS units at VBN) into a PMOS diode; Mc1 and the replica's
* Mcb1 both copy it, so Mc1 and Mc2 come from one leg.
XMrs PG VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMcp PG PG VDD VDD sg13_lv_pmos w=48u l=4u ng=8
* Mc1: 10 uA, strong inversion (Vov ~0.25 V, gm/I ~ 7) and 72 um2, so its mismatch to Mcb1
* is ~0.15 mV at the input
XMc1 A PG VDD VDD sg13_lv_pmos w=192u l=4u ng=32
* Ma: common gate at VBPC, 10 uA, wide and weakly inverted: gma ~ 300 uS (~2x gm1) and a low
* Vsg, so A sits ~0.4 V below VDD and Mc1 stays saturated
XMa V1 VBPC A VDD sg13_lv_pmos w=64u l=2u ng=8
* Mc2: 10 uA sink from V1, cascoded (R2) so that its drain voltage equals the replica's
XMc2c V1 NG C2 VSS sg13_lv_nmos w=128u l=8u ng=16
XMc2 C2 RC VSS VSS sg13_lv_nmos w=64u l=8u ng=16
* Replica: Mcb1-Mab-Mcb2 at half current (5 uA). Mcb2 is a low-voltage cascode diode whose
* gate is Mc2's; Mc2 = 2 x Mcb2 returns exactly what Mc1 = 2 x Mcb1 injects, at every corner.
* With Mc2 cascoded, Mc2's drain sits at the replica's level whatever V1 does, so the replica
* needs no copy of V1's level.
XMcb1 RA PG VDD VDD sg13_lv_pmos w=96u l=4u ng=16
XMab NG VBPC RA VDD sg13_lv_pmos w=32u l=2u ng=4
XMcb2c NG NG RC VSS sg13_lv_nmos w=64u l=8u ng=8
XMcb2 RC RC VSS VSS sg13_lv_nmos w=32u l=8u ng=8
* Ca: OUT to Ma's source (eq. 5 of the compensation paper at CL = 150 pF, then Ca > Cb):
* 3 pF = 1.5 fF/um2 x 44.7 um x 44.7 um
XCa OUT A cap_cmim w=68.3u l=68.3u

* ---- Av2: non-inverting stage --------------------------------------------------------------
* M200: 10 uA, moderate inversion (W/L 5, Vsg ~0.55 V at tt) so that VDD - V1 >= 0.4 V at
* ff_hot (R5); L = 1 um keeps V1's capacitance (with M501) near 0.5 pF
XM200 N2 V1 VDD VDD sg13_lv_pmos w=4u l=0.5u
* NMOS mirror folds M200's current into V2 (1:1)
XM201 N2 N2 VSS VSS sg13_lv_nmos w=8u l=2u ng=2
XM202 V2 N2 VSS VSS sg13_lv_nmos w=8u l=2u ng=2
* PMOS source into V2: 10 uA = 4 PMOS units at VBP
XM203 Y3 VBP VDD VDD sg13_lv_pmos w=16u l=2u ng=4
XM203c V2 VBPC Y3 VDD sg13_lv_pmos w=16u l=1u ng=4

* ---- Av4: damping-factor stage with local bias loop ----------------------------------------
* M401: same gate and L as M301 at 2/3 of its width: ~2/3 of M301's current (~30 uA at tt),
* gm4 ~ 0.7 mS, so that the V2 pole gm4/C2 stays above the nondominant pair at 20 pF (R1)
XM401 D401 V2 VSS VSS sg13_lv_nmos w=12u l=0.15u ng=3
* M401c: cascode at VBNC (the reference density: 2u/1u per 2.5 uA), so that R4 ~ 1 MOhm and the
* local loop keeps ~30 dB of gain below its crossover (R3)
XM401c V4 VBNC D401 VSS sg13_lv_nmos w=24u l=1u ng=4
* M402: load in two parts. M402a: 12 PMOS units at VBP, 30 uA fixed, tracking IU as M401 does;
* M402b = 4 x M404 adds 0-10 uA (~5 uA nominal) under the local loop's control.
XM402a Y4 VBP VDD VDD sg13_lv_pmos w=12u l=2u ng=3
XM402b Y4 VB4 VDD VDD sg13_lv_pmos w=32u l=1u ng=8
* M402c: PMOS cascode at VBPC (reference density 4u/1u per 2.5 uA) for the same R4
XM402c V4 VBPC Y4 VDD sg13_lv_pmos w=56u l=1u ng=8
* Cb: V4 to V2, below Ca (the compensation paper's fine tuning)
XCb V4 V2 cap_cmim w=57.7u l=57.7u
* Local loop: degenerated NMOS pair compares V4 with VBNC (0.51-0.64 V over the corners, inside
* V4's window 0.4 .. VDD - 0.37 V set by the two cascodes); its VBNC side drives the PMOS diode
* M404 that M402b copies (x4). The loop's dominant pole is V4 itself (R4 ~ 1 MOhm with Cb):
* T = G R4 / (1 + s R4 C4) with G = 4 / (2/gm + 2 Rd); gm ~ 37 uS at 1.25 uA, Rd = 15 kOhm:
* G ~ 48 uS, crossover G / (2 pi C4 ~ 6 pF) ~ 1.3 MHz, DC gain G R4 ~ 30 dB, and Av4 = gm4 R4
* stays above it (R3).
XM405 VDD V4 S4A VSS sg13_lv_nmos w=2u l=1u
XM406 VB4A VBNC S4B VSS sg13_lv_nmos w=2u l=1u
* Rd: 15 kOhm rppd each side (260 Ohm/sq: 58 squares)
XRda S4A S4 VSS rppd w=0.5u l=4u
XRdb S4B S4 VSS rppd w=0.5u l=4u
* tail 2.5 uA = 1 NMOS unit at VBN
XM407 S4 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XM404 VB4A VB4A VDD VDD sg13_lv_pmos w=4u l=1u
* 0 V: the local_loop bench's Middlebrook probe point (carries the loop; no function in use)
Vlb VB4A VB4 0
* clamp (R3): gate at VBN, long L (low Vth): off in use (Vgs = VBN - V4 ~ -0.2 V); conducts
* when V4 falls to ~0.15 V after a full-scale step, keeping M401 out of deep triode
XM408 VDD VBN V4 VSS sg13_lv_nmos w=4u l=4u

* ---- Av3 / Av5: class-AB push-pull output ------------------------------------------------
* M501: 6 x M200 (same gate V1, source VDD, L): quiescent 60 uA = 6 I(M200) at every corner
XM501 OUT V1 VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6
* M301: gate V2, carries 60 uA less the load current; weak inversion (gm3 ~ 1 mS), L = 0.5 um
XM301 OUT V2 VSS VSS sg13_lv_nmos w=24u l=0.15u ng=6
.ends mapli_amp
