Crossings
=========

The specification asks, before the corners count as closed, for each block's shortest bench once
at the crossings that the ranges allow beyond the four locked corners: slow and cold, fast and
hot at the low supply, and passives against transistors. ``make crossings`` runs them
(configuration ``runs/crossings.toml``, outside signoff/ so that CI does not run it; about
11 minutes on two threads). Each figure is held to the locked limit of the same name, repeated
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

Run: ``signoff sim runs/crossings.toml bias_startup amp_ac local_loop dac_settle dac_inl -j 1``
(the rows of ``make crossings`` before settling_load_ends was added), 2026-12-25, on the
**schematic** as of commit b6f1b98 (before the reference decoupling of doc/failures.rst 33),
ngspice 45, one thread; 635 s of wall time. Every figure is from the schematic.

+--------------------------+-------------------+---------------------------------------------+------------------+----------+
| crossing                 | bench             | figures (worst over the bench's conditions) | locked limit     | status   |
+==========================+===================+=============================================+==================+==========+
| x_ss_cold_hv             | bias_startup      | start_us 1.30 (1 us ramp), 0 (100 us);      | startup <= 10 us | met      |
|                          |                   | Iref 7.89 uA                                |                  |          |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | amp_ac            | gain 100.3 dB, UGBW 1.92 MHz, PM 85.0 deg   | >= 80 dB,        | met      |
|                          |                   | (150 pF); gain margin 5.5 dB at 20 pF       | >= 1 MHz, >= 45  |          |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | dac_settle        | settle 0.81 us; v4_out_us 2.55              | settling <= 3 us | met      |
+--------------------------+-------------------+---------------------------------------------+------------------+----------+
| x_ss_cold_bcs            | bias_startup      | start_us 1.80 (1 us ramp), 0 (100 us);      | startup <= 10 us | met      |
|                          |                   | Iref 9.91 uA                                |                  |          |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | amp_ac            | gain 98.2 dB, UGBW 2.64 MHz, PM 77.1 deg    | >= 80 dB,        | met      |
|                          |                   | (150 pF); gain margin 5.7 dB at 20 pF       | >= 1 MHz, >= 45  |          |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | dac_settle        | settle 1.22 us; v4_out_us 1.01              | settling <= 3 us | met      |
+--------------------------+-------------------+---------------------------------------------+------------------+----------+
| x_ff_hot_lv              | bias_startup      | start_us 1.25 (1 us ramp), 0 (100 us);      | startup <= 10 us | met      |
|                          |                   | Iref 15.4 uA                                |                  |          |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | amp_ac            | gain 84.9 dB (vin 0.15), UGBW 2.49 MHz,     | >= 80 dB,        | met      |
|                          |                   | PM 66.8 deg (150 pF); VDD - V1 0.479 V      | >= 1 MHz, >= 45  |          |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | dac_settle        | settle 0.97 us; v4_out_us 0.43              | settling <= 3 us | met      |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | dac_inl           | INL 0.107 LSB, DNL 0.068 LSB                | inl <= 0.5 LSB   | met      |
+--------------------------+-------------------+---------------------------------------------+------------------+----------+
| x_ff_hot_wcs             | bias_startup      | start_us 1.29 (1 us ramp), 0 (100 us);      | startup <= 10 us | met      |
|                          |                   | Iref 11.5 uA                                |                  |          |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | amp_ac            | gain 85.4 dB (vin 0.15), UGBW 1.67 MHz,     | >= 80 dB,        | met      |
|                          |                   | PM 80.0 deg (150 pF); VDD - V1              | >= 1 MHz, >= 45  |          |
|                          |                   | 0.441 V                                     |                  |          |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | dac_settle        | settle 1.17 us; v4_out_us 0.72              | settling <= 3 us | met      |
+                          +-------------------+---------------------------------------------+------------------+----------+
|                          | dac_inl           | INL 0.137 LSB, DNL 0.105 LSB                | inl <= 0.5 LSB   | met      |
+--------------------------+-------------------+---------------------------------------------+------------------+----------+
| all four                 | local_loop        | not measured: the deck still alters         | local_loop_pm    | not run  |
|                          |                   | ``v.xa.vlb``, which the amplifier no longer | >= 45 deg        |          |
|                          |                   | has (its break is now an rppd, S4); the     |                  |          |
|                          |                   | bench is being rewritten                    |                  |          |
+--------------------------+-------------------+---------------------------------------------+------------------+----------+
| all four                 | dac_settle, 150 pF| not run yet (row settling_load_ends, added  | settling <= 3 us | not run  |
|                          |                   | after this run for S10's second case)       |                  |          |
+--------------------------+-------------------+---------------------------------------------+------------------+----------+

UGBW is the ugbw row's figure (100 pF, worst over vin); the phase margin is the worst over
20-150 pF and vin. Every locked row that ran is met at every crossing. Outside the locked rows, two of the project's
aims are missed at the slow and cold crossings: the gain margin at 20 pF is 5.5-5.9 dB (S3's aim
is 10 dB; 5.9 dB at the locked ss_cold too), and V4 is out of its window for 2.55 us after a step
at x_ss_cold_hv (S2's aim is 0.5 us; the window 0.35-0.75 V is fixed, not scaled with the
1.32 V supply, so part of this is the window). Both belong to the amplifier's repair.

Rerun: ``make crossings``; then replace the table above from ``build/crossings/spec/table.md``
and each bench's lines in ``build/crossings`` (``signoff sim`` prints every figure).
