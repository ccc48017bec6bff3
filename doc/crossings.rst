Crossings
=========

The specification asks, before the corners count as closed, for each block's shortest bench once
at the crossings that the ranges allow beyond the five locked corners: slow and cold, fast and
hot at the low supply, and passives against transistors. Fast and hot at the low supply is
the locked corner ff_hot_lv since design review S23. ``make crossings`` runs them
(configuration ``runs/crossings.toml``, outside signoff/ so that CI does not run it; about
11 minutes with CROSSING_JOBS=4). Each figure is held to the locked limit of the same name, repeated
unchanged in that file; the table of a run is ``build/crossings/spec/table.md``.

Corners
-------

+---------------+---------+-------+--------+-----------+---------------------------------------------+
| crossing      | process | VDD   | temp   | res, cap  | why                                         |
+===============+=========+=======+========+===========+=============================================+
| x_ss_cold_hv  | ss      | 1.32 V| -40 C  | wcs       | slow and cold at the high supply: start-up  |
|               |         |       |        |           | and loops with the most supply and least    |
|               |         |       |        |           | current; passives as in the locked slow     |
|               |         |       |        |           | corners                                     |
+---------------+---------+-------+--------+-----------+---------------------------------------------+
| x_ss_cold_bcs | ss      | 1.08 V| -40 C  | bcs       | slow and cold at the low supply with fast   |
|               |         |       |        |           | passives (ss against bcs): the bias         |
|               |         |       |        |           | resistor low, so more current into slow     |
|               |         |       |        |           | transistors with the least headroom; the    |
|               |         |       |        |           | compensation capacitors small (the locked   |
|               |         |       |        |           | ss_cold has wcs, so this is not a repeat)   |
+---------------+---------+-------+--------+-----------+---------------------------------------------+
| x_ff_cold_hv  | ff      | 1.32 V| -40 C  | bcs       | fast and cold at the high supply: the most  |
|               |         |       |        |           | transconductance in every stage, so the     |
|               |         |       |        |           | loops' highest crossovers against their     |
|               |         |       |        |           | nondominant poles (fast and hot at the low  |
|               |         |       |        |           | supply, once a crossing here, is now the    |
|               |         |       |        |           | locked corner ff_hot_lv)                    |
+---------------+---------+-------+--------+-----------+---------------------------------------------+
| x_ff_hot_wcs  | ff      | 1.08 V| 125 C  | wcs       | fast and hot with slow passives (ff against |
|               |         |       |        |           | wcs): the string's resistance highest       |
|               |         |       |        |           | against the most leakage (R6's worst INL),  |
|               |         |       |        |           | the bias current lowest (high rppd, fast    |
|               |         |       |        |           | transistors), the capacitors large          |
+---------------+---------+-------+--------+-----------+---------------------------------------------+
| x_ss_hot_bcs  | ss      | 1.08 V| 125 C  | bcs       | slow and hot with fast passives (ss against |
|               |         |       |        |           | bcs): the bias cell's unit current, about   |
|               |         |       |        |           | 1/(mu R^2), at its highest (4.67 uA, 1.9 x  |
|               |         |       |        |           | tt's), so the largest overdrives at the     |
|               |         |       |        |           | least supply: the folded stage's stacks     |
|               |         |       |        |           | under V1 (doc/failures.rst 68)              |
+---------------+---------+-------+--------+-----------+---------------------------------------------+

The HBT corner follows the passives (no bipolar device is used). dac_inl runs at
x_ff_hot_wcs only (R6: ff, 125 C, 1.08 V with the slow passives; the locked ff_hot_lv has the
fast ones and runs in CI); every other bench at all four.

Results
-------

Run: ``make crossings CROSSING_JOBS=4`` (``signoff sim runs/crossings.toml bias_startup amp_ac
local_loop dac_settle dac_inl -j 4 --out build/crossings``), 2026-12-26, on the netlists of
commit 6788c24 (the amplifier of doc/failures.rst 68: the folding cascodes on VCF, Mc2 and Mc2c
resized), ngspice 45, one thread a run, 10.6 minutes of wall time on eight cores.
mapli_amp, mapli_bias and mapli_taps are simulated from their **extracted layouts** (Magic,
capacitance only); the logic is its synthesised netlist, which is why signoff's table calls the
whole-DAC rows "met on the schematic".

+---------------+-------------------+---------------------------------------------+------------------+-----------+
| crossing      | bench             | figures (worst over the bench's conditions) | locked limit     | status    |
+===============+===================+=============================================+==================+===========+
| x_ss_cold_hv  | bias_startup      | start_us 2.99 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 6.51 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 97.6 dB, UGBW 2.23 MHz, PM 75.7 deg    | >= 80 dB,        | met       |
|               |                   | (150 pF, vin 0.15); gain margin 13.2 dB     | >= 1 MHz, >= 45  |           |
|               |                   | (20 pF, vin 0.45)                           |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 47.3 dB, 0.49 MHz, PM 92.8 / 92.2 deg       | >= 45 deg        | met       |
|               |                   | (100 / 150 pF)                              |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 1.01 us, v4_out_us 0.50;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.11 us, 0.62                       |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ss_cold_bcs | bias_startup      | start_us 3.10 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 8.36 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 96.3 dB, UGBW 3.00 MHz, PM 65.7 deg    | >= 80 dB,        | met       |
|               |                   | (150 pF, vin 0.15); gain margin 12.1 dB     | >= 1 MHz, >= 45  |           |
|               |                   | (150 pF, vin 0.3)                           |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 48.1 dB, 1.21 MHz, PM 87.3 / 85.8 deg       | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 0.82 us, v4_out_us 0.40;     | settling <= 3 us | met       |
|               |                   | 150 pF: 0.91 us, 0.52                       |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ff_cold_hv  | bias_startup      | start_us 2.02 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 8.46 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 97.1 dB, UGBW 3.02 MHz, PM 68.4 deg    | >= 80 dB,        | met       |
|               |                   | (150 pF, vin 0.15); gain margin 11.8 dB     | >= 1 MHz, >= 45  |           |
|               |                   | (20 pF, vin 0.45)                           |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 49.3 dB, 1.04 MHz, PM 89.4 / 88.6 deg       | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 0.77 us, v4_out_us 0.37;     | settling <= 3 us | met       |
|               |                   | 150 pF: 0.84 us, 0.46                       |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ff_hot_wcs  | bias_startup      | start_us 2.29 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 13.5 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 82.8 dB (vin 0.15), UGBW 2.28 MHz,     | >= 80 dB,        | met       |
|               |                   | PM 68.2 deg (150 pF, vin 0.15); gain margin | >= 1 MHz, >= 45  |           |
|               |                   | 17.3 dB (20 pF, vin 0.45)                   |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 41.6 dB, 1.26 MHz, PM 86.6 / 84.9 deg       | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 0.90 us, v4_out_us 0.38;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.10 us, 0.44                       |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_inl           | INL 0.155 LSB, DNL 0.108 LSB; buffer input  | inl <= 0.5 LSB   | met       |
|               |                   | current 121 pA; 9 gmin-stepping episodes    |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ss_hot_bcs  | bias_startup      | start_us 2.55 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 18.3 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 84.4 dB (vin 0.15), UGBW 3.10 MHz,     | >= 80 dB,        | met       |
|               |                   | PM 63.5 deg (150 pF, vin 0.15); gain margin | >= 1 MHz, >= 45  |           |
|               |                   | 11.5 dB (150 pF, vin 0.45)                  |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 31.1 dB, 1.58 MHz, PM 81.8 / 80.0 deg       | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 1.03 us, v4_out_us 0.29;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.14 us, 0.36                       |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+

UGBW is the ugbw row's figure (100 pF, worst over vin); the phase margin and gain margin are the
worst over 20, 50, 100 and 150 pF and vin 0.15, 0.3 and 0.45 V (the gain margin is the project's
gain_margin row, at least 10 dB); local_loop runs at 100 and 150 pF here (the locked row's bench
at 100 pF); dac_settle's 100 pF run is the settling row, its 150 pF run the settling_load_ends
row. Every figure meets its locked limit and the project's gain-margin row.

Waveforms looked at (OUT and V4 of dac_settle, gnuplot on the run folders): at x_ss_hot_bcs the
rising step overshoots by 35 mV (100 pF) and 45 mV (150 pF) and rings for two to three cycles
near 5 MHz; on the falling step V4 ripples near 10 MHz for about 0.3 us and dips to 0.16 V
(100 pF) and 0.09 V (150 pF; the clamp M408's range) before OUT's last 2 mV tail, settled
within 1.14 us. No sustained ringing and no node held at a rail, here or at the locked
corners' 150 pF steps of the CI run of 6788c24 (ss_cold, ss_hot, ff_hot, ff_hot_lv: V4 down to
0.11-0.24 V; at ss_cold it waits near 0.16 V while the load switch is open on the rising
step, as designed, S2).

x_ss_hot_bcs is the row kept from doc/failures.rst 68. Before that mend (commit 12528df, the
same benches on the extracted amplifier of e813466) it missed dc_gain (72.4 dB, vin 0.15),
phase_margin (21.4 deg, 150 pF, vin 0.45; 34.9 deg at 100 pF), local_loop_pm at 150 pF
(37.0 deg; 52.9 at 100 pF) and settling_load_ends (3.16 us, the rising step at 150 pF, 72 mV of
overshoot); ugbw (1.91 MHz), gain_margin (15.9 dB) and settling at 100 pF (1.72 us) were met.

Against the run before (commit e813466's netlists): the start-up figure fell from 3.7-5.3 us to
2.0-3.1 us (NG, the replica loop's slow node of doc/failures.rst 65, now carries Mc2c's and
Mcb2c's gates at half their area, L = 4 um: the likely reason, not isolated by a run); the
gains at the other four crossings are 1.7-2.6 dB lower and the worst settling is 1.14 us
(1.32 us before). S2's aim (v4_out_us <= 0.5 us) is still missed at x_ss_cold_hv (0.50 and
0.62 us) and x_ss_cold_bcs 150 pF (0.52 us), as at the locked slow corners (signoff/pending,
recovery_aims).

The crossing run before this one (commit 1f2d79b, the earlier bias cell, the amplifier alone
extracted) found 39.8 deg at the fast, hot, low-supply crossing (doc/failures.rst 35); that
crossing is now the locked ff_hot_lv corner.

Rerun: ``make crossings``; then replace the table above from ``build/crossings/spec/table.md``
and each bench's lines from the run's output (``signoff sim`` prints every figure).
