Benches
=======

Plain ngspice decks in benches/, run through signoff: ``signoff sim signoff/mapli.toml BENCH
--corner CORNER`` (all four locked corners without ``--corner``; ``--schematic`` simulates
mapli_amp from its schematic instead of its extraction). signoff supplies the models, the
corner's supply as ``{vdd}``, the temperature, the seed and the cells. A deck prints figures as
"name = number" and writes files in its run folder; the post script that signoff/mapli.toml
names for it reads them and prints more (doc/scripts.rst).

Two set-ups recur:

- amplifier: mapli_amp biased by mapli_bias, INP driven through 1 kOhm, load 100 pF || 25 kOhm
  to ground.
- DAC: mapli_dac on transistors (the logic as the synthesised standard cells of
  build/logic/mapli_logic.spice), supplies at ``{vdd}``; the references are ideal 0.45 V and
  0.15 V sources through 50 Ohm (their pin voltages are the ideal end points) with 1 pF of pad
  and wire at each pin; logic inputs and the clock are PWL sources through 50 Ohm with 1 ns
  edges; load 100 pF || 25 kOhm. RST_N is low at the operating point (the register at code 0,
  the buffer settled) and rises at 50 ns; each code's D is set up 100 ns and LD 50 ns before
  its CLK edge, and the clock toggles only at those edges. Every DAC deck that runs a
  transient (dac_settle, dac_func, dac_idd, dac_prbs, dac_walk and the model bench's
  benches/model/step.sp) includes benches/tran_options.sp, its integration and tolerances: gear
  integration, reltol 1e-4, KLU (doc/failures.rst 51-53; signoff inlines the include into
  each run's run.sp). In those decks each 1 ns logic edge is written as ten 0.1 ns steps of the
  same ramp, so that ngspice steps through it in at most 0.1 ns; with one 1 ns segment the
  standard cells' Newton iterates could run away in an edge and stop the run (53).

+--------------+--------------------------------------------------------+--------------------------+
| bench        | set-up                                                 | prints                   |
+==============+========================================================+==========================+
| amp_ac       | Amplifier in unity gain, INP at vin (0.3 V unless a    | vdd_minus_v1, v4_op (V,  |
|              | row sets it), load cload || 25 kOhm. The DC loop is    | operating point);        |
|              | closed through Lbrk (1 GH); AC enters INN through Cbrk | loop.txt (re and im of   |
|              | (1 F), so T = -v(OUT)/v(INN) is the loop gain,         | T) for post_loop.tcl:    |
|              | positive real at low frequency. AC from 1 Hz to 1 GHz, | gain_db, ugbw_mhz,       |
|              | 40 points a decade.                                    | pm_deg, gain_margin_db   |
+--------------+--------------------------------------------------------+--------------------------+
| amp_offset   | Amplifier with INN tied to OUT, INP at 0.3 V (no DC    | offset_mv = OUT - INP    |
|              | drop across the 1 kOhm). With a row's samples = N      |                          |
|              | signoff turns the kit's mismatch on and runs N seeds;  |                          |
|              | without, the figure is the corner's systematic offset. |                          |
+--------------+--------------------------------------------------------+--------------------------+
| amp_sens     | Typed out by scripts/gen_amp_sens.tcl from             | sens_<device>: the       |
|              | cells/mapli_amp.sp; amp_offset's set-up. For each MOS  | change of OUT - INP in   |
|              | in the deck in turn, delvto = +1 mV and an operating   | mV per mV;               |
|              | point. The script takes every MOS of the cell. Run:    | scripts/sens_table.tcl   |
|              | ``signoff sim signoff/mapli.toml amp_sens --corner tt  | turns the run's log into |
|              | --schematic``.                                         | the offset budget per    |
|              |                                                        | device                   |
+--------------+--------------------------------------------------------+--------------------------+
| bias_startup | mapli_bias loaded by mapli_amp's bias inputs           | the Iref line;           |
|              | (amplifier in unity gain, INP at 0.3 V). An operating  | startup_ref.txt (Iref,   |
|              | point at full supply, seeded in the live state         | A), startup.txt (time,   |
|              | (.nodeset): Iref, the bias cell's supply current       | current),                |
|              | through VIB; the deck stops with an error unless Iref  | startup_ramp.txt (ramp   |
|              | is within 0.5x to 2x of the design value, 10.3 uA x T  | end, s) for              |
|              | / 300.15 K. Then the supply ramps from 0 to vdd in     | post_startup.tcl:        |
|              | tramp (the row sets a fast and a slow ramp), every     | start_us, iref_ua        |
|              | node from 0 (uic), and runs on 30 us with a 20 ns      |                          |
|              | maximum step.                                          |                          |
+--------------+--------------------------------------------------------+--------------------------+
| dac_settle   | DAC, load cload || 25 kOhm. Code 255 is loaded by the  | settle.txt, v4.txt,      |
|              | CLK edge at 1 us and code 0 by the edge at 6 us;       | v4_window.txt,           |
|              | windows 1-6 us and 6-11 us. V4's window is 0.324-0.694 | settle_edges.txt for     |
|              | VDD (0.35-0.75 V at 1.08 V: M401, M402 and their       | post_settle.tcl 0.59e-3  |
|              | cascodes saturated, R3).                               | --v4 (half an LSB):      |
|              |                                                        | settle_us,               |
|              |                                                        | settle_rise_us,          |
|              |                                                        | settle_fall_us,          |
|              |                                                        | overshoot_mv,            |
|              |                                                        | undershoot_mv, v4_out_us |
+--------------+--------------------------------------------------------+--------------------------+
| dac_func     | DAC. Codes 0, 255, 127, 128, 31 and 32 are clocked in  | func.txt ("code vout     |
|              | by CLK edges at 0.2, 4.2, ... 20.2 us and each is held | vrefh vrefl") for        |
|              | 4 us; OUT and the reference pins are sampled 3.9 us    | post_func.tcl:           |
|              | after each edge. The CLK, LD and D lines are typed out | worst_error_lsb          |
|              | by scripts/gen_func.tcl from this code list            |                          |
|              | (tests/gen_func.test checks the deck against it).      |                          |
+--------------+--------------------------------------------------------+--------------------------+
| dac_idd      | DAC. One CLK edge at 0.2 us loads code 128; the clock  | idd.txt (i(Vdd),         |
|              | stays low afterwards. The deck stops with an error     | i(Vddd), v(OUT)) for     |
|              | unless OUT at 7 us is within 2 LSB of code 128's       | post_idd.tcl 25e3 2e-6   |
|              | level, so that a register that did not load cannot     | 7e-6: idd_ua, the mean   |
|              | pass (R4).                                             | of -(I(VDD) + I(VDDD)) - |
|              |                                                        | V(OUT)/25 kOhm over 2-7  |
|              |                                                        | us; the references'      |
|              |                                                        | current is not in it     |
+--------------+--------------------------------------------------------+--------------------------+
| dac_inl      | The synthesised mapli_decoder drives mapli_dac_path    | amp_iin_pa, the largest  |
|              | (matrix and string) with the register left out: D0..D7 | current drawn from VAMP  |
|              | are DC levels, 0 or vdd, made from a code voltage CODE | over its sweep;          |
|              | by behavioural sources. The buffer (mapli_amp,         | inl_tap.txt (the tap     |
|              | mapli_bias and the output wire as in mapli_dac_core)   | voltage at the buffer's  |
|              | sits in the same deck with its input on a source VAMP: | input per code) and      |
|              | the operating point splits at the buffer's MOS gate    | inl_buf.txt (the         |
|              | (doc/failures.rst 18). Sweep 1: CODE from 0 to 255 in  | buffer's transfer) for   |
|              | steps of 1; sweep 2: VAMP from 0.148 to 0.452 V in 0.1 | post_inl.tcl --compose:  |
|              | mV steps; the deck stops with an error if a sweep      | inl_lsb, dnl_lsb         |
|              | gives fewer points. References as in the DAC set-up.   |                          |
+--------------+--------------------------------------------------------+--------------------------+
| dac_prbs     | Typed out by scripts/gen_prbs.tcl with its code list   | prbs.txt ("code vout     |
|              | benches/dac_prbs.codes (73 codes, seed 20261225); DAC  | vrefh vrefl") for        |
|              | without the pad capacitance at the reference pins.     | post_prbs.tcl            |
|              | Each code is held 3 us after its CLK edge (the first   | benches/dac_prbs.codes:  |
|              | at 0.2 us), with one more CLK pulse with LD low        | worst_error_lsb,         |
|              | mid-hold; sampled 2.9 us after each edge. Run by       | codes_checked,           |
|              | ``make prbs`` on runs/prbs.toml (doc/long_runs.rst).   | worst_code               |
+--------------+--------------------------------------------------------+--------------------------+
| dac_walk     | Typed out by scripts/gen_walk.tcl with its code list   | walk.txt ("code vout     |
|              | benches/dac_walk.codes (code 0, then 40 random codes,  | vrefh vrefl"), settle.txt|
|              | seed 20261226); DAC set-up. Each code is clocked in as | and settle_edges.txt for |
|              | in dac_func, CLK edges at 0.2, 4.2, ... 160.2 us, held | post_walk.tcl            |
|              | 4 us and sampled 3.9 us after its edge. Run by ``make  | benches/dac_walk.codes   |
|              | walk`` on runs/walk.toml (doc/long_runs.rst).          | 0.59e-3: err_NN_lsb,     |
|              |                                                        | worst_error_lsb,         |
|              |                                                        | codes_checked,           |
|              |                                                        | worst_code, settle_us    |
+--------------+--------------------------------------------------------+--------------------------+
| local_loop   | Amplifier in unity gain into cload || 25 kOhm (100 pF; | loop_lo.txt (0.15 V) and |
|              | make crossings adds 150 pF), INP at 0.15 V, then at    | loop_hi.txt (0.45 V), re |
|              | 0.45 V. The damping stage's local bias loop is broken  | and im of v(VB4A) and    |
|              | at the amplifier's rppd Rlb, between the loop's diode  | v(VB4) in both runs, for |
|              | (VB4A, return side) and M402b's gate (VB4, forward     | post_middlebrook.tcl:    |
|              | side), by Middlebrook's double injection: Ipair drives | gain_db, crossover_mhz,  |
|              | 1 A out of VB4A and into VB4, then Iinj 1 A into VB4   | pm_deg                   |
|              | alone. AC from 1 Hz to 1 GHz.                          |                          |
+--------------+--------------------------------------------------------+--------------------------+
| logic_smoke  | build/logic/mapli_logic.spice (make logic); inputs     | smoke_dc_codes,          |
|              | through 50 Ohm with 1 ns edges, each output loaded     | smoke_dc_failures,       |
|              | with 20 fF. Part 1, the decoder alone: D as DC levels, | smoke_tran_checks,       |
|              | one operating point for each of 16 codes; every ROW    | smoke_tran_failures      |
|              | and COL line against the serpentine mapping (ROW       |                          |
|              | one-hot of D[7:4]; COL one-hot of D[3:0] on even rows, |                          |
|              | of 15 - D[3:0] on odd rows). Part 2, register and      |                          |
|              | decoder: reset, load 30 (row 1, column line 1), hold   |                          |
|              | it while D = 255 and CLK runs with LD = 0, load 195    |                          |
|              | (row 12, column line 3), then RST_N low clears it to   |                          |
|              | code 0 while CLK runs. A line below 0.2 vdd or above   |                          |
|              | 0.8 vdd is a level; anything between fails.            |                          |
+--------------+--------------------------------------------------------+--------------------------+
| taps_inl     | signoff/mapli_taps.toml: the tap array alone           | taps_inl.txt (V(DACV)    |
|              | (mapli_taps, its extraction), references as in the DAC | per code) for            |
|              | set-up but with no pad capacitance (DC only). A code   | post_taps_inl.tcl:       |
|              | voltage CODE selects one ROW and one COL line through  | inl_lsb, dnl_lsb;        |
|              | behavioural sources at vdd or 0 V, each through 1 kOhm | r_string_kohm and        |
|              | (the serpentine: row floor(code/16), column line j on  | i_other_na (out of the   |
|              | even rows and 15 - j on odd rows). DACV drives only    | VREFL pin less in at the |
|              | the gate of a copy of the buffer's input transistor    | VREFH pin) at code 128   |
|              | M103 (source and n-well at 0.9 V, drain at 0.25 V).    |                          |
|              | One DC sweep of CODE from 0 to 255 in steps of 1; the  |                          |
|              | deck stops with an error if it gives other than 256    |                          |
|              | points.                                                |                          |
+--------------+--------------------------------------------------------+--------------------------+
| vth_vs_l     | Chooses the length of the tap and column switches:     | vth_lX, ron_lX_kohm,     |
|              | make vth runs it at ss_cold (least overdrive) and      | ioff0_lX_na and          |
|              | ff_hot (most leakage). The set-up of each figure is in | ioff_lX_na for L from    |
|              | doc/switch_length.rst.                                 | 0.13 to 4 um (l0p13 =    |
|              |                                                        | 0.13 um); r_string_kohm, |
|              |                                                        | sw_err_lsb,              |
|              |                                                        | line_err_lsb; ron_kohm   |
|              |                                                        | and ioff_na of the       |
|              |                                                        | switches' size           |
+--------------+--------------------------------------------------------+--------------------------+

The logic's Icarus bench, benches/logic_tb.sv, is described in doc/datasheet.rst (logic_sim).
