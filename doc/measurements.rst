Measurement scripts
===================

Tcl, each with its tcltest file in tests/ (``tclsh tests/all.tcl``). scripts/meas.tcl holds the
benches' procs (settling, INL, loop gain, supply current); the two below are newer.

THD and the sine code sequence (scripts/thd.tcl, namespace mapli::thd)
----------------------------------------------------------------------

Sourced by other scripts (it sources meas.tcl beside it). T and V are lists (time in s, value),
as ``read_wave`` or ngspice's wrdata give them; the record is [T0, T0 + M/F0), exactly M cycles
of F0, resampled linearly at K uniform points (K a power of two, default 32768 = 8 a code at
N = 4096), so harmonic h sits at bin h M.

+--------------------------------------+------------------------------------------------------------+
| proc                                 | returns                                                    |
+======================================+============================================================+
| ``codes M N``                        | N codes round(127.5 + 127.5 sin(2 pi M n / N)), clipped to |
|                                      | 0..255; error unless M, N are integers, coprime, 2 M < N   |
+--------------------------------------+------------------------------------------------------------+
| ``read_wave PATH``                   | {T V} of a two-column wrdata file; error on a missing file |
|                                      | or a garbled line                                          |
+--------------------------------------+------------------------------------------------------------+
| ``thd_dbc T V T0 F0 M ?H? ?K?``      | 10 log10(sum_{h=2..H} P_h / P_1), dBc (H default 10)       |
+--------------------------------------+------------------------------------------------------------+
| ``harmonics_dbc T V T0 F0 M ?H? ?K?``| {2 L2 3 L3 ... H LH}: each harmonic's level, dBc           |
+--------------------------------------+------------------------------------------------------------+
| ``spectrum_dbc T V T0 F0 M ?K?``     | K/2 + 1 levels in dBc against the fundamental, bin k at    |
|                                      | k F0 / M (one-sided; floor -300 dBc)                       |
+--------------------------------------+------------------------------------------------------------+

Each of the last three fails on: a record not inside the waveform, time not strictly
increasing, fewer than 2 H M + 1 samples in the record or K <= 2 H M, a garbled or non-finite
number, lists of unequal length, and a fundamental that holds less than half the record's AC
power (a record that is not M cycles of F0, or a flat one). ngspice writes wrdata with 8
significant digits unless ``set numdgt=12`` (or more) is given, which a long transient needs so
that two close time points do not print as one.

An ideal staircase of ``codes 41 4096`` (quantisation alone) measures -77.2 dBc
(tests/thd.test, thd-9).

String mismatch INL (scripts/mismatch_inl.tcl)
----------------------------------------------

``tclsh scripts/mismatch_inl.tcl ?-samples S? ?-seed N? ?-out PATH? ?-cell PATH?`` (defaults
1000, 20261225, build/mismatch_inl/result.txt, cells/mapli_taps.sp; needs PDK_ROOT); ``make
mismatch-inl`` runs it. It prints and writes "name = number" lines:

+---------------------------+------------------------------------------------------------------+
| figure                    | meaning                                                          |
+===========================+==================================================================+
| unit_ohm, head_ohm        | a unit's nominal resistance and the part of it in its two heads  |
+---------------------------+------------------------------------------------------------------+
| unit_sigma_pct            | a unit's relative sigma (sheet, width and length terms of the    |
|                           | kit's r3_cmc mismatch; heads unvaried)                           |
+---------------------------+------------------------------------------------------------------+
| worst_inl_lsb             | the largest endpoint INL magnitude of any code in any sample     |
+---------------------------+------------------------------------------------------------------+
| worst_mean_lsb,           | mean and sigma (n - 1) of each sample's largest INL magnitude,   |
| worst_sigma_lsb,          | and mean + 3 sigma                                               |
| worst_mean_3sigma_lsb     |                                                                  |
+---------------------------+------------------------------------------------------------------+
| mid_inl_sigma_lsb         | sigma of the INL at code 128                                     |
+---------------------------+------------------------------------------------------------------+
| samples_over_limit        | samples with a code over 0.5 LSB                                 |
+---------------------------+------------------------------------------------------------------+

The recorded run is in doc/long_runs.rst.
