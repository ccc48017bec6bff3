Design review findings
======================

The plan was reviewed before design; the findings R1..R9 and their fixes are carried into the
circuits and benches below. S1 is a later case on the start-up bench; S2..S10 come from the
review of the first landing; S11..S12 from the model's; S13..S19 from the review of the model,
logic and datasheet landing; S20-S30 from the reviews of the drawn blocks and of the plan for
the macro, the five corners and the 3.3 V variant; S31 from a crossing. "Covered by" names the bench or row that runs the case; the
status is that of the runs recorded in README.md (the amplifier, bias cell and tap array from
their extracted layouts, the logic as its synthesised netlist).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Unity gain at 20 pF: the V2 pole (gm4/C2) below the nondominant pair gives a second
       0 dB crossing with negative margin while the first crossing reads ~100 deg.
     - serious
     - M401 at ~20 uA (gm4 ~0.42 mS); Ca 7 pF > Cb 5 pF; phase margin taken as the worst over
       every 0 dB crossing (scripts/meas.tcl, tested with a second crossing).
     - phase_margin at 20/50/100/150 pF, three vin, four corners (amp_ac, post_loop.tcl);
       amp_ac also prints gain_margin_db. Small-step transient at 20 pF: the 20 pF runs of
       dac_settle (settling_load_ends). Met.
   * - R2
     - Offset: Ma's current sources referred through gm1; Mc2's Vds not replicated, so V1's
       move across corners gives 2-4 mV at ff_hot.
     - serious
     - Folding sinks from their own long-L diode; Mc1 and the replica from one leg; Mc2 a
       self-biased cascode mirror of the replica, so Mc2 and Mcb2 sit at equal Vds at every
       corner; replica at half current. Offset terms listed in mapli_amp's header.
     - offset_sigma (amp_offset, 50 fixed-seed samples); amp_offset without mismatch at every
       corner (systematic); function_tt and function_corners. The per-device delvto table for
       the datasheet is not made yet.
   * - R3
     - After a full-scale step V4 runs to a rail, M401 leaves saturation and the damping
       stage stops damping until a slow local loop re-centres it.
     - serious
     - M401 and M402 cascoded (R4 ~ 1 MOhm) so that the local loop keeps 30-40 dB with V4 as
       its dominant pole; clamp on V4's low side; loop range 0-40 uA.
     - local_loop_pm (local_loop at vin 0.15 and 0.45, Middlebrook probe); dac_settle prints
       v4_out_us; the project's row settling_load_ends (20 pF and 150 pF, every corner).
       After S2's repair (below), V4 leaves its window (0.324-0.694 x VDD) for at most
       0.59 us after a full-scale step (ss_hot, 150 pF; aim 0.3 us, S2's 0.5 us): still open;
       settling meets 1.5 us at every corner and load (extracted amplifier).
   * - R4
     - dac_idd as first written: a delivering source's current is negative, so any current
       passed "max 300"; with the clock stopped after reset the code was 0, not 128.
     - serious
     - idd_ua = mean of -(I(VDD)+I(VDDD)) - V(OUT)/25k over 2-7 us after one LD edge loads
       code 128; a result <= 0 is an error.
     - supply_current (dac_idd, which also stops unless OUT sits at code 128's level: a copy
       with D7 never set failed); tests/meas.test checks the measure with a known current both
       ways round (the flipped sign fails) and with an unequal time grid.
   * - R5
     - ff_hot: VDD - V1 too small for stage 1's cascode mirror.
     - serious
     - M200 and M501 at W/L 8, L = 0.5 um: VDD - V1 = 0.48 V at ff_hot, 0.52 V at tt.
     - amp_ac prints vdd_minus_v1 at every corner; dc_gain and function_corners at ff_hot.
   * - R6
     - Long-L switches leak at ff_hot into the selected row; a high-ohmic string turns that
       into INL.
     - serious
     - String 49.7 kOhm at tt (30-71 kOhm over the corners: rhigh's corners and TC move it
       more than the 30-60 kOhm plan allows); switch L = 0.5 um from benches/vth_vs_l.sp
       (doc/switch_length.rst).
     - inl at every corner (dac_inl). The crossing run at ff, 125 C, 1.08 V is not run yet
       (pending: crossings).
   * - R7
     - dac_inl fed ROW/COL from the bench's own mapping, so an RTL/netlist disagreement on odd
       rows read as ~0 INL.
     - moderate
     - The decoder is its own module, kept through synthesis; dac_inl drives D as DC levels
       into the synthesised decoder, which drives the transistor switch matrix and string; the
       buffer's DC transfer is swept in the same deck and composed at its gate input
       (doc/failures.rst, 18).
     - inl (dac_inl). The logic fault odd_rows_not_reversed fails logic_selfcheck (logic_sim,
       RTL and netlist) in CI, and inl (31.0 LSB at tt) through make fault-logic-inl
       (doc/long_runs.rst).
   * - R8
     - 6 um2 string units give ~1.8 % probability of a code over 0.5 LSB INL from mismatch.
     - moderate
     - Units 10 um x 1.3 um (13 um2).
     - make mismatch-inl: 1000 fixed-seed draws of the kit's rhigh mismatch on the model's string
       equation (no simulation): 1.30 % a unit, worst 0.455 LSB, mean + 3 sigma of each
       sample's worst 0.339 LSB, none of 1000 over 0.5 LSB (doc/long_runs.rst).
   * - R9
     - CI time: dac_func with 8 codes and faults aimed at settling exceeded 30 minutes.
     - moderate
     - dac_func 6 codes x 4 us; the one fault so far is aimed at phase_margin (amp_ac);
       dac_inl split at the buffer's input (~4 minutes a corner instead of 15-30).
     - CI wall time and bench times in README.md.
   * - S1
     - bias_startup could pass a bias cell that stays in its zero-current state: the settled
       current read from the same transient is the dead state's.
     - serious
     - The reference current comes from a separate operating point seeded in the live state
       and is checked against the design current (0.5x-2x); start_us is the time after the
       ramp's end after which the ramp run stays within 2 % of it, else the bench fails.
     - startup (bias_startup, tramp 1u and 100u, every corner); tests/startup.test (a loop
       held at 1 nA fails); a copy with the start-up disabled failed the bench at tt and
       ss_cold (run outside CI).
   * - S2
     - dac_settle 0 -> 255: V4 runs to VDD (M401 off while OUT slews up), OUT rings and V4 is
       out of its window for 2.1 us at ss_cold; 255 -> 0: OUT undershoots VREFL by 31-116 mV.
     - serious
     - Three attempts (doc/failures.rst 13, 27, 28). Kept: a replica of M401 (M409 against
       M410) switches V4's load off (M413) while M401 is off, so Cb keeps its charge on the
       rising step; the local loop compares V4 with 0.45 VDD (rhigh divider) and its mirror
       reaches 12 x the tail, so the load follows M401's rise on the falling step; M404's
       source stays on VDD (attempt 1's second path through the break, 22); M402a at two units
       (35). Extracted amplifier (README.md's CI run): settling 1.26 us worst (ss_hot,
       100 pF; was 2.27 us), aim met; v4_out_us 0.55 us worst (ss_hot, 150 pF) against the
       0.5 us aim; at 20 pF V4 stays in its window (tt, 20 pF: 0.78 us, with gear, 43).
     - dac_settle and settling_load_ends print overshoot_mv, undershoot_mv and v4_out_us
       (V4's window scaled with VDD: 0.324-0.694 x VDD); local_loop; dc_gain. Open:
       signoff/pending, recovery_aims (v4_out_us).
   * - S3
     - amp_ac, 20 pF: gain margin 5.7-6.0 dB from a peak near 20 MHz; no wire loads inside
       mapli_amp.
     - serious
     - Ma at L = 1.5 um (the peak came from Ma's gate capacitance at A; doc/failures.rst, 11);
       estimated wire loads on V1, V2, V4, A, C2 while the cell was a schematic (11.7 dB
       worst), then the extracted layout in their place.
     - The project's row gain_margin (at least 10 dB, 20/50/100/150 pF, three vin, every
       corner) on amp_ac, on the extracted amplifier: 12.1 dB worst (tt, 150 pF, vin 0.45;
       README.md's CI run).
   * - S4
     - The 0 V probe Vlb is an ideal element that LVS refuses; removing it breaks local_loop.
     - serious
     - Rlb, an rppd of 0.5 x 0.5 um, between VB4A and VB4; local_loop injects a current pair
       across it and a current into VB4 and solves the two runs for Rlb and the loop gain
       (scripts/meas.tcl, middlebrook).
     - local_loop_pm at every corner, vin 0.15 and 0.45; tests/meas.test (a two-node circuit
       with a known return ratio at R = 400 and 4000 Ohm, both file orders, missing, garbled
       and undetermined input); LVS of the drawn cell keeps VB4A and VB4 as two nets.
   * - S5
     - 4 V/us slew needs ~8 MHz; the binding phase margin is at ss_hot, 150 pF.
     - moderate
     - Aim dropped; Ca stays 7 pF (at least the ~4.8 pF that ss_hot, 150 pF allows).
     - phase_margin at 150 pF, ss_hot; ugbw_2mhz (stretch, missed: 1.73 MHz at ss_hot).
   * - S6
     - Systematic offset 0.64 mV at ff_hot; offset sigma 1.56 mV against a 1.4 mV budget.
     - moderate
     - Mab at Ma's W/L (its replica had stayed at the old L, the first cause of -0.78 mV at
       ss_hot); folding sinks and Msd at L = 8 um. Systematic 0.15 / -0.30 / -0.29 / 0.75 mV
       (tt / ss_cold / ss_hot / ff_hot, extracted amplifier), sigma 1.26 mV (extracted, CI
       run). ff_hot stays above 0.4 mV after three attempts (doc/failures.rst 29-31): Mc2c's
       drain follows V1.
     - offset_sigma; amp_offset without mismatch at every corner; function_corners; the
       offset table in doc/datasheet.rst (amp_sens, tests/sens_table.test). Open:
       signoff/pending, offset_aims.
   * - S7
     - Once mapli_amp is simulated from its extraction, a schematic-only circuit fault breaks
       LVS or passes.
     - serious
     - cb_to_v1 patches cells/mapli_amp.sp and layout/mapli_amp.py alike, and its build step
       redraws the layout (make -B layout).
     - faults in signoff/mapli.toml: cb_to_v1 must fail phase_margin on the extracted copy.
   * - S8
     - The input pair's n-well sits on S1; a dummy or P+ at VDD in it would forward-bias and
       LVS drops shorted dummies, so it would pass.
     - serious
     - The pair and its dummies (every terminal on S1) stand in their own n-well, tied by its
       own ntap to S1, 2.4 um from the VDD well; the layout script stops if a device in a
       well not on VDD has a terminal on VDD or a dummy off the well's net.
     - lvs; the layout script's own assertion; the extracted amplifier's rows at ff_hot,
       vin 0.15.
   * - S9
     - The kit's LU.b passes an N+ region if any part of it is near a tie; Mc2c spans over
       100 um.
     - moderate
     - scripts/rules.py measures every part of every N+ area (ties grown by 20 um as a disc)
       and the wide-metal spacing rules; each NMOS row stands on a ptap strip.
     - tests/rules.test (19/21 um, a 60 um region tied at one end, 0.21/0.23 um beside a wide
       Metal1 line, Metal2-5, TopMetal2, unreadable input); make rules in make test on
       mapli_amp: worst N+ point 9.6 um from a tie, no wide-spacing violation
       (doc/datasheet.rst).
   * - S10
     - The whole-DAC transient stopped with 'timestep too small' at a reference node at a data
       or clock edge.
     - serious
     - The named node is only the first of ngspice's list, or a stale one (doc/failures.rst 33,
       36). Mended in the circuit: reference pins and logic inputs with next to no capacitance
       (33: 2 pF MIM decoupling at each end of the string and wire loads on the logic inputs,
       in cells/mapli_dac.sp), and the extraction's capacitance-only nets (34: rshunt
       10 GOhm). The rest (36, 43) mended with S13 (51-53): a Newton iterate in the standard
       cells ran away in a logic edge crossed in a few long steps, and PSP103 then returned
       NaN; every whole-DAC deck writes each edge as ten 0.1 ns steps and integrates with gear.
     - make prbs (a fixed-seed sequence through every row and column transition, four
       corners; doc/long_runs.rst); the crossing runs (doc/crossings.rst); every transient
       bench of CI; settling_load_ends; make walk. Met: every run reached its end at the four
       corners (make prbs with the amplifier extracted, make walk and CI with the three blocks).
   * - S11
     - The model of the plan (code bits, string, tap RC, slew-limited integrator, complex
       pair, output resistance, offset) settles the full-scale step in 0.48 us at tt against
       the transistors' 1.19 us: the damping stage's recovery after its load switch re-closes
       (S2) leaves a 1.4 mV dip near 0.9 us that no small-signal figure predicts. Its
       two-point pair fit also let a model with a low gain margin oscillate where the
       transistors settle (ava_leg_half).
     - serious
     - The model gets a recovery bump of input-referred error timed by a hold that the slew
       sets, fitted to the amplifier's own steps at the same corner, and a zero ahead of the
       pair fitted to amp_ac's gain margin (doc/failures.rst 41; doc/datasheet.rst, Model).
       The settling row then checks the assembled model against the transistors; the
       recovery itself is fitted, not predicted.
     - model_settling (the model bench, four corners; it prints settle_model_plain_us, the
       model without the recovery); tests/model_fit.test.
   * - S12
     - The plan's model-moving fault, Ma's current source a quarter size, leaves the amplifier
       without a working point (Mc1 alone: V1 at 0.08 V) or unsettled (with its replica: 2.6
       deg at 100 pF), so no model can be fitted with it.
     - moderate
     - The fault kept is the same slip at half size, Mc1 and its replica Mcb1 (doc/failures.rst
       42): phase_margin fails, and the model's fitted GBW and settling move.
     - signoff/mapli.toml's fault ava_leg_half (phase_margin, redrawn and extracted); the
       model bench on the patched copy (doc/datasheet.rst, Model).
   * - S13
     - A clocked walk of 40 random codes, integrated as dac_func and dac_prbs were
       (trapezoidal), stopped with 'Timestep too small' at tt and ss_cold in a logic edge.
     - serious
     - Cause found (doc/failures.rst 51-53): a Newton iterate in the standard cells' stacks ran
       away when ngspice crossed a 1 ns logic edge in a few long steps, and PSP103 as compiled
       has no limiting. Every whole-DAC deck writes each edge as ten 0.1 ns steps and includes
       benches/tran_options.sp (gear, reltol 1e-4, KLU), one setting for all.
     - make walk (scripts/gen_walk.tcl, runs/walk.toml, four corners) and make prbs, recorded in
       doc/long_runs.rst; make settle-tight (settling against reltol 1e-5 and a 0.5 ns step,
       doc/long_runs.rst); every DAC bench of CI. Met: the walk ended at the four corners with the
       three blocks extracted (worst 0.62 LSB, ff_hot), as did every DAC bench of CI.
   * - S14
     - The rule script passed two wide lines side by side closer than the wide-line space.
     - serious
     - scripts/rules.py adds a space check of the wide part against itself to the separation
       check of the wide part against the layer, in which a wide neighbour shields the space
       with its own edge.
     - tests/rules.test: 22 layouts with both lines wide, each near its limit (Metal1 e and f,
       Metal2-5 e and f, TopMetal2); make rules on every drawn block (doc/datasheet.rst, Layout).
       Met.
   * - S15
     - dac_inl's INL carried up to 0.17 LSB from the configuration's 10 GOhm rshunt.
     - serious
     - The INL benches set their own shunt of 1 TOhm (dac_inl in its .control, taps_inl in
       signoff/mapli_taps.toml): 0.030 LSB at tt extracted against 0.028 LSB on the schematic,
       which has no capacitance-only nets (doc/failures.rst 54).
     - inl (dac_inl) and tap_inl (taps_inl), four corners, extracted. Met.
   * - S16
     - dac_inl at ss_cold took most of CI's time, with gmin stepping at 49 codes.
     - moderate
     - The code sweep runs in eight ranges at once (scripts/dac_inl.tcl): 11.5 minutes at
       ss_cold. A sweep with no gmin stepping was not found in three attempts (doc/failures.rst
       54).
     - CI's time and each bench's in README.md. Open: signoff/pending, dac_inl_convergence.
   * - S17
     - The 'tool:' row for mapli_amp's ugbw was the configuration's doing: it listed the
       undrawn bias cell, which holds every row using it to the schematic.
     - moderate
     - Analog configurations list drawn cells only; amp_ac includes the bias cell's schematic
       where it is not listed. The row is removed.
     - signoff/mapli_amp.toml ends SIGNOFF PASS (ugbw on the extraction). Met.
   * - S18
     - Settling is set by the damping stage's recovery (V4 re-centring after the load switch
       re-closes), not by the loop: 1.19 us at tt, 100 pF, where the loop alone would give
       about 0.55 us.
     - moderate
     - Cause traced (doc/failures.rst 62): before the switch opens the load runs 15-22 uA
       above M401's falling current for about 0.1 us and pumps 1.4-1.7 pC into Cb, which the
       weak local loop drains over 0.5 us. A switch cut relative to M401's own averaged
       current with the load restarted from a copy of it brought the rising step at tt,
       100 pF from 1.12 to 0.66 us on the schematic (63), but not the worst case (the falling
       step at ss_hot, 150 pF, 1.39 us) and at 5.8 uA more than the supply-current aim leaves;
       not merged (64). Aim 0.8 us not met.
     - dac_settle's settle_us and v4_out_us at the five corners; settling_load_ends. Open:
       signoff/pending, recovery_aims.
   * - S19
     - function_corners (0.76 LSB at ff_hot) and the walk's worst error are led by the
       systematic offset (0.75 mV at ff_hot), leaving 0.24 LSB before any mismatch.
     - moderate
     - The replica return held at a copy of V1 (doc/failures.rst 59-61): the replica's drains
       on RV, which a slow OTA holds at V1C, an M200 copy; systematic offset 0.03-0.10 mV at
       the five corners (extracted), against 0.58 mV at ff_hot before. Met.
     - amp_offset without mismatch at the five corners; function_corners in CI.
   * - S20
     - Wake-up from power-down: releasing the buffer's pulls with PD lets M501 drive OUT to
       VDD while VBPC is still on its way down (0.6-0.9 V above full scale, about 3.8 us).
     - serious
     - Planned with the power-down mode (architecture.md, "Power-down mode"): the pulls
       released by a bias-ready flag from mapli_bias, not by PD. Not built yet.
     - Planned: dac_pd's wake-up row and OUT's peak. Open: signoff/pending, power_down.
   * - S21
     - Holding the local loop while the load is cut fails: VB4 is a diode node, M402b fades
       within the hold, and a true hold would restore 6 uA more than M401 then carries.
     - serious
     - No hold. The recovery attempts (doc/failures.rst 62-64) restart the load from a copy of
       M401's own current; attempt 2 gated the pair's diode by K with a copy of I(M401) fed
       into it, and lost the switch's snap (1.59 us at tt). Not merged (64).
     - dac_settle's settle_us and v4_out_us at the five corners and loads. Open with S18:
       signoff/pending, recovery_aims.
   * - S22
     - Bandwidth bought with class-AB current: the pair moderately inverted, a 12.5 uA tail
       gives about 1.96 MHz; with the class-AB current cut the phase margin at ff_hot, 150 pF
       falls to 44-47.5 deg.
     - serious
     - The class-AB current kept; the tail at 15 uA (six units) with the folding sinks at
       12.5 uA, the NMOS cascodes at 8/2 um (their gate capacitance on F1/F2 had set a pole
       near the crossover) and Cb at 7 pF (doc/failures.rst 56-58). Five units alone gave
       1.94 MHz at ss_hot and 44.8 deg at ff_hot (56).
     - ugbw_2mhz (stretch) met at the five corners; phase_margin and gain_margin at ff_hot
       and ss_hot, 150 pF; supply_current and dac_idd (189 uA at tt, aim 190).
   * - S23
     - ff, 1.08 V, 125 C, 150 pF, input 0.45 V: phase margin 27-28 deg, gain margin 8.3-8.7 dB;
       the four locked corners did not reach that point.
     - serious
     - The fifth locked corner ff_hot_lv. Cause: V4 at VM (0.45 VDD) plus the local loop's
       imbalance left the cascode M402c in triode there; VM at 0.38 VDD (doc/failures.rst 55).
     - phase_margin and gain_margin at ff_hot_lv in CI; make crossings (doc/crossings.rst).
       Met.
   * - S24
     - A plain deck as an SoC team writes one (single-segment 1 ns logic edges, trapezoidal
       integration) still stops with 'Timestep too small' in a whole-DAC transient at
       ss_cold; the project's decks end only with gear and ten-step edges.
     - moderate
     - The datasheet's "Simulating Mapli" says how to simulate the transistor-level DAC
       (benches/tran_options.sp, the ten-step edges) and names the model as the SoC's view;
       the cause stays in doc/failures.rst (51-53).
     - The datasheet's simulation notes; make walk and make prbs (doc/long_runs.rst, the four
       earlier corners; not rerun at ff_hot_lv).
   * - S25
     - The 13 uA tail raises the crossover toward the undamped pair of S23; the damping
       stage's current follows the bias and the load; the model cannot show the flat stretch.
     - serious
     - Each bandwidth step was taken only while ff_hot and ff_hot_lv held 45 deg (aim 50) and
       10 dB at 150 pF on the extraction (56-58); the damping stage's bias was not tied to
       M401's current (a copy that follows V2 at the loop's frequencies subtracts from gm4;
       55). The model's loop fit was mended for the fast corners' loops (a zero searched above
       the lowest frequency that leaves a damped pair, or none).
     - phase_margin, gain_margin at both fast corners; model_settling at ff_hot_lv in CI.
   * - S26
     - Power-down across supply domains: PD and the bias-ready flag are in no port list, and a
       PMOS pull gated at VDDD's level is not off with VDD at 1.32 V and VDDD at 1.08 V.
     - serious
     - Planned with the power-down mode: PD enters the VDD domain through a level shifter
       drawn in mapli_bias, which holds "powered down" while VDDD is absent; dac_pd and
       amp_offset at split supplies. Not built yet.
     - Planned: dac_pd and amp_offset at split supplies; the macro's LVS. Open:
       signoff/pending, power_down.
   * - S27
     - A drawn top listed in the models configuration would hide its children's layouts;
       dac_inl cannot be a DC sweep of a flat netlist with the register in it.
     - serious
     - Planned with the assembled macro: signoff/mapli.toml keeps leaf cells, mapli_logic a
       drawn leaf, the flat macro judged in signoff/mapli_dac.toml alone. Not built yet.
     - Planned: signoff/mapli_dac.toml (its limits file is copied from the lock). Open:
       signoff/pending, mapli_dac.
   * - S28
     - The 3.3 V variant's first rows omitted its local loop's stability and its function
       error at every corner.
     - serious
     - local_loop_pm33 and function33_corners are in the variant's lock
       (signoff/mapli33.limits.toml, copied); the variant is not built yet.
     - Planned: those rows at the five corners in signoff/mapli33.toml. Open:
       signoff/pending, mapli33.
   * - S29
     - CPU: the fifth corner, dac_pd, the flat macro and the 3.3 V variant take CI from about
       6,800 to 18,000-24,000 CPU-s, 45-60 minutes, with dac_inl at ss_cold the longest run.
     - serious
     - Each bench's time at the five corners is in README.md from the CI run. dac_inl still
       falls back to gmin stepping (S16). dac_pd as one transient a corner, the macro held to
       its one row and the variant's composed INL are planned with that work.
     - CI's time and each bench's time in README.md. Open: signoff/pending,
       dac_inl_convergence (and the planned work's rows).
   * - S30
     - No figure says how noisy OUT is (held-out run: 294 uV rms from 10 Hz to 10 MHz at tt,
       flicker-led below about 10 kHz; the per-device attribution not settled).
     - moderate
     - Planned: a noise bench (.noise, no KLU) on the drawn DAC at code 128, its figures in
       the datasheet, the bias lines' share found by filtering them. Not built yet.
     - Planned: the noise bench. Open: signoff/pending, noise_bench.
   * - S31
     - ss, 125 C, 1.08 V, bcs passives: V1's NMOS stacks in triode; 21 deg, 72 dB.
     - serious
     - Mc2/Mc2c resized; folding cascodes on their own bias VCF (doc/failures.rst 68).
     - make crossings, x_ss_hot_bcs: amp_ac, local_loop, dac_settle. Met.
