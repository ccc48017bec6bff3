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
8. Local loop dead at vin = 0.45 V (|T| = -125 dB). Cause: M402's fixed part exceeded M401's
   current there, so V4 sat at the rail with M402b off. Fix: fixed part 3 units, controlled
   part x8 with a 5 uA tail (range 0-40 uA).
9. dc_gain 76-77 dB at ss_hot and ff_hot, vin = 0.15 V. Cause: M301 at Vds = 0.15 V and
   125 C barely saturated at L = 1 um (gm/gds ~3); Mc2c out of saturation at ss_hot. Fix:
   M301 and M401 at L = 0.15 um, Mc2c at twice the W/L, Mc1 wider.
10. offset_sigma 2.27 mV (limit 2.0). Cause: folding sinks (weight gm_sink/gm1 ~ 1.4) at the
    VBN unit's 2u x 2u size, and the replica at a quarter current. Fix: sinks from their own
    diode at L = 4 um and 64 um2; replica at half current. 1.56 mV after.

Bias (mapli_bias)
-----------------

11. Start-up took 4.4 us at ss_cold. Cause: VBPC waited to discharge the amplifier's large
    cascode gates. Fix: MS4 pulls VBPC down while the cell starts.
12. With each cascode leg fed from the other leg's bias, both legs could hold each other off.
    Fix: only the VBPC leg is cascoded (from VBNC).

Benches and tools
-----------------

13. dac_settle stopped with "timestep too small, trouble with node vrefh" at the D and LD
    edges (1 ns edges into the standard cells), at tt and again at ff_hot with 20 pF. The
    kit's note that method=gear helps did not hold here: the same runs pass with the default
    trapezoidal method. Fix: trapezoidal integration, LD 50 ns after D, a 2 ns maximum step,
    1 pF of pad and wire capacitance at each reference pin, KLU.
14. dac_inl as one DC sweep of the joined circuit (decoder, matrix, string and buffer) took
    15-30 minutes a corner: ngspice fell back to gmin stepping at one code in three or four,
    whatever the code order (binary, Gray), step (0.1-1 code), KLU, itl2 (up to 5000), gmin,
    abstol or rshunt; at ss_cold it stopped at code 64 ("source stepping failed") and the
    first deck then indexed past the end of the sweep. The decoder alone (23 s) and the matrix
    without the buffer (14 s for 64 codes) converge quickly; the slow points need the real
    decoder and the buffer together. Fix: the operating point is split at the buffer's input
    (a MOS gate, 30 pA at tt): one DC sweep of the code through decoder, matrix and string,
    one DC sweep of the buffer's input, composed per code (post_inl.tcl --compose); ~4 minutes
    a corner. The deck fails if a sweep stops early.
15. signoff run reads every cell's schematic: the logic netlist given as `netlist` failed
    with "no file cells/mapli_logic.sp". Fix: the generated netlist is the logic's
    `schematic`.
16. ngspice control language: `let` vectors vanish in the next analysis's plot, `$d` cannot
    sit inside a device path, `le` is a keyword, and `>` in `let` is a redirect; the decks
    use shell variables, written-out device names and gt/lt.
17. Yosys read_slang flattens submodules unless --keep-hierarchy is given; the decoder is
    then renamed back with chtype -map (synth/synth.tcl).

Whole DAC (mapli_dac)
---------------------

18. The pseudo-random sequence (dac_prbs, with no pad capacitance in the bench) stopped with
    "timestep too small" at ff_hot (102.15 us, trouble with node vrefh) and at ss_cold
    (198.15 us, node rst_n), both on an LD edge, with nothing analog moving: the saved
    waveforms show only the muxes switching. ngspice names the first node in its list that
    fails the convergence test (NIconvTest), and VREFH and RST_N are the first nodes after the
    bench's fixed sources; both had no capacitance of their own (VREFH ~1 fF from the top
    unit, RST_N the flops' gates), only 50 Ohm to their source and device charges. Entry 13's
    1 pF at the bench's reference pins hid it for VREFH only. Fix, in the circuit
    (cells/mapli_dac.sp): 2 pF MIM decoupling at each end of the string (VREFH, VREFL) and
    estimated wire loads of 25 fF on the logic inputs (CLK, RST_N, LD, D0..D7). With it
    ff_hot runs the whole sequence; ss_cold still stops, at 189.15 us (the end of an LD edge,
    node vrefh again), so the named node is not the cause, the fix is not complete, and the
    pass at ff_hot may owe as much to the changed time steps as to the capacitance. The
    cold runs (dac_prbs and dac_settle at ss_cold and both slow, cold crossings) also print
    "singular matrix: check node xdut.xcore.xamp.vb4" at the operating point: VB4, the
    amplifier's gate node behind the local loop's rppd break, is the lead to follow. Open.
