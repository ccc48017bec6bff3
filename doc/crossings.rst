Crossings
=========

The specification asks, before the corners count as closed, for each block's shortest bench once
at the crossings that the ranges allow beyond the four locked corners: slow and cold, fast and
hot at the low supply, and passives against transistors. ``make crossings`` runs them
(configuration ``runs/crossings.toml``, outside signoff/ so that CI does not run it; about
16 minutes on two threads). Each figure is held to the locked limit of the same name, repeated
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
| x_ff_hot_lv   | ff      | 1.08 V| 125 C  | bcs       | fast and hot at the low supply (R6: the     |
|               |         |       |        |           | most switch leakage with the least gate     |
|               |         |       |        |           | drive and headroom); passives as in the     |
|               |         |       |        |           | locked fast corner                          |
+---------------+---------+-------+--------+-----------+---------------------------------------------+
| x_ff_hot_wcs  | ff      | 1.08 V| 125 C  | wcs       | fast and hot with slow passives (ff against |
|               |         |       |        |           | wcs): the string's resistance highest       |
|               |         |       |        |           | against the most leakage (R6's worst INL),  |
|               |         |       |        |           | the bias current lowest (high rppd, fast    |
|               |         |       |        |           | transistors), the capacitors large          |
+---------------+---------+-------+--------+-----------+---------------------------------------------+

The HBT corner follows the passives (no bipolar device is used). dac_inl, up to 40 minutes a
corner, runs at the two ff, 125 C, 1.08 V crossings only (R6 asks for one); every other bench
at all four.

Results
-------

Run: ``make crossings`` (``signoff sim runs/crossings.toml bias_startup amp_ac local_loop
dac_settle dac_inl -j 2 --out build/crossings``), 2026-12-25, on the tree of commit 1f2d79b
(M402a at two units, doc/failures.rst 35), ngspice 45, one thread a run, about 16 minutes of wall
time. mapli_amp is simulated from its **extracted layout** (Magic, capacitance only); the bias
cell, string, switches and logic are **schematics**. signoff's own table of the run calls every
row "met on the schematic" because not every cell has a layout.

+---------------+-------------------+---------------------------------------------+------------------+-----------+
| crossing      | bench             | figures (worst over the bench's conditions) | locked limit     | status    |
+===============+===================+=============================================+==================+===========+
| x_ss_cold_hv  | bias_startup      | start_us 1.50 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 7.90 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 99.6 dB, UGBW 1.78 MHz, PM 70.8 deg    | >= 80 dB,        | met       |
|               |                   | (150 pF, vin 0.15); gain margin 12.3 dB     | >= 1 MHz, >= 45  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 49.9 dB, 1.11 MHz, PM 82.9 deg              | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: not measured, ngspice stopped with  | settling <= 3 us | not       |
|               |                   | "Timestep too small" at 1.10046 us, in the  |                  | measured  |
|               |                   | falling LD edge (S10, doc/failures.rst 36); |                  | (S10)     |
|               |                   | 150 pF: settle 1.01 us, v4_out_us 0.41      |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ss_cold_bcs | bias_startup      | start_us 2.05 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 9.92 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 97.7 dB, UGBW 2.39 MHz, PM 61.0 deg    | >= 80 dB,        | met       |
|               |                   | (150 pF, vin 0.15); gain margin 11.1 dB     | >= 1 MHz, >= 45  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 48.6 dB, 1.86 MHz, PM 78.1 deg              | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 0.95 us, v4_out_us 0.30;     | settling <= 3 us | met       |
|               |                   | 150 pF: 0.99 us, 0.40                       |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ff_hot_lv   | bias_startup      | start_us 1.26 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 15.4 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 84.5 dB (vin 0.15), UGBW 2.43 MHz,     | >= 80 dB,        | met       |
|               |                   | PM 54.3 deg (150 pF, vin 0.45; 39.8 deg     | >= 1 MHz, >= 45  |           |
|               |                   | before failure 35's fix); gain margin       |                  |           |
|               |                   | 11.6 dB                                     |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 40.2 dB, 2.29 MHz, PM 79.8 deg              | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 0.95 us, v4_out_us 0.37;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.06 us, 0.40                       |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_inl           | INL 0.164 LSB, DNL 0.067 LSB; buffer input  | inl <= 0.5 LSB   | met       |
|               |                   | current 330 pA                              |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ff_hot_wcs  | bias_startup      | start_us 1.28 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 11.5 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 85.0 dB (vin 0.15), UGBW 1.61 MHz,     | >= 80 dB,        | met       |
|               |                   | PM 70.1 deg (150 pF, vin 0.15); gain margin |  >= 1 MHz, >= 45 |           |
|               |                   | 17.5 dB                                     |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 42.4 dB, 1.37 MHz, PM 84.4 deg              | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 1.34 us, v4_out_us 0.56;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.37 us, 0.58                       |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_inl           | INL 0.257 LSB, DNL 0.103 LSB; buffer input  | inl <= 0.5 LSB   | met       |
|               |                   | current 349 pA                              |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+

UGBW is the ugbw row's figure (100 pF, worst over vin); the phase margin and gain margin are the
worst over 20, 50, 100 and 150 pF and vin 0.15, 0.3 and 0.45 V (the gain margin is the project's
gain_margin row, at least 10 dB); dac_settle's 100 pF run is the settling row, its 150 pF run the
settling_load_ends row (the crossings configuration runs the 150 pF end only). Every figure that
was measured meets its locked limit and the project's gain-margin row. The crossing that
missed a row in the first run with the extracted amplifier, phase margin 39.8 deg at
x_ff_hot_lv, was mended in the circuit (doc/failures.rst 35) and stays a row of this
configuration. One run was not measured: dac_settle at x_ss_cold_hv, 100 pF, where the
simulator stopped in a logic edge (design review S10, doc/failures.rst 36; the crossings
have not been run again since its mend, 51-53). S2's aim (v4_out_us <= 0.5 us) is missed at
x_ff_hot_wcs (0.56 and 0.58 us), as at the locked slow, hot corner (signoff/pending,
recovery_aims).

An earlier run of the same benches on the schematic (commit b6f1b98, before the reference
decoupling, the recovery repair and the layout) met every row it measured, with gain margins of
5.5-5.9 dB at 20 pF (S3, repaired since) and v4_out_us up to 2.55 us (S2, repaired since).

Rerun: ``make crossings``; then replace the table above from ``build/crossings/spec/table.md``
and each bench's lines from the run's output (``signoff sim`` prints every figure).
