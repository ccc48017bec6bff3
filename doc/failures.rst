Design failures met, with cause and fix
=======================================

Each entry is a failure seen in a simulation of this project, its cause and the fix.

Amplifier (mapli_amp)
---------------------

1. Phase margin 0-15 deg at 150 pF (first sizes, Ca 3 pF, Cb 2 pF, Ma 10 uA). Cause: the
   nondominant pair sat at ~6 MHz, close to the 5 MHz GBW, poorly damped. Fix: Ma's current
   doubled (gma), M200/M501 at L = 0.5 um (less capacitance at V1), Ca 7 pF, Cb 5 pF.
2. Gain margin ~5 dB at 20 pF. Cause: a peak near 25 MHz from the V2 pole. Fix: M401 wider
   (more gm4), as R1 asks.
3. Stage 1 gave 42-48 dB and the whole loop 65-71 dB at the hot corners. Causes: the PMOS
   mirror at Vov 0.3 V sat in triode under VBPC's 0.21 V; Mc1 in triode under Ma's source;
   M202 in triode at ff_hot (V2 = 0.18 V). Fixes: mirror W/L 4, Mc1 wider, stage-2 current
   source cascoded, longer cascodes.
4. Systematic offset 3-5 mV at ff_hot. Cause: Mc2 and its replica Mcb2 at different Vds: the
   replica's low-voltage cascode diode left Mcb2c near triode, and this kit's NMOS has a
   gds/Id of ~0.8 /V there. Fix: Mc2 as a self-biased cascode mirror of the replica.
5. Offset 17.8 mV after making Mc2 wide and weakly inverted. Cause: the low-voltage cascode
   diode then had no headroom (Mcb2c's Vds 0.05 V). Fix: reverted; see 4.
6. Local loop: with 150 kOhm degeneration the error pair's tail had 18 mV of headroom. Fix:
   smaller degeneration.
7. Local loop gain 0.16 (-16 dB), V4 unregulated. Causes: the clamp (gate at VBNC) conducted
   at V4's operating point, and R4 was only tens of kOhm. Fix: cascoded damping stage (R4 ~
   1 MOhm), clamp gate at VBN with long L.
8. Local loop dead at vin = 0.45 V (loop gain -125 dB). Cause: M402's fixed part exceeded M401's
   current there, so V4 sat at the rail with M402b off. Fix: fixed part 3 units, controlled
   part x8 with a 5 uA tail (range 0-40 uA).
9. dc_gain 76-77 dB at ss_hot and ff_hot, vin = 0.15 V. Cause: M301 at Vds = 0.15 V and
   125 C barely saturated at L = 1 um (gm/gds ~3); Mc2c out of saturation at ss_hot. Fix:
   M301 and M401 at L = 0.15 um, Mc2c at twice the W/L, Mc1 wider.
10. offset_sigma 2.27 mV (limit 2.0). Cause: folding sinks (weight gm_sink/gm1 ~ 1.4) at the
    VBN unit's 2u x 2u size, and the replica at a quarter current. Fix: sinks from their own
    diode at L = 4 um and 64 um2; replica at half current. 1.56 mV after.

11. Gain margin 5.4-6.0 dB at 20 pF (tt, ss_cold) once estimated wire loads were on V1, V2,
    V4, A and C2 (S3). Cause: above gma/(2 pi Ca) the loop gain flattens at ~gm1/gma (-9 dB),
    and the pole of Ma's gate capacitance at A (L = 2 um) peaked it near 22 MHz. Wider M401,
    a larger or smaller Cb, or a resistor in series with Cb moved it by 1 dB at most. Fix: Ma
    at L = 1.5 um: 12.8 dB at 20 pF, 12.1 dB worst (tt, 150 pF) (amp_ac, schematic, 4
    corners). L = 1 um gave 20 dB at 20 pF but 8.6 dB at ss_hot, 150 pF.
12. A replica limiter on V4's load (below) first left V4 at 0.11 V at tt, vin 0.15. Cause: the
    limiter's 0.05 V drop came off M402b's Vsg but not off its diode M404's, so M402b copied
    a third of what the loop asked. Fix: M404's source on the limited node YL too.
13. Large-signal recovery (S2), attempt 1: V4's loop reference moved from VBNC to VM = VDD/2
    (rhigh divider; long-L error pair), and the whole V4 load fed through M411, which passes
    at most 2 I(M401) (a one-finger replica M409 of M401). dac_settle, schematic, 100 / 150 /
    20 pF: ss_cold settle 1.29 / 1.28 / (no run) us, overshoot 2.9 / 4.1 mV, undershoot 26 /
    104 mV, v4_out_us 0.77 / 1.00 us; ff_hot settle 1.07 / 1.08 / 0.70 us, overshoot 12.9 /
    15.3 / 0 mV, undershoot 72 / 117 / 0 mV, v4_out_us 0.45 / 0.48 / 0 us. Before: ss_cold
    settle 2.03 / 2.22 / 0.77 us, overshoot 17.8 / 43.6 mV, undershoot 31 / 111 mV. The rising
    step is repaired (M401 off no longer pulls V4 to VDD). Short of the aims: on the falling
    step M401's current rises ~10x, V4 still falls to VSS (nothing in the load follows M401
    upward), Cb stops damping and V2 runs up, so OUT undershoots VREFL as before; v4_out_us
    at ss_cold is that fall. A stronger low clamp (gate at VBNC, 40 x 1 um) took 10-20 mV off
    the undershoot in an amplifier-alone transient and moved V4's rising excursion out of
    the window, so it was not kept.
14. dac_settle at ss_cold with 20 pF stopped with "timestep too small, trouble with node
    vrefh" at the LD edge at 5.95 us with the cell of attempt 1 (the other five runs passed).
    Not diagnosed yet; see 17.
    Attempt 1 was then taken out (22): its local loop read a negative loop gain at DC.

Bias (mapli_bias)
-----------------

15. Start-up took 4.4 us at ss_cold. Cause: VBPC waited to discharge the amplifier's large
    cascode gates. Fix: MS4 pulls VBPC down while the cell starts.
16. With each cascode leg fed from the other leg's bias, both legs could hold each other off.
    Fix: only the VBPC leg is cascoded (from VBNC).
45. The first drawn cell passed DRC, LVS and the startup row, but its extraction ran at
    IU = 1.65 uA against the schematic's 2.51 uA at tt (supply current 6.9 against 10.3 uA;
    bias_startup's Iref ratio 0.67 at tt, 0.53 at ss_cold, inside its 0.5x-2x window). Cause:
    the schematic's M2 was one w=8u device; drawn as four w=2u units it has M1's threshold,
    while the w=8u device's is lower (the kit's narrow-width dependence), which had added about
    30 mV to the Vgs difference across R1 (87 mV against 57 mV): IU was set by that width
    term, not by K. Fix: the schematic's M2 is the four units drawn, and R1 is six 16.2 um
    segments (97.2 um, about 25.6 kOhm; 6 x 21.44 um had kept the 130 um body's resistance)
    for IU = 2.49 uA at tt; the PMOS units are drawn with one 4 um finger as in the schematic
    (the first cut drew two 2 um fingers, which moves their threshold the same way). IU now
    spans 1.51 to 4.58 uA over the corners (before 1.86 to 3.82).
46. The first layout's LVS found NS joined to VSS: the narrow MS4's gate strap, reaching
    1.1 um past the device, ran into the ptap ring's side strip. Fix: the rings stand 1 um past
    the last device's end. Before that, a narrow device's three terminals (M10: 0.74 um between
    source and drain) left no room for its gate's stub: narrow devices stand 0.6 um further
    from their neighbours, their gate strap reaching past both contact strips.
47. DRC of the first drawn cell: rppd segments as separate PCells at 1.68 um broke Sal.b,
    EXTB.b and EXTB.c (fix: one salicide block, EXTBlock and pSD over R1's column, as the PCell
    draws over a bent resistor); narrow devices' contact strips were under M1.d (fix: a
    0.32 x 0.3 um Metal1 pad on each); tap-ring strips abutting at the corners put the PCells'
    contacts 0.16 um apart (Cnt.b; fix: side strips 0.3 um short of the end strips, with pSD
    across the gap for pSD.b, and their Metal1 run on to join).

Benches and tools
-----------------

17. dac_settle stopped with "timestep too small, trouble with node vrefh" at the D and LD
    edges (1 ns edges into the standard cells), at tt and again at ff_hot with 20 pF. The
    kit's note that method=gear helps did not hold here: the same runs pass with the default
    trapezoidal method. Fix: trapezoidal integration, LD 50 ns after D, a 2 ns maximum step,
    1 pF of pad and wire capacitance at each reference pin, KLU.
18. dac_inl as one DC sweep of the joined circuit (decoder, matrix, string and buffer) took
    15-30 minutes a corner: ngspice fell back to gmin stepping at one code in three or four,
    whatever the code order (binary, Gray), step (0.1-1 code), KLU, itl2 (up to 5000), gmin,
    abstol or rshunt; at ss_cold it stopped at code 64 ("source stepping failed") and the
    first deck then indexed past the end of the sweep. The decoder alone (23 s) and the matrix
    without the buffer (14 s for 64 codes) converge quickly; the slow points need the real
    decoder and the buffer together. Fix: the operating point is split at the buffer's input
    (a MOS gate, 30 pA at tt): one DC sweep of the code through decoder, matrix and string,
    one DC sweep of the buffer's input, composed per code (post_inl.tcl --compose); ~4 minutes
    a corner. The deck fails if a sweep stops early.
19. signoff run reads every cell's schematic: the logic netlist given as `netlist` failed
    with "no file cells/mapli_logic.sp". Fix: the generated netlist is the logic's
    `schematic`.
20. ngspice control language: `let` vectors vanish in the next analysis's plot, `$d` cannot
    sit inside a device path, `le` is a keyword, and `>` in `let` is a redirect; the decks
    use shell variables, written-out device names and gt/lt.
21. Yosys read_slang flattens submodules unless --keep-hierarchy is given; the decoder is
    then renamed back with chtype -map (synth/synth.tcl).

Layout and extraction (mapli_amp)
---------------------------------

22. local_loop with S2's attempt 1 (13): "phase -180 deg at the lowest frequency" at tt, T =
    -6.6 (vin 0.15) and -7.0 (vin 0.45), with both the rppd double injection and a copy of
    the old 0 V probe. Cause: M404's source on the limited node YL (12) closes a second path
    through the break, VB4 -> M402b -> YL -> M404 -> VB4A, in phase, and it outweighed the
    loop through V4 and the error pair. A 10 nA kick into VB4 still died away in a transient,
    but the locked local_loop_pm cannot be read from such a loop, and a loop that the row
    cannot judge is not signed off. Fix: the first cut's local loop and load are back;
    Ma at L = 1.5 um (11) is kept. S2's aims stay open (signoff/pending, recovery_aims).
23. The extracted amplifier failed amp_ac at ss_hot, vin 0.45 (ugbw 0.067 MHz, phase margin
    -645 deg: a notch near 10-30 kHz that the schematic lacks). Cause: Magic extracts each
    poly resistor's body (its "pres"/"xres" region) as a node of its own that is no terminal
    of the resistor in the SPICE netlist (build/signoff/mapli_amp/cells/mapli_amp/flat.ext:
    "device rsubckt rppd ... a_6140_n4108# ..."), so each rppd and rhigh leaves a net with
    capacitance only; with such nets ngspice's AC solution was ill-conditioned: removing the
    capacitors of any one other net, or of those nets, gave 2.35 MHz and 87 deg. Fix:
    rshunt in [spice] options (both configurations), which gives every net a DC path; first
    1 TOhm, then 10 GOhm (34); 1 TOhm again made a locked row stop (37). The resistors' own capacitance is in the kit's model.
24. The first layout failed DRC with 86 M1.b and 4 M2.b errors (gaps of 75-155 nm between a
    gate strap and a stub's via pad placed beyond it, and notches where 0.4 um via pads sat
    on 0.3 um Metal2 bars) and LVS with 86 nets against 34 (the same gaps opened the nets).
    Fix: the gate strap's Metal1 spans every place a stub may leave it; source and drain
    bars are 0.4 um, as tall as the pads.
25. KLayout's batch mode (-zz) printed nothing and exited 0 when the layout script raised
    (a PCell built with a wrong parameter came back as None). Fix: the script catches any
    exception, prints the traceback and ends with exit status 1.
26. Area: the first floor plan was 426.7 x 69.5 um = 29,653 um2 against the plan's
    25,000 um2. Cause: Ca (68.3 um square, plus its Metal5 margin) set the block's height and
    the transistors, in five rows around one routing channel, ran 284 um long (the
    Mc1/Mcb1/Mcp group's 14 units of 6 um fingers in one row), with both capacitors beside
    them. Second floor plan: 8 um fingers for the long-L groups (Mc1/Mcb1/Mcp 7 units, Mc2/Mcb2
    and Mc2c/Mcb2c 3 units each, all common-centroid), the local loop's devices moved under the
    folding sinks, one ptap strip serving two NMOS rows, 1.4 um between devices, 0.6 um supply
    tracks and closer capacitors: 364.2 x 73.1 um = 26,638 um2. Still 6.6 % over: the widest
    row (Mc2c/Mcb2c, 226 um: 192 um of 8 um gates at L = 8 um) and the capacitors side by
    side set the width; a third floor plan needs smaller capacitors or shorter long-L devices,
    both design changes. Open (signoff/pending, layout_area).
27. Large-signal recovery (S2), attempt 2: the first cut's loop made wide and fast. VM =
    VDD/2 from attempt 1's rhigh divider, long-L error pair (8u/4u), tail 4 units (10 uA),
    the fixed load M402a removed (all 0-60 uA of load under the loop). local_loop
    (schematic, worst of vin 0.15/0.45): 41.4 dB, 1.45 MHz, 91 deg (tt); 43.9 dB, 1.25 MHz,
    91 deg (ss_cold); 34.4 dB, 1.00 MHz, 90 deg (ss_hot); 38.1 dB, 1.68 MHz, 90 deg
    (ff_hot). amp_ac (4 corners, 20-150 pF): gain margin 10.6 dB at ss_cold, 150 pF (first
    cut 12.1 dB worst). dac_settle at 100 pF only (the other loads and corners were not run):
    ss_cold settle 1.59 us, v4_out_us 1.05, overshoot 24.1 mV, undershoot 2.1 mV; ff_hot
    0.81 us, 0.32 us, 6.3 mV, 59.9 mV. The falling step is repaired (the load now follows
    M401's rise). Short of the aims on the rising step: while M401 is off and V2 falls by
    0.36 V, the loop holds V4 and the load charges Cb (8-20 uA for 0.3 us); when V2 returns,
    V4 is kicked to 0.97 V and the main loop rings (V2 dips turn M401 off again) to 2.1 us.
    Without M402a the local loop's gain (~ gm402b R4, since M406 is the pair's small side)
    rose where M401 carries least (ss_cold, code 255): that cost the 2 dB of gain margin.
28. Large-signal recovery (S2), attempt 3: the load is switched by a replica of M401. M409
    (two fingers of M401, gate V2) against one PMOS unit holds node K at VSS while M401
    conducts; when I(M401) falls below ~1.5 IU on the rising step, K rises and the load is
    cut, so Cb's charge is kept and V4 follows V2 down and back. First form (attempt 2 plus
    an inverter and a PMOS pulling VB4A to VDD): dac_settle (schematic, 100 / 20 / 150 pF)
    settle at most 1.26 us, v4_out_us 0.40 / 0 / 0.62 us (ss_cold), 0.37 / 0 / 0.50
    (ss_hot); but gain margin 10.6 dB (ss_cold, 150 pF), as in 27. Kept form: M402a back (3
    units), both load halves fed from YL behind the switch M413 (gate K, fully on in use, a
    few mV), M404's source on VDD so that no path reaches VB4A except through V4 and the
    pair (not the in-phase path of 22), M402b = 12 x M404 (range 12 x the tail: M401 reaches
    74 uA on the falling step at ss_cold, 150 pF), pair 16u/4u with 0.5 kOhm degeneration
    (tail near its current when one side takes it all at ss_cold), VM = 0.45 VDD (V4
    0.53-0.60 V at ss_cold, 0.70-0.77 V at ff_hot). dac_settle (schematic; settle_us /
    v4_out_us / overshoot_mv / undershoot_mv): ss_cold 100 pF 1.18 / 0.36 / 3.0 / 0, 20 pF
    0.80 / 0 / 0 / 0, 150 pF 1.21 / 0.50 / 8.6 / 42; ss_hot 1.26 / 0.46 / 23.4 / 24.6, 0.75
    / 0 / 0 / 0, 1.32 / 0.53 / 41.3 / 70.1; tt 1.16 / 0.38 / 2.3 / 9.2, 0.70 / 0 / 0 / 0,
    1.11 / 0.37 / 10.7 / 58.1; ff_hot 0.92 / 0.37 / 7.3 / 53.7, 0.50 / 0 / 0 / 0, 1.04 /
    0.40 / 21.4 / 83.1. local_loop: 44.7 dB, 1.42 MHz, 85 deg (tt); 44.6, 0.84, 85
    (ss_cold); 39.4, 1.44, 82 (ss_hot); 42.6, 2.23, 80 (ff_hot). amp_ac worst: dc_gain 86.0
    dB (ff_hot, vin 0.15), ugbw 1.74 MHz (ss_hot, 150 pF), phase margin 57.0 deg (ff_hot,
    150 pF; first cut 61.1), gain margin 11.0 dB (tt, 150 pF; first cut 12.1). dac_idd 176
    uA at tt (first cut 167). Settling meets 1.5 us at every corner and load; still short:
    v4_out_us 0.50 (ss_cold) and 0.53 us (ss_hot) at 150 pF. When the switch closes, V4 is
    left ~70 mV high and the local loop, weak where M402b carries under 1 uA (code 255),
    takes ~0.5 us to re-centre it; through Cb that leaves a 1-2 mV tail in OUT, so the
    rising step now sets settle_us. ss_hot overshoots 23-41 mV on the rising step.

35. Crossings with the extracted amplifier (make crossings): phase margin 39.8 deg at
    x_ff_hot_lv (ff, 125 C, 1.08 V), 150 pF, vin 0.45, against 45. Operating point there
    (schematic, vin 0.45, where M401 carries least): M401 27.1 uA, the fixed load M402a
    (3 units) 10.9 uA, so the local loop's M402b held only 16.2 uA; V4 0.682 V, and the
    cascode M402c at Vsd 0.096 V against a Vdsat of 0.187 V, in triode. Fix: M402a 2 units
    (8/2 um): 7.4 uA, M402b 19.7 uA, V4 0.668 V. Afterwards, extracted (make crossings):
    54.3 deg and gain margin 11.6 dB at x_ff_hot_lv, 150 pF, vin 0.45; schematic dac_settle
    over the four locked corners and 20 / 100 / 150 pF: settle_us at most 1.17 us (ss_hot
    100 pF; 1.32 us before), v4_out_us at most 0.53 us (ss_hot 150 pF; 0.53 before). Not
    mended: M402c stays below its Vdsat at the hot corners with 1.08 V (Vsd / Vdsat 0.106 /
    0.186 V at x_ff_hot_lv, 0.100 / 0.182 V at ss_hot, 0.122 / 0.168 V at x_ff_hot_wcs; 0.22-
    0.37 V against 0.10-0.18 V at tt, ss_cold, ff_hot and the cold crossings), so R4 is lower
    there than the plan's; every row still holds at those corners. The first reading of this
    failure, that M402a carried more than M401, was wrong: M401 carries 2.5 times as much.
    (Operating points: amp_ac decks of ``signoff sim ... amp_ac --schematic --at vin=0.45``
    with an ``op`` and the devices' ids, vds and vdss printed.)

Offset (mapli_amp, design review S6)
------------------------------------

Figures from the schematic: amp_offset without mismatch at the four corners (``--samples 0
--schematic``), offset_sigma (amp_offset, tt, 50 samples, seed 1), amp_ac and local_loop at
the four corners, dac_idd at tt and dac_func at tt and ff_hot (all four for 30).

29. Systematic offset -0.41 / -0.60 / -0.78 / -0.13 mV (tt / ss_cold / ss_hot / ff_hot) with
    the cell as landed. Cause: when Ma went to L = 1.5 um (11) its replica Mab stayed at
    L = 2 um and W/L 16 (Ma: W/L 42.7 at twice the current), so RA sat 13-24 mV above A,
    Mcb1 at a lower Vds than Mc1, and Mc1 gave 33-63 nA more than twice Mcb1's current.
    Attempt 1: Mab a half copy of Ma (32 x 1.5 um, 4 fingers), and the folding sinks
    M104/M105 with Msd at L = 8 um and the same W/L (offset_sigma's second term): 0.12 /
    -0.26 / -0.27 / 0.62 mV, offset_sigma 1.56 -> 1.26 mV, dac_func 0.08 / 0.68 LSB (tt /
    ff_hot). But phase margin 61.1 -> 55.9 deg and gain margin 12.1 -> 10.9 dB (ss_hot,
    150 pF, vin 0.45, where the loop gain runs flat near 0 dB from 2 to 3 MHz); Mab at
    1.5 um alone gave 57.5 deg and 11.1 dB there. Fix: 30.
30. Attempt 2, kept: Mab at L = 2 um with Ma's W/L (42.5 x 2 um, 5 fingers), sinks as in 29.
    0.15 / -0.22 / -0.23 / 0.67 mV; offset_sigma 1.26 mV (seeds 2-4: 1.13, 1.32, 1.50 mV;
    amp_sens table 1.31 mV); phase margin 61.1 deg, gain margin 12.6 dB, dc_gain 86.3 dB,
    ugbw 1.75 MHz (worst of the four corners); local_loop pm 94.3 deg; dac_idd 166.9 uA;
    dac_func 0.11 / 0.27 / 0.27 / 0.72 LSB (four corners). Gate area +501 um2 (sinks and
    Msd +480, Mab +21). The ff_hot figure stays above the plan's 0.4 mV: Mc2c's drain is V1
    (VDD - Vsg of M200) while the replica's Mcb2c sits at NG (two NMOS Vgs); V1 - NG runs
    from -0.16 V (ss_cold) to +0.31 V (ff_hot), and at L = 8 um Mc2c's Vgs still moves by
    ~2 % of its Vds, so C2 sits 6.5 mV above RC there and Mc2 returns 56 nA too much. Shifting Mab's or Mcb2c's density
    by a finger moved all corners together (best found: -0.11 / -0.42 / -0.50 / 0.30 mV);
    Mc2c/Mcb2c at L = 16 um gave 0.56 mV at ff_hot for 4 x their area.
31. Attempt 3: a regulated cascode on Mc2c, so that C2 no longer follows V1. Mc2c at
    32 x 2 um with its gate on a new node NGM, driven by Mrg (gate C2, a 2-finger copy of
    Mcb2 at the same density) through Mrgc (a copy of Mcb2c, gate NG, so Mrg sits at Mcb2's
    Vds), loaded by Mrp (4 fingers of Mcp, gate PG). Systematic 0.15 / 0.05 / 0.02 / 0.31 mV,
    dc_gain 89.0 dB; but phase margin 31.9 deg (ss_hot, 150 pF, vin 0.45) and gain margin
    7.7 dB (ss_cold, 150 pF), and offset_sigma 1.57 mV at seed 1 (seeds 2-4: 1.01, 1.45,
    1.43 mV; the table's terms did not change, the new devices change the draws). Cause:
    the loop's ss_hot shape depends on Mc2c as it is: the same lead at 1-3 MHz appears with
    the small Mc2c on NG and no booster, and the booster on the full-size Mc2c peaked the
    loop gain by 3 dB near 3 MHz; 9 pF on NG, 10 pF on NGM or 1-2 pF on V1 did not restore
    it. Taken out; the cut is 30. Left: such a return needs the loop's compensation
    reworked with it.
32. The offset table took A_VT as a pair's figure, sigma = A_VT / sqrt(2 W L), and its root
    sum of squares (1.11 mV) fell below the 50-sample run (1.56 mV). The kit's statistical
    models draw each device's delvto with A_VT / sqrt(W L) (sg13g2_moslv_mod_mismatch.lib),
    the sqrt(2) between the two figures. Fix: scripts/sens_table.tcl uses the per-device
    sigma, with tests (tests/sens_table.test).

Whole DAC (mapli_dac)
---------------------

33. The pseudo-random sequence (dac_prbs, with no pad capacitance in the bench) stopped with
    "timestep too small" at ff_hot (102.15 us, trouble with node vrefh) and at ss_cold
    (198.15 us, node rst_n), both on an LD edge, with nothing analog moving: the saved
    waveforms show only the muxes switching. ngspice names the first node in its list that
    fails the convergence test (NIconvTest), and VREFH and RST_N are the first nodes after the
    bench's fixed sources; both had no capacitance of their own (VREFH ~1 fF from the top
    unit, RST_N the flops' gates), only 50 Ohm to their source and device charges. Entry 17's
    1 pF at the bench's reference pins hid it for VREFH only. Fix, in the circuit
    (cells/mapli_dac.sp): 2 pF MIM decoupling at each end of the string (VREFH, VREFL) and
    estimated wire loads of 25 fF on the logic inputs (CLK, RST_N, LD, D0..D7). With it
    ff_hot runs the whole sequence; ss_cold still stops, at 189.15 us (the end of an LD edge,
    node vrefh again), so the named node is not the cause, the fix is not complete, and the
    pass at ff_hot may owe as much to the changed time steps as to the capacitance. The
    cold runs (dac_prbs and dac_settle at ss_cold and both slow, cold crossings) also print
    "singular matrix: check node xdut.xcore.xamp.vb4" at the operating point: VB4, the
    amplifier's gate node behind the local loop's rppd break, is the lead to follow. Open.
34. dac_settle at ff_hot, 20 pF (settling_load_ends) stopped with "timestep too small, trouble
    with node vrefh" at the LD edge at 5.95 us once the extracted amplifier was simulated.
    Cause: the extraction's capacitance-only nets (23): a copy of the run with those nets'
    capacitors removed, or with rshunt at 10 GOhm instead of 1 TOhm, ran to the end (gear
    integration did too). Fix: rshunt = 10 GOhm in [spice] options; against 1 TOhm it moved
    dc_gain by 0.02 dB (ff_hot, vin 0.15). The named node was not the cause, as 33 found:
    ngspice names the first node of its list.

36. S10, continued, with the extracted amplifier and failure 35's fix. dac_settle at
    x_ss_cold_hv, 100 pF (make crossings) stopped with "Timestep too small ... trouble with
    node vrefh" at 1.10046 us, 0.46 ns into the falling LD edge; dac_prbs at ss_cold at
    48.1505 us, 0.5 ns into a rising LD edge (a copy run alone to 49 us stopped at the same
    time: a run repeats exactly). A copy of the settle deck with ``set ngdebug`` prints
    "non-convergence, node vrefh is nan": the solution vector is NaN, and ngspice's NaN branch
    of its convergence test does not set the trouble node, so the node it names was never the
    cause (33, 34). Variants of the two failing decks, each run once through the failing edge:
    Sparse in place of KLU, gear in place of trapezoidal integration (with KLU), rshunt 1 TOhm,
    and nodesets from the operating point each ran through it; KLU with pivrel 1e-2 failed at
    the initial time point; Sparse with gear failed at 3.20046 us, in the pseudo-random
    sequence's first CLK edge. A stress copy of the settle deck with 92 LD edges during the
    0-to-255 step ran to the end, with and without 2 fF on every net of the logic. So the stop
    is a rare numerical event in the middle of a logic input's 1 ns edge that moves with any
    perturbation of the run; the logs do not say which device yields the NaN. The
    first CI run of this state then stopped the same way in settling_load_ends at tt, 20 pF
    (6.10038 us, 0.38 ns into the falling LD edge). Attempt: method=gear (second-order gear
    integration) in the [spice] options of every configuration; the three failing decks ran
    to their end with it (x_ss_cold_hv 100 pF settles in 0.96 us, tt 20 pF in 0.78 us, ss_cold
    dac_prbs to 49 us), but the next CI run stopped the same way in dac_func at ss_cold
    (20.30004 us, at the start of an LD edge), a locked row; taken out again. Cause found
    with a trap on the first invalid floating-point operation after the operating point
    (a small preloaded library, not kept in the project, that enables FE_INVALID once
    ngspice prints its initial transient solution), on the tt, 20 pF deck: the first NaN of
    the transient comes from psp103.osdi, a square root of a negative number in JUNCAP2's SRH
    current, wsrhstep = 1 - sqrt(1 - 2 psi* / (vbi - vjsrh)) (JUNCAP200_macrodefs.include).
    The argument is positive in exact arithmetic (the smooth minimum keeps vjsrh below
    vbi - 2 psi*) and rounds below zero only where the rounding of that minimum exceeds its
    margin, at a junction forward bias of order 1e6 V or more, so a Newton iterate had run
    away first; once the iterate is
    NaN the run never recovers, at any time step. What makes an iterate run away in a logic
    edge (most likely a poorly conditioned solve with the pivot order kept from the operating
    point) was not shown, and the NaN is in the kit's model, which the project does not
    change. Mended by 53 (ten-step logic edges).
37. dac_inl in the CI run after failure 35 gave INL 0.12 LSB at tt and 0.20 LSB at ss_cold, a
    bow with its bottom near mid-scale (extracted amplifier), against 0.03 LSB at tt in the
    first landing. Cause: the 10 GOhm that rshunt puts from every node to ground (34): at
    each of the string's taps, its resistors' inner nodes and the switch nodes it draws
    0.15-0.45 V / 10 GOhm, and those currents, fed through the string from both ends, bow the
    tap voltages. The same benches with rshunt 1 TOhm (``signoff sim`` on a copy of
    signoff/mapli.toml, dac_inl at tt and ss_cold): 0.026 and 0.027 LSB, DNL 0.036 and
    0.028 LSB. Attempt: rshunt back to 1 TOhm, the value that failure 23 needed (34's reason
    for 10 GOhm did not hold, 36); the CI run with it then stopped dac_func, a locked row, at
    ss_cold (20.15 us) and ff_hot (20.20 us), each in an LD edge (S10). Back to 10 GOhm, with
    which every locked row is measured; the INL figures of README.md's table stay
    pessimistic by up to 0.17 LSB (the string's own INL is 0.03 LSB at tt and ss_cold).

Logic flow (mapli_logic)
------------------------

38. The flow's hook for each corner's worst slack (flow/corner_slack.tcl) stopped the final
    report with "STA-0562 report_worst_slack -corner is not a known keyword or flag": in
    OpenROAD 26Q2 the timer's corners are scenes and report_worst_slack takes none. Fix: the
    hook writes ``report_checks -path_delay max|min -scenes C -format slack_only`` for each
    corner, and scripts/logic_flow.tcl takes the worst over the path groups and corners and
    checks it against the flow's own finish__timing__setup__ws and __hold__ws.

Logic bench (logic_sim)
-----------------------

39. benches/logic_tb.sv's first cut held RST_N low from time 0 by its declaration's initial
    value. That value makes no falling edge, so the RTL register's
    ``always_ff @(posedge CLK or negedge RST_N)`` never ran: on the RTL every output stayed x
    through reset and the LD-low edges (160 unknown bits, 6 failed checks). Fix: RST_N starts
    unknown and falls at 1 ns, as a power-up reset does.
40. The first tests/logic_sim.test made its stand-in cell folder with tcltest's makeDirectory
    under the name ``cells``. tcltest's temporary folder is the working folder by default,
    here the project's root, so the test wrote into cells/ and cleanupTests then deleted the
    folder with the project's SPICE cells in it. Fix: the test sets its own temporary folder
    under $TMPDIR (configure -tmpdir) and gives its files names of their own.

Whole DAC (mapli_dac), continued
--------------------------------

43. settling_load_ends had no figure: the tt, 20 pF run of dac_settle stopped with "Timestep
    too small ... trouble with node vrefh" at 6.10038 us, in the falling LD edge (S10; 36).
    Gear integration for the whole configuration had moved the stop to dac_func (36), and
    rshunt 1 TOhm likewise (37). Fix: method=gear in dac_settle's own control block only.
    ``signoff sim signoff/mapli.toml dac_settle --corner tt,ss_cold,ss_hot,ff_hot --at
    cload=20p,100p,150p`` (extracted amplifier, 2026-12-25, tree of 78b8d30 with the option):
    all 12 runs reach their end; the tt, 20 pF run settles in 0.78 us; the other 11 give
    what the trapezoidal runs of the CI run of 78b8d30 gave within 0.5 ns (worst 1.2609 us
    against 1.2608 us, ss_hot 100 pF). S10 itself stays open: the same stop can still come in
    any whole-DAC transient with trapezoidal integration (make prbs at ss_cold, 36; the
    crossing x_ss_cold_hv).

44. A CI run of 345e614 ended SIGNOFF FAIL: the fault ava_leg_half's build (make -B layout in
    its copy) stopped with "FileNotFoundError: /tmp/bondpad_code_pre.py" in the kit's KLayout
    PCell library, so no layout was drawn. Cause: the library preprocesses a module into
    tempfile.gettempdir() under a fixed name, reads it and removes it; cb_to_v1's and
    ava_leg_half's redraws ran at once with TMPDIR = /tmp, and one removed the file the other
    was reading. Fix: the Makefile gives each KLayout run a temporary folder of its own
    (TMPDIR from mktemp -d). The CI run of 93e790c had passed with the same faults: the race
    depends on timing.

51. S13, attempt 1: one integration for every whole-DAC transient. benches/tran_options.sp
    holds dac_settle's own setting (method=gear, reltol=1e-4, KLU; 43) and dac_settle,
    dac_func, dac_idd, dac_prbs and the new random walk dac_walk include it in place of their
    own option lines (signoff inlines the include into each run's run.sp: checked in the runs'
    folders). ``signoff sim signoff/mapli.toml dac_func --corner ss_cold`` (commit 9267e56,
    extracted amplifier, 4.5 min) stopped with "Timestep too small; time = 2.03004e-05,
    timestep = 5e-21: trouble with node vrefh", 0.4 ns into the falling LD edge at 20.3 us:
    the stop that 36 met with gear in the configuration's options, so the circuit has not
    changed what gear does there. A copy of the deck with Sparse in place of KLU stopped at
    20.1504 us, 0.4 ns into the rising LD edge (node vrefl). With the trapezoidal rule the
    same deck ends (CI). The walks at tt and ss_cold started with this setting were stopped by
    hand after 6.5 min to free the machine: no result. Not kept.

52. S13, attempt 2: cshunt=1e-17 (0.01 fF from every node to ground) added to attempt 1's
    gear, reltol=1e-4 and KLU, so that no node's row of the Newton matrix falls to rshunt's
    1e-10 S. Probes first, each once (extracted amplifier): dac_func at ss_cold ended
    (worst 0.496 LSB); the trapezoidal rule with cshunt let the tt, 20 pF dac_settle run,
    which stops at 6.10038 us without it (reproduced), end with settle_us 0.7818 us (gear,
    43: 0.78). The kit maintainers' answer to a mixed-signal stop in this kit (thread
    "SG13G2_IOPad ngspice transient trouble with diode instance", IHP-Open-PDK #921:
    reltol=5e-3 vntol=5e-5 abstol=1e-11 rshunt=1e11) was costed against the 0.59 mV band:
    reltol 5e-3 is 2.25 mV at a 0.45 V node, four times the band, so it was not tried;
    vntol 50 uV (0.085 of the band) and abstol 10 pA did the same as cshunt in both probes
    (0.496 LSB; 0.7817 us). Then make prbs at ss_cold with cshunt (commit 2eebe06)
    stopped with "Timestep too small; time = 1.21504e-05 ... trouble with node vrefh", 0.4 ns
    into the rising LD edge at 12.15 us (10 min); the walks at tt and ss_cold and make prbs
    at tt of the same queue were stopped by hand, with no result. Not kept.

53. S13, attempt 3, kept: the cause found, and mended in the decks. A debugging wrapper around
    psp103.osdi's eval (a small library loaded in its place in copies of the deck, not kept
    in the project) printed each time point at which a Newton iterate put any MOS node beyond
    +-5 V. On dac_func at ss_cold (the run of 51, 24.2 us, 54 logic edges) such iterates
    came at CLK, LD and RST edges, never at a D edge alone, 0.4-1.0 ns into the edge, always in
    the standard cells of mapli_logic: the flops' (sg13g2_dfrbpq_1) master-latch and reset
    stack nodes, the muxes' (sg13g2_mux2_1) series nodes and outputs, the decoder's PMOS
    stacks; never at the amplifier's K or M413 nor at the extraction's capacitance-only nets.
    Gear: 9 such time points up to 162.8 V, then at 20.30085 us five muxes' series node
    (between the A1 and select NMOS) at -5.2 V and their outputs at +21 V, and the next
    iterates NaN (36's JUNCAP2 square root): the stop. Gear with cshunt 1e-17: 12 time
    points up to 1764 V, recovered. Trapezoidal: 16 up to 715 V, recovered. These nodes lie
    between devices that are off or switching and carry a fraction of a fF; PSP103 as the kit
    compiles it has no junction-voltage limiting ($limit), so nothing bounds a Newton step
    there, and whether a run survives an edge is luck, which is why every earlier mend only
    moved the stop. The iterates ran away only when ngspice crossed a 1 ns edge in a few long
    steps. Fix: every whole-DAC deck and generator (dac_settle, dac_func by gen_func.tcl,
    dac_idd, dac_prbs by gen_prbs.tcl, dac_walk by gen_walk.tcl, the model bench's step)
    writes each 1 ns logic edge as ten 0.1 ns steps of the same ramp, so that ngspice lands
    every 0.1 ns through it; benches/tran_options.sp holds gear, reltol=1e-4 and KLU, without
    cshunt. The same probe with ten-step edges: no iterate beyond +-5 V anywhere in the run,
    with gear, with gear and cshunt, and with forty steps an edge; its six sampled outputs
    equal the one-step run's to seven digits. With it (commit 0444b58, extracted amplifier)
    every run reached its end: dac_settle at 20, 100 and 150 pF, dac_func, dac_idd and the
    model bench at the four corners, make prbs at the four corners (ss_cold for the first
    time with the extracted amplifier) and the 40-code walk at the four corners; the
    settling figures moved by at most 0.0024 us with reltol 1e-5 and a 0.5 ns maximum step
    (doc/long_runs.rst).

54. S15 and S16: dac_inl gave 0.120 LSB at tt and 0.201 LSB at ss_cold in CI, against the
    string's own 0.03 LSB (37), and took 1,479 s at ss_cold on one thread, CI's long pole, with
    ngspice falling back to gmin stepping at 49 codes of its sweep. The shunt: the deck now sets
    ``option rshunt=1e12`` before its sweeps (``option`` in .control takes effect at the next
    analysis, a deck of two resistors showed it); with the three blocks extracted,
    ``signoff sim signoff/mapli.toml dac_inl`` gave 0.030 LSB at tt (Gray order, below), and on
    the schematic (``--schematic``, no capacitance-only nets) 0.028 LSB. Attempts at the sweep,
    each with ``signoff sim`` or a copy of its run deck:
    (1) bits that move from one code's levels to the next in proportion to a code variable
    swept in eighths (2,041 points; bias and string still schematics): 5 min 49 s at tt and 10
    gmin-stepping episodes; every point took some 25 Newton iterations, and the points where a
    gate's input sat between the rails added episodes;
    (2) codes in binary order, whole steps, with a .nodeset of the decoder's nets at code 0: the
    decoder alone then converges at its first point without gmin stepping (42 iterations; 193
    with gmin stepping without it), the whole circuit did not (singular matrix at the
    amplifier's S1 and at an rhigh's inner node), and 9 episodes remained at tt;
    (3) codes in Gray order, one bit a step, with the 1 TOhm shunt: 4 episodes and 3 min 34 s at
    tt, but 35 episodes in 29 minutes at ss_cold (stopped there); binary order with each code
    held for two points, so that the sweep's predictor starts each code from the last point
    unchanged: 4 at tt, 18 in the first 4 minutes at ss_cold. With the shunt at 10 GOhm, 100
    GOhm or 1 TOhm, four parts of the sweep at ss_cold each met gmin stepping 4 times in their
    first 5 minutes: the shunt is not the cause. The cause is that of 51-53: a Newton iterate in
    the standard cells' stacks runs away when many of their inputs change at once, and PSP103 as
    compiled has no limiting; a DC step has no capacitance to hold it, and the fallback
    rescues the point. Kept: the sweep in eight code ranges at once (scripts/dac_inl.tcl,
    one ngspice each, the points merged and checked where they meet; tests/meas.test), in
    binary order: 11 min 32 s at ss_cold run alone (81 episodes, the longest part 18); in the
    CI run of b20e058 246 / 845 / 214 / 219 s (tt / ss_cold / ss_hot / ff_hot) with 11 / 79 /
    9 / 9 episodes and INL 0.033 / 0.019 / 0.038 / 0.148 LSB. The same code's tap voltage
    from two starting points differs by up to some 10 uV (reltol 1e-4 of 0.3 V is 30 uV), so
    the INL figure carries about 0.01 LSB of numerical spread (at tt: Gray order 0.030, four
    binary parts 0.024, eight parts 0.033 LSB).
    Not met: a sweep with no gmin stepping (signoff/pending, dac_inl_convergence).

Model (model/mapli_dac.va, bench model)
---------------------------------------

41. The first model (code bits through tanh, string tap, tap RC, a slew-limited integrator with
    the pair fitted to amp_ac's GBW, phase margin and phase crossover, closed-loop output
    resistance and offset) settled the full-scale step in 0.48 us at tt against the
    transistors' 1.19 us (settle_error_pct 59.9; ``signoff sim signoff/mapli.toml model
    --corner tt``). Cause: the transistors' step is within 0.1 mV of its final value by
    0.5 us, as the model's is, and then dips by 1.4 mV at 0.9-1.0 us after the edge: the
    damping stage's recovery after its load switch re-closes (failure 28, S2). The same dip is
    in the amplifier's own step (amp.sp: -1.42 mV at 0.9 us), so it belongs to the
    amplifier's large signal, which no small-signal figure predicts. Attempt 2: a recovery
    term driven while the dominant stage slews, through two lags: its bump peaks too early and
    decays too slowly whatever the time constant (0.4-0.6 us), so it could match the settling
    time only by a wrong shape. Attempt 3: a hold that the slew sets and that runs down in a
    time td, adding an input-referred bump a (4 h (1 - h))^k as it passes 1/2, with a, td and
    k fitted to the peak, peak time and half-width of the amplifier's error after the model
    alone settles: tt 0.74 %, but at ss_cold, ss_hot and ff_hot (20.4, 47.4 and 61.8 %) that
    window held the amplifier's large-signal ringing (ss_hot: +24.8 mV at 0.4 us, ff_hot
    +9.8 mV at 0.3 us), not the last bump, and the fit ran away (k up to 1.6e6). A fourth
    reading, the amplifier's last error lobe, broke where the waveform's small ringing
    changes the sign of the error inside a slow decay (ava_leg_half's falling step at tt:
    a "lobe" of 0.6 mV and 26 ns). Kept: the same bump, its height the amplifier's largest
    error between the time the model alone settles and the time the amplifier settles, its
    width such that it falls from there to 0.59 mV by that time, and its delay found by
    bisection so that the model's step of the amplifier settles when amp.sp's step does
    (scripts/model.tcl, recovery). With it: 0.009 / 0.23 / 0.12 / 0.11 % (tt / ss_cold /
    ss_hot / ff_hot). The two-point pair fit gave ava_leg_half a pair with zeta 0.096 and a
    model that oscillated where the transistors settle (phase margin 87.8 deg but gain margin
    7.4 dB at tt); the fit now adds a zero ahead of the pair, set so that the model's gain
    margin is the amplifier's (scripts/model_fit.tcl, loop_fit), where the pair alone gives
    less. The model bench prints settle_model_plain_us, the model's DAC step without the
    bump, beside settle_model_us. What the row then compares is the assembled model (string,
    tap impedance, logic, and the amplifier as fitted) with the whole DAC on transistors; the
    amplifier's late recovery itself is fitted, not predicted.

Planted faults
--------------

42. The specification's model-moving fault is Ma's current source (Mc1) at a quarter size.
    With Mc1 alone at a quarter (schematic, tt) the replica still returns 2 x Mcb1's current
    through Mc2, 17 uA more than Ma brings into V1, and V1 falls to 0.08 V: the amplifier has
    no working point (loop gain -145 dB at 1 Hz), so no model can be fitted. With Mc1 and its
    replica Mcb1 both at a quarter, phase margin -35.7 deg (tt, 20 pF, vin 0.45) and 2.6 deg
    at 100 pF, vin 0.3, where no step settles in the model bench's window. The fault kept is
    the same slip at half size (Mc1 2 of its 4 units, Mcb1 1 of its 2; tests/faults/
    ava_leg_half.patch): phase margin 39.2 deg (ss_hot, 150 pF, vin 0.45; schematic), gain
    margin 4.6 dB, ugbw 2.10 MHz at tt (1.98 without), so the model's fitted GBW moves and its
    step can still be fitted.

Layout and extraction (mapli_taps)
----------------------------------

48. The first drawn tap array (``signoff run signoff/mapli_taps.toml --only drc,lvs``) failed
    LVS: VREFH and VREFL shorted to VSS, and every tap switch's drain shorted to its source.
    Cause: layout/prims.py's res() runs each end's Metal1 1.1 um out beyond the resistor (the
    lower end to the left, the upper end to the right); the tile had the switch beside the
    unit at the bars' height, so the unit's lower run-out lay under the switch's drain strip,
    and a row's last unit ran out into the dummy switch of the ring (on VSS). Fix: the switch
    sits 0.19 um above the lower run-out, which reaches its source bar through Metal2, and the
    upper run-out of each unit is the join to the next unit's switch source, so the row needs
    no strap of its own; the dummies are the PCell alone (no run-outs), and the dummy where a
    row's last unit runs out has no switch. Then LVS: 530 devices and 36 ports match.
49. The same first layout had two DRC errors: M2.b (0.21 um) between a VSS via stack to a
    MIM's Metal5 plate and a dummy switch's source bar, and Pin.f_M4 at each COL label (its
    0.4 um pin on a 0.3 um Metal4 line). Fix: the MIMs' VSS arms at a height midway between
    the dummies' source and drain bars; the COL lines 0.4 um wide.
50. With the extracted tap array in the whole DAC (a copy of signoff/mapli.toml that gives
    mapli_taps its layout, outside the project; ``signoff sim ... dac_settle --corner tt``),
    the 100 pF run stopped with "Timestep too small ... trouble with node vrefh" at
    6.10049 us, in the falling LD edge; the 20 pF and 150 pF runs reached their end (0.78 and
    1.13 us, as on the schematic). The extraction adds 324 capacitance-only nets (each rhigh's
    body) and 5,637 wiring capacitors. The stop has the signature of S10 (36, 43): a rare
    numerical event in a logic edge that moves with any perturbation of the run. Mended by 53
    (ten-step logic edges): with signoff/mapli.toml giving mapli_bias and mapli_taps their
    layouts, ``signoff sim signoff/mapli.toml dac_settle dac_func --corner tt`` reached the end
    of every run (settling 1.238 us at 100 pF, 0.790 at 20 pF, 1.185 at 150 pF; dac_func
    0.106 LSB).

Amplifier at five corners (mapli_amp, design review S23, S25)
-------------------------------------------------------------

Figures from amp_ac on the extracted amplifier (``signoff sim signoff/mapli.toml amp_ac``)
unless a line says schematic; operating points from the same decks with an ``op`` and the
devices' ids, vds and vdss printed.

55. Fifth corner, ff_hot_lv (ff, 1.08 V, 125 C, fast passives), 150 pF, vin 0.45: phase
    margin 28.1 deg, gain margin 8.7 dB (27.6 deg and 7.8 dB on the schematic), against
    49.9 deg at ff_hot. Cause: V4's operating point. The local loop holds V4 at VM (0.45 VDD)
    plus its pair's imbalance: the tail (M407, four VBN units) carries 21.5 uA there, M404 only
    M402b's current over 12 (2.4 uA), so M405 takes 19 uA and V4 sits 0.18 V above VM, at
    0.668 V. Y4 is VBPC + Vsg(M402c), 0.765 V, so the cascode M402c is left 0.097 V against a
    Vdsat of 0.19 V: in triode, R4 falls and the damping stage stops damping the nondominant
    pair. What moved between the two bias cells (failure 35's operating point, with the
    earlier bias cell, against now): M402a, a VBP copy, carries 8.8 uA against 7.4 uA, so the
    drawn cell's current is about 19 % higher there; M401, M301's half-width copy, carries
    35 uA against 27 uA and M402b 26.1 uA against 19.7 uA, through a cascode already in triode
    (Vsd 0.106 V then): a third more current through it at a lower Vsd. At ff_hot (1.32 V) the
    same currents leave M402c 0.2 V and ff_hot kept its margin. At 125 C
    and 1.08 V V4 has a window of only 0.49-0.60 V between M401c's and M402c's saturation.
    Fix: VM = 0.38 VDD (Rm1 16 x 7.74 um, Rm2 16 x 4.74 um), V4 0.48-0.70 V over the five
    corners and codes. Extracted, five corners, 20-150 pF, vin 0.15-0.45: worst phase margin
    49.6 deg (ff_hot, 150 pF, vin 0.3; 49.9 before), 53.8 deg at ff_hot_lv; gain margin
    12.3 dB worst (tt, 150 pF); local_loop_pm 72.8 deg worst (ff_hot). Tried on the way:
    VM = 0.35 VDD (schematic 52.3 deg at ff_hot_lv, but M401c at its Vdsat at ss_hot, vin
    0.15); the error pair four times as wide (64/4 um, weak inversion, imbalance about 0.1 V:
    schematic 50.6 deg at ff_hot_lv, 47.1 at ff_hot, but extracted 45.7 deg at ff_hot: its gate
    and wiring on V4); VM at 0.40 and 0.42 VDD with that pair moved ff_hot by 0.1 deg. Not
    done: tying the damping stage's load to a copy of M401's current; a copy that follows V2
    at the loop's frequencies subtracts from gm4 itself, so it needs a filter below the
    crossover.
56. Bandwidth (ugbw_2mhz, S22), attempt 1: the tail step of S22 alone, M101 five units
    (12.5 uA), Ca 7 pF, the class-AB current kept. Extracted, 20-150 pF, vin 0.15-0.45: ugbw
    (100 pF) 1.82 MHz at ss_cold and 1.94 MHz at ss_hot (1.51 and 1.70 before); phase margin
    44.8 deg at ff_hot, 150 pF (49.6 before), 47.6 deg at ff_hot_lv; gain margin 9.5 dB at tt,
    150 pF (12.3 before). Six units on the schematic: 2.08 MHz at ss_cold but 43.1 deg at
    ff_hot and 9.1 dB at ss_cold, 100 pF. Cause: at ss_cold the tail carries least (5.9 uA
    with four units) and the pair is weakly inverted (gm/Id 26 /V), so GBW there follows the
    tail; at ff_hot the tail carries 18 uA and the crossover moves toward the nondominant pair.
    The gain margin fell because the cascode branch dropped from 5 to 2.5 uA with the sinks
    left at 10 uA. Dropped: both margins broken, 2 MHz not reached.
57. Attempt 2, kept: room for the phase margin from the NMOS cascodes M106/M107, whose
    16 x 4 um gates put about 0.34 pF on F1/F2, a pole near the crossover with the cascode's
    gm. At 8 x 2 um (the same W/L), with four tail units (schematic): ff_hot 47.6 -> 50.7 deg,
    ss_cold's gain margin 13.7 -> 16.0 dB. With that room: tail six units (15 uA); folding
    sinks 12.5 uA (Msd 12.8 um, 2.5:1), so that the cascode branch stays at 5 uA; Cb 5 -> 7 pF
    (about +1.5 deg at ff_hot; Cb is now Ca's size, no longer below it). Extracted: ugbw
    2.03 MHz at ss_cold, 2.10 MHz at ss_hot; phase margin 48.4 deg at ff_hot, 150 pF, 51.4 deg
    at ff_hot_lv; gain margin 11.5 dB worst (ss_cold, 20 pF, vin 0.45); dc_gain 84.5 dB;
    local_loop_pm 80.9 deg; offset_sigma 1.10 mV; dac_idd 185.6 uA at tt (179.1 before);
    settling at most 1.28 us (five corners, 20/100/150 pF); area 27,413 um2. The falling step's
    undershoot grew (ss_cold 150 pF 25 -> 87 mV; ss_hot 150 pF 75 -> 105 mV); no row holds it.
    Tried on the way (schematic): Ca 6 pF in place of the tail (-6.3 deg at ff_hot for +15 %
    GBW); Ma's leg +25 % (ff_hot 41.3 deg); M501 seven units (+4 deg, about +10 uA); Mc2c and
    Mcb2c at half W and L (+2.5 % ugbw, +1 deg, offset worse); M110/M111 8 x 1 um (gain
    margin 5 dB at 20 pF); M401 at two thirds (27 deg at ff_hot_lv); NMOS cascodes 4 x 1 um
    (dc_gain 80.4 dB). A tail fed from VBN would not spread less (VBN spans 2.66:1 over the
    corners, VBP 3.02:1).
58. Attempt 3: attempt 2 with the sinks at 15 uA (Msb 6 um, Msd 8 um, 4:1) and Ca 6.6 pF.
    Extracted: ugbw 2.09 / 2.04 MHz (ss_cold / ss_hot), phase margin 50.0 deg at ff_hot and
    54.1 deg at ff_hot_lv; but dc_gain 76.3 dB at ff_hot_lv, vin 0.15 (the sinks in triode
    there: Vds 0.233 V against Vdsat 0.273 V) and gain margin 8.5 dB at ss_cold, 20 pF.
    Dropped; 57 is kept.
59. Systematic offset (S6, S19), attempt 4 (after 29-31): the replica return held at a copy of
    V1. An ideal stand-in first found the cause: with the drains of the replica's Mab and
    Mcb2c forced to V1 the offset fell to about 0.035 mV at every corner; both error terms (Mc2's,
    C2 - RC, and Mc1's, A - RA, the latter -0.25 mV at ss_hot) come from those drains sitting
    at NG rather than at V1. Circuit: Mab and Mcb2c (7 of Mc2c's 8 um fingers) drain to a new
    node RV; Mg, a PMOS common gate (8/2 um), takes 1/8 of the replica from RV into RC, so RV
    is low-impedance and Mcb2 still carries the whole replica; V1C from an M200 copy (Mx1),
    V1G (Mg's gate) from an Mg copy (Mx2), the leg's sink a VBN copy; an OTA (PMOS pair,
    NMOS mirror) compares RV with V1C and drives NG. The new devices stand last in the
    subcircuit so that the schematic's mismatch draws of the others stay as they were (in the
    middle of the netlist the draws reshuffled: 1.46 mV at seed 1, as in 31); equal finger
    widths for Mg/Mx2 and Mcb2c/Mc2c (the kit's PSP gives an 8 um and a 32 um single finger
    current densities up to 8 times apart at low density). First form, the OTA's tail one
    VBP unit (about 2.5 uA): schematic 0.08 / 0.11 / 0.09 / 0.04 / 0.03 mV (tt / ss_cold /
    ss_hot / ff_hot / ff_hot_lv), but the replica loop crossed at about 3.4 MHz, inside the
    main loop's band: phase margin at 150 pF 42.0 deg (ff_hot), 43.1 (ss_hot), 44.7
    (ff_hot_lv). Dropped.
60. Attempt 5: a slow OTA, tail 1/8 um (0.11-0.33 uA). Schematic 0.05 / 0.10 / 0.01 / -0.14 /
    -0.15 mV; phase margin at least 50.1 deg, gain margin 11.2 dB, dc_gain 83.0 dB; the
    sensitivity table's root sum of squares 1.41 mV as before. But the falling step settled
    0.1-0.27 us later (ss_cold 150 pF 1.44 us against 1.34): C2 drags NG through Mc2c's
    5.2 pF of Cgs, which disturbs Mcb2c, RV swings and the slow OTA integrates it. 5-15 pF on
    NG restored the settling but left the gain margin at 9.5 dB (tt, 150 pF); half or a quarter
    of the OTA's current settled worse, and at 50-90 nA the ss_cold operating point railed;
    Mg at a quarter of the replica gave 0.38 mV at ss_hot. Dropped.
61. Attempt 6, kept: the OTA's tail 2/8 um (0.21-0.62 uA): the replica loop has 48-55 dB of
    gain and crosses at 0.5-1.1 MHz, its phase margin at least 68 deg at 20 pF. Merged with 57,
    and with the V1 copy leg at one VBN unit (Mx1 1.2 um, Mx2 two fingers; at two units the
    supply current was 191.4 uA at tt, over the 190 uA aim): systematic offset 0.070 / 0.095 /
    0.026 / -0.074 / -0.098 mV (tt / ss_cold / ss_hot / ff_hot / ff_hot_lv, extracted),
    against 0.15 / -0.24 / -0.46 / 0.58 / 0.04 before; phase margin 51.6 deg worst (ff_hot,
    150 pF), gain margin 12.1 dB worst (ss_cold, 20 pF), ugbw 2.05 MHz (ss_cold), dc_gain
    84.5 dB, local_loop_pm 81.0 deg, dac_idd 188.3 uA (all extracted, five corners). Area
    29,243 um2 (26,638 um2 before 57 and this).

Recovery, second pass (mapli_amp, design review S18, S21)
---------------------------------------------------------

Figures from dac_settle on the schematic (``signoff sim signoff/mapli.toml dac_settle
--schematic``), on the amplifier of commit a331832 (failure 55's fix, before 57 and 61;
settle_us to 0.59 mV, the rising and falling steps' figures as rise / fall),
with the node voltages and device currents of the same decks saved for the waveforms. Before
this pass, schematic: tt 100 pF 1.118 us (rise 1.118, fall 0.808), ss_hot 150 pF 1.383 us (rise
1.194, fall 1.383); over the five corners and 20 / 100 / 150 pF worst 1.383 us (ss_hot 150 pF),
v4_out_us worst 0.544 us (ss_cold 150 pF).

62. Cause of S18's tail, from the waveforms: not the re-closing alone. On the rising step
    I(M401) falls from 28 uA to ~4 uA in ~50 ns (tt; 47 uA in ~130 ns at ss_hot), while the
    load follows only through the local loop; M413 opened at the fixed threshold (1.5 units,
    ~3.75 uA at tt) after the load had run 15-22 uA above I(M401) for ~0.1 us. That pumped
    1.4-1.7 pC into Cb: V4 - V2 went from 0.125 to 0.40 V at tt (0.07 to 0.41 V at ss_hot),
    against a final 0.22 V (0.19 V). After the switch re-closed the local loop, weak at code
    255 (M402b 0.5-3 uA), drained that charge over ~0.5 us: 2-10 uA through Cb into V2, the
    1.5-1.7 mV tail at OUT. Attempt 1 (63): cut the load relative to M401's own recent
    current. Attempt 2: at the switch's re-closing, the load restarted from a copy of M401's
    current through the loop's diode: a PMOS switch gated by K (filtered, ~50 ns) in series with
    M406's drain, and an NMOS copy of I(M401)/12 (gate V2) into VB4A through an NMOS diode,
    with a PMOS mirror of the averaged current on the same node so that the copy also fed the
    load forward when I(M401) ran 1.5-3 times above its average. With the copy the re-closing
    lost its snap: K hovered at 0.5-1.0 V for 0.2-0.4 us with M413 half on, the copy short of
    I(M401), V4 drained by 2-5 uA, then the pair came back with V4 off its target and a
    35-55 uA load pulse: tt 100 pF 1.59 us (K 0.4 us at 1 V); with the series switch 4/0.5 um
    the pair's current was capped at ~3 uA by its 0.5 V of Vsg (VB4A at 0.6 V, ss_hot) and V4
    stayed at 0.28 V after the falling step (no settle); with it 40/0.15 um and the average
    over 0.18 us, 1.128 / 1.189 us rise (tt 100 / ss_hot 150 pF), 1.356 us fall; with the
    forward feed 0.909 us rise at tt, 1.43 us fall at ss_hot. Attempt 3: a controlled slope at
    re-closing: a second switch in series with M413 on K itself (fast to open) and M413 on K
    through an RC of 45-90 ns (slow to close): ss_hot 150 pF rise 1.32-1.41 us against 1.11 us
    with attempt 1 alone, since V4 drained over M401's current while the load ramped in.
63. Attempt 1 as completed: the switch's threshold relative to M401's own averaged current, and
    the load restarted from a copy of M401's current (on the amplifier of commit a331832, before
    57 and 61: M409-M414). M411 (half a finger of M401, cascoded by M411c at VBNC so that it
    sits at M401's Vds) copies I(M401)/6 into the PMOS diode M412 (KR); M410r, 2 x M412 through
    Rf (rhigh, ~0.5 MOhm) and Cf (1 pF), pulls K up with I(M401)/3 averaged over ~0.5 us against
    M409's 2/3 I(M401); M410 is now a quarter unit that only holds K up when nothing flows. K
    crosses VDD/2 45 ns earlier than before (I(M401) at 4.3 uA at tt, 12 uA at ss_hot, against
    1.0 and 2.6 uA), with V4 - V2 at 0.22-0.25 V against 0.38 V. M414 (6 x M412, gate KR,
    unfiltered) feeds YL with a copy of I(M401): with M413 closed it only shares M413's current
    (YL a few mV below VDD; amp_ac and local_loop unchanged, see below); with M413 open the load
    is min(M402a + M402b, I(M401)). Without M414 (the relative cut alone) the 20 pF steps
    failed: M401 does not turn off there, it sat at 5 uA below half its average, the switch
    stayed open ~0.5 us while M401 drained V4, and the load came back as a 70 uA pulse: tt 20 pF
    1.40 us (overshoot 60 mV, v4_out_us 0.67), ss_cold 20 pF 2.00 us (v4_out_us 1.35). Without
    the cascode M411c, M411's drain at KR gave a copy up to 5 times I(M401) in the hold
    (short-channel DIBL at 0.15 um): ss_hot 150 pF rise 1.157 us. A bleed of a quarter unit at
    KR (less copy at low current) made it worse (ss_hot 150 pF rise 1.215, ss_cold 150 pF 1.238
    us). Left in the kept form: in the hold M414 still gives ~1.3 uA with M401 off (tt), because
    Rf charges Cf from KR through M412 (KR rises when M411 stops, KF lags), so V4 - V2 creeps
    from 0.22 to 0.33 V (tt) and 0.50-0.56 V (ff_hot_lv); a separate diode leg for the average
    (M416/M416c/M417, a second half finger, +3.3 uA at code 128) removes it: rise 0.676 / 1.132
    / 0.890 us at tt 100 pF / ss_hot 150 pF / ff_hot_lv 150 pF (0.662 / 1.163 / 0.954 without),
    three runs only, not kept since the falling step sets settle_us there. Figures, five
    corners, 20 / 100 / 150 pF, settle_us (rise / fall), before -> after: tt 0.737 / 1.118 /
    1.101 -> 0.740 / 0.800 / 0.839 (rise 0.740 / 0.662 / 0.647); ss_cold 0.931 / 1.301 / 1.336
    -> 0.946 / 1.083 / 1.169 (rise 0.946 / 0.899 / 0.938); ss_hot 0.747 / 1.175 / 1.383 -> 0.747
    / 0.999 / 1.387 (rise 0.747 / 0.695 / 1.163); ff_hot 0.459 / 0.820 / 0.906 -> 0.458 / 0.498
    / 0.880 (rise 0.445 / 0.498 / 0.776); ff_hot_lv 0.466 / 0.828 / 0.907 -> 0.463 / 0.766 /
    0.954 (rise 0.408 / 0.713 / 0.954). v4_out_us worst 0.535 us (ss_cold 150 pF; 0.544 before).
    amp_ac and local_loop at the five corners (schematic): phase margin worst 47.44 deg (ff_hot
    150 pF, vin 0.3; 47.64 before), gain margin worst 11.47 dB (11.44), local_loop_pm worst
    74.24 deg (74.26), dc_gain and ugbw unchanged to 0.01 dB and 0.01 MHz. dac_idd at tt 184.9
    uA (179.1 before; M410r and M411 carry I(M401)/3 and /6). dac_func at tt 0.135 LSB,
    amp_offset without mismatch at the five corners and function_walk (0.135 / 0.407 LSB, tt /
    ss_cold) unchanged; the walk's slowest step (runs/walk.toml, schematic) 0.798 us at tt (rise
    0.772; 1.059 before) and 1.081 us at ss_cold (rise 0.831; 1.252 before); bias_startup 1.47 /
    2.11 us at tt / ss_cold (1.11 / 1.97 before; limit 10 us). Still short of S18's aims: the
    rising step meets 0.8 us except at ss_cold (0.90-0.95 us), ss_hot 150 pF (1.16 us, the main
    loop's own 45 mV overshoot and a +3 mV return after the switch re-closes with V4 below its
    target) and ff_hot_lv 150 pF (0.95 us; 0.82 before: I(M401) falls from 60 uA in ~50 ns,
    faster than K rises, and the copy in the hold runs above I(M401): V4 - V2 0.56 V against
    0.29 V final); the falling step, untouched, now sets settle_us at most corners (ss_hot 150
    pF 1.39 us: V2's rise is held by Cb's Miller charge while the load lags M401's rise to 120
    uA, then the main loop rings). Not drawn: layout/mapli_amp.py has none of M410r-M414, M411c,
    Rf, Cf (Cf 26 x 26 um MIM, Rf 160 um of rhigh).
64. Not merged. 63's circuit was made on the amplifier before the bandwidth step (57) and the
    replica loop (61), which landed first. It adds about 5.8 uA at tt (184.9 against 179.1 uA
    on its base), and the merged amplifier already draws 188.3 uA against the 190 uA aim; it
    leaves the worst settle_us where it was (1.387 us, ss_hot 150 pF, the falling step); and
    its Cf (a 26 x 26 um MIM) and Rf (160 um of rhigh) are not drawn, on a block already over
    its area aim. S18's 0.8 us stays open (signoff/pending, recovery_aims) with 63 as the
    direction for the rising step: the load cut relative to M401's own averaged current and
    restarted from a copy of it, at a supply current that the aim leaves room for. The falling
    step needs its own mend: the load must follow M401's rise to 120 uA (ss_hot 150 pF).

Start-up with the replica loop (mapli_bias loaded by mapli_amp)
---------------------------------------------------------------

65. bias_startup's start_us (the bias cell's supply current back within 2 % of its operating
    point after a 1 us ramp) rose from 1.19 / 2.29 us (tt / ss_cold, CI run of b20e058) to
    3.95 / 5.91 us with the amplifier of 57 and 61 (``signoff sim signoff/mapli.toml
    bias_startup --corner tt,ss_cold``, extracted), and to 3.7-5.3 us at the crossings; 1.75 us
    at most with 57 alone. The waveform of the cell's current: at its value by about 2.7 us,
    then a dip of more than 2 % at about 4.5 us (tt) and 6.3-6.9 us (ss_cold): the replica
    loop's OTA, on a 0.2-0.6 uA tail, comes up last, and its output NG (Mc2c's and Mcb2c's
    gates, about 10 pF) swings the amplifier's inner nodes, which kick the bias lines through
    the devices' gate-drain capacitance. Within the 10 us limit and not mended here; the
    power-down mode's wake-up (at most 5 us, planned) will see the same late settling and
    needs the OTA's start either faster or held near its operating point.


Model fit and plots at five corners
-----------------------------------

66. The model bench stopped at ff_hot_lv (``signoff sim signoff/mapli.toml model --corner
    ff_hot_lv``) with "pair_fit: no damped pair fits (zeta -6.3e-12)", leaving model_settling
    and thd_model without a value there; after the 15 uA tail (57) it stopped at ff_hot as well.
    Cause: scripts/model_fit.tcl's loop_fit fits the loop (GBW, phase margin, -180 deg
    frequency) with a pair and, where the pair alone gives less gain margin than the
    transistors' loop, searches a zero from FU / 2 up. At ff_hot_lv (100 pF) the pair alone
    fell 0.09 dB short (17.56 against 17.64 dB), and a zero at FU / 2 leaves no damped pair,
    so the search's low end raised the error; at ff_hot with the 15 uA tail the loop's gain
    margin (23.0 dB) was beyond any zero. Fix: the search starts at the lowest zero from FU / 2
    up (0.02 decade steps) that still leaves a damped pair, and where no zero reaches the
    margin the pair without a zero is kept with its smaller margin. Tests zero-4 (ff_hot_lv's
    figures at full precision: the rounded ones let the old search pass), zero-2c and zero-2d
    (tests/model_fit.test). CI run of 6c9102f: model_settling 0.40 / 0.15 / 0.009 / 0.80 /
    1.48 % at the five corners.
67. ``make plots`` on the CI run's folders stopped with "dac_inl/ff_hot/post.log: missing
    file": dac_inl became a command bench (scripts/dac_inl.tcl) when its sweep was split, so its
    figures are in command.log, and the INL plot still read post.log; the datasheet's plots had
    not been drawn since. Fix: the plot reads post.log where there is one, else command.log; the
    plots test's ss_cold INL run writes command.log.


Slow and hot with fast passives (make crossings, x_ss_hot_bcs)
---------------------------------------------------------------

68. x_ss_hot_bcs (ss transistors, bcs passives, 1.08 V, 125 C), added to runs/crossings.toml
    for this case: phase margin 21.4 deg (150 pF, vin 0.45; 34.9 deg at 100 pF), open-loop
    gain 72.4 dB (vin 0.15), the local loop 37.0 deg at 150 pF (52.9 at 100 pF) and the rising
    full-scale step at 150 pF settled in 3.16 us, with 72 mV of overshoot (extracted, ``signoff
    sim runs/crossings.toml amp_ac local_loop dac_settle --corner x_ss_hot_bcs``). No crossing
    had paired slow transistors with fast passives when hot. Cause: headroom under V1. The
    bias cell's unit current goes as 1/(mu R^2): 4.67 uA there against 2.49 uA at tt, into
    slow devices at the low supply. V1 = VDD - Vsg(M200) fell to 0.47 V, and neither NMOS stack
    under it fitted. The folding cascode M107 over its sink M105: VBNC (a cascode copy's Vgs
    over a triode device, whose drop grows as I / mu) rose to 0.72 V and held F2 at 0.33 V
    against the sink's Vdsat of 0.26 V, leaving M107 0.14 V against 0.22 V. Ava's return Mc2c
    over Mc2: C2 = Vgs(Mcb2) 0.36 V, Mc2c at 0.12 V against 0.22 V. V1's resistance fell from
    3.0 MOhm (tt) to 225 kOhm and the first stage's gain from 51 to 30 dB; with Mc2c in triode
    its gate NG and its source C2 loaded V1, and the nondominant pair moved into the crossover
    (widening Mc2 alone, which brought Mc2c near its Vdsat, gave back 26 deg, schematic). V1
    cannot rise instead: at ff_hot Ma (gate at VBPC) and M111 are at their Vdsat with V1 where
    it is (M200 and M501 1.5 times as wide: 37 deg at x_ss_hot_bcs but 27.5 deg at ff_hot,
    schematic). Fix, on the NMOS side: Mc2 and
    Mcb2 twice as wide (W/L 16 at L = 8 um; C2 0.29 V there), Mc2c and Mcb2c at L = 4 um (W/L
    32, Vdsat 0.18 V), and the folding cascodes at 8 x 1 um (W/L 8) on a gate of their own,
    VCF: a diode of four 1.2 x 2 um devices in series at 13 times their current density, fed
    by half a VBP unit, which follows the overdrives with the current and puts F1/F2 14-50 mV
    above the sinks' Vdsat at every corner and crossing. Tried on the way (schematic,
    x_ss_hot_bcs, 150 pF): Mc2 widened alone, 47 deg and 76.7 dB; with Mc2c at L = 4 um,
    61 deg and 78 dB (M107 still in triode); VCF with the cascodes at 16 x 2 um, 85 dB but
    1 dB less gain margin at the cold corners (their gate on F1/F2); Mc2c 1.5 times as wide at
    L = 8 um in place of L = 4 um, 62 deg but 10.2-10.4 dB of gain margin at the cold
    crossings; one 1.2 x 8 um device for the VCF diode, F2 from 20 mV under the sinks' Vdsat
    (ss_cold) to 30 mV over it (ff_hot). Extracted after the fix: x_ss_hot_bcs 63.5 deg,
    84.4 dB, gain margin 11.5 dB, the local loop 80.0 deg at 150 pF, settling 1.03 / 1.14 us
    (100 / 150 pF); every row met at the five locked corners and the other four crossings
    (README.md, doc/crossings.rst). Costs: 1 uA of supply current at tt, 220 um2 of area, about
    2 dB of open-loop gain at the fast corners (the 1 um and 4 um cascodes' lower output
    resistance; 82.3 dB at ff_hot_lv), and M107 still at its Vdsat at x_ss_hot_bcs (0.18 V).
69. Drawing 68's amplifier, layout/mapli_amp.py stopped twice. First, VCF's diode as one
    0.3 x 2 um device (the schematic's first sizing) cannot be drawn: the shared MOS primitive
    (layout/prims.py) needs fingers of 1.12 um or more for its two bars; fix in the schematic,
    four 1.2 x 2 um devices in series (same W/L, F1/F2 14-50 mV above the sinks' Vdsat). Then
    "no room for a stub" of VBN (Mxs's gate) and of NG (Mql2's drain): with Mc2 twice as long
    and Mc2c half as long, the rows' new contents put the OTA's narrow terminals where the
    nearest row's Metal5 stubs leave less than 0.62 um to them. Fix: the middle row holds the local
    loop's devices, the OTA's NMOS and Mc2c/Mcb2c, the far row Mc2/Mcb2 alone (few terminals,
    long bars), and a 3 um gap before Mxs (1.5 to 5 um all drew; 3 um is mid-range). DRC, LVS
    and extraction pass (signoff/mapli_amp.toml, CI run of 6788c24).
