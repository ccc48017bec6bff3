Crossings
=========

The specification asks, before the corners count as closed, for each block's shortest bench once
at the crossings that the ranges allow beyond the five locked corners: slow and cold, fast and
hot at the low supply, and passives against transistors. Fast and hot at the low supply is
the locked corner ff_hot_lv since design review S23. ``make crossings`` runs them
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

The HBT corner follows the passives (no bipolar device is used). dac_inl runs at
x_ff_hot_wcs only (R6: ff, 125 C, 1.08 V with the slow passives; the locked ff_hot_lv has the
fast ones and runs in CI); every other bench at all four.

Results
-------

Run: ``make crossings CROSSING_JOBS=3`` (``signoff sim runs/crossings.toml bias_startup amp_ac
local_loop dac_settle dac_inl -j 3 --out build/crossings``), 2026-12-26, on the netlists of
commit e813466 (the amplifier after doc/failures.rst 55, 57 and 61: VM at 0.38 VDD, the
15 uA tail, the replica loop), ngspice 45, one thread a run, about 13 minutes of wall time.
mapli_amp, mapli_bias and mapli_taps are simulated from their **extracted layouts** (Magic,
capacitance only); the logic is its synthesised netlist, which is why signoff's table calls the
whole-DAC rows "met on the schematic".

+---------------+-------------------+---------------------------------------------+------------------+-----------+
| crossing      | bench             | figures (worst over the bench's conditions) | locked limit     | status    |
+===============+===================+=============================================+==================+===========+
| x_ss_cold_hv  | bias_startup      | start_us 5.31 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 6.50 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 99.7 dB, UGBW 2.09 MHz, PM 77.1 deg    | >= 80 dB,        | met       |
|               |                   | (150 pF, vin 0.15); gain margin 12.8 dB     | >= 1 MHz, >= 45  |           |
|               |                   | (20 pF, vin 0.45)                           |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 47.3 dB, 0.49 MHz, PM 92.5 deg              | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 1.23 us, v4_out_us 0.51;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.32 us, 0.63                       |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ss_cold_bcs | bias_startup      | start_us 4.89 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 8.36 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 98.7 dB, UGBW 2.85 MHz, PM 69.0 deg    | >= 80 dB,        | met       |
|               |                   | (150 pF, vin 0.15); gain margin 11.8 dB     | >= 1 MHz, >= 45  |           |
|               |                   | (150 pF, vin 0.3)                           |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 48.1 dB, 1.22 MHz, PM 86.1 deg              | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 1.03 us, v4_out_us 0.41;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.15 us, 0.54                       |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ff_cold_hv  | bias_startup      | start_us 3.68 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 8.46 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 98.8 dB, UGBW 2.89 MHz, PM 71.5 deg    | >= 80 dB,        | met       |
|               |                   | (150 pF, vin 0.15); gain margin 11.5 dB     | >= 1 MHz, >= 45  |           |
|               |                   | (150 pF, vin 0.3)                           |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 49.3 dB, 1.04 MHz, PM 89.3 deg              | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 0.97 us, v4_out_us 0.37;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.06 us, 0.47                       |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+
| x_ff_hot_wcs  | bias_startup      | start_us 4.10 (1 us ramp), 0 (100 us);      | startup <= 10 us | met       |
|               |                   | Iref 13.5 uA                                |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | amp_ac            | gain 85.4 dB (vin 0.15), UGBW 2.30 MHz,     | >= 80 dB,        | met       |
|               |                   | PM 69.6 deg (150 pF, vin 0.15); gain margin | >= 1 MHz, >= 45  |           |
|               |                   | 16.6 dB (20 pF, vin 0.45)                   |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | local_loop        | 41.6 dB, 1.25 MHz, PM 87.2 deg              | >= 45 deg        | met       |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_settle        | 100 pF: settle 1.12 us, v4_out_us 0.40;     | settling <= 3 us | met       |
|               |                   | 150 pF: 1.22 us, 0.44                       |                  |           |
+               +-------------------+---------------------------------------------+------------------+-----------+
|               | dac_inl           | INL 0.154 LSB, DNL 0.108 LSB; buffer input  | inl <= 0.5 LSB   | met       |
|               |                   | current 120 pA; 9 gmin-stepping episodes    |                  |           |
+---------------+-------------------+---------------------------------------------+------------------+-----------+

UGBW is the ugbw row's figure (100 pF, worst over vin); the phase margin and gain margin are the
worst over 20, 50, 100 and 150 pF and vin 0.15, 0.3 and 0.45 V (the gain margin is the project's
gain_margin row, at least 10 dB); dac_settle's 100 pF run is the settling row, its 150 pF run the
settling_load_ends row. Every figure meets its locked limit and the project's gain-margin row;
no crossing missed a row, so none was added. Against the earlier run: S2's aim (v4_out_us
<= 0.5 us) is missed at x_ss_cold_hv (0.51 and 0.63 us) and x_ss_cold_bcs 150 pF (0.54 us), as
at the locked slow corners (signoff/pending, recovery_aims); the start-up figure rose from
1.3-2.1 us to 3.7-5.3 us: the bias cell reaches its current by about 2.7 us, and then the
amplifier's replica loop (doc/failures.rst 61), whose 0.2-0.6 uA OTA settles last, kicks the
bias lines by more than 2 % once more (doc/failures.rst 65). A first run of amp_ac, local_loop
and bias_startup with the bandwidth step alone (57, before 61) met every row as well (start-up
at most 1.75 us).

The crossing run before this one (commit 1f2d79b, the earlier bias cell, the amplifier alone
extracted) found 39.8 deg at the fast, hot, low-supply crossing (doc/failures.rst 35); that
crossing is now the locked ff_hot_lv corner.

Rerun: ``make crossings``; then replace the table above from ``build/crossings/spec/table.md``
and each bench's lines from the run's output (``signoff sim`` prints every figure).
