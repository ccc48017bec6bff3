Design review findings
======================

The plan was reviewed before design; the findings R1..R9 and their fixes are carried into the
circuits and benches below. S1 is a later case on the start-up bench. "Covered by" names the
bench or row that runs the case; the status is that of the schematic runs recorded in
README.md (no layout exists yet).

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
       V4 leaves its 0.35-0.75 V window for 1.0 us after the rising step at tt and 2.1 us at
       ss_cold (aim 0.3 us): still open; settling meets 3 us at every corner and load.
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
     - inl (dac_inl). The logic fault (odd rows not reversed) is pending with logic_sim.
   * - R8
     - 6 um2 string units give ~1.8 % probability of a code over 0.5 LSB INL from mismatch.
     - moderate
     - Units 10 um x 1.3 um (13 um2).
     - A recorded make target with fixed-seed mismatch INL on the model: pending (mismatch_inl).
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
