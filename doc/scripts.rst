Make targets, scripts and tests
===============================

Everything runs from the project's root and needs what README.md lists (the kit in
``$PDK_ROOT``, ngspice, Yosys, KLayout with ``$PYTHON_EXE``, tclsh with tcllib, signoff).

Make targets
------------

``make run`` and ``make test`` are README.md's two commands. The others:

+--------------------+-------------------------------------------+---------------------------------+
| target             | runs                                      | leaves                          |
+====================+===========================================+=================================+
| make logic         | synth/synth.tcl in Yosys, then            | build/logic/mapli_logic.spice   |
|                    | scripts/logic_spice.tcl                   | (and .blif, .v, stat.txt,       |
|                    |                                           | yosys.log)                      |
+--------------------+-------------------------------------------+---------------------------------+
| make cells         | types out the tap array's cell into       | a line a cell                   |
|                    | build/cells/ and fails if it differs from |                                 |
|                    | the committed cells/                      |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make cells-update  | types it out and copies it into cells/    | cells/mapli_taps.sp             |
|                    | (then commit it)                          |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make layout        | each drawn block's layout/CELL.py in      | build/layout/CELL.gds           |
|                    | KLayout's batch mode with the kit's       |                                 |
|                    | SG13_dev PCells (DRAWN: mapli_amp         |                                 |
|                    | mapli_bias mapli_taps)                    |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make layout-png    | the same, with a picture                  | doc/img/layout_CELL.png         |
+--------------------+-------------------------------------------+---------------------------------+
| make rules         | scripts/rules.py on each drawn block's    | the rules' figures, a block     |
|                    | build/layout/CELL.gds, top cell CELL;     | after another                   |
|                    | fails on a violation in any               |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make signoff       | signoff run on signoff/mapli_amp.toml,    | build/signoff/NAME/             |
|                    | signoff/mapli_bias.toml,                  |                                 |
|                    | signoff/mapli_taps.toml, then on          |                                 |
|                    | signoff/mapli.toml                        |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make owntests      | tclsh tests/all.tcl                       | "N passed, N failed" last       |
+--------------------+-------------------------------------------+---------------------------------+
| make vth           | vth_vs_l at ss_cold and ff_hot            | doc/switch_length.rst           |
|                    | (VTH_CONFIG, default signoff/mapli.toml)  |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make -j 2 prbs     | dac_prbs on runs/prbs.toml at the four    | build/prbs/CORNER/run.txt (the  |
|                    | locked corners (PRBS_CORNERS), one thread | corner's figures and wall time) |
|                    | each; over 40 minutes a corner with the   | and build/prbs/summary.txt; a   |
|                    | extracted amplifier                       | failed corner leaves            |
|                    |                                           | build/prbs/CORNER.txt and no    |
|                    |                                           | run.txt, so make stops there    |
|                    |                                           | and reruns it next time         |
+--------------------+-------------------------------------------+---------------------------------+
| make -j 3 walk     | dac_walk on runs/walk.toml at the four    | build/walk/CORNER/run.txt and   |
|                    | locked corners (WALK_CORNERS), one thread | build/walk/summary.txt, as make |
|                    | each                                      | prbs                            |
+--------------------+-------------------------------------------+---------------------------------+
| make -j 3          | dac_settle_tight (runs/settle_tight.toml) | build/tight/CORNER.log (the     |
| settle-tight       | at the four corners (TIGHT_CORNERS), at   | figures at each load and the    |
|                    | 20, 100 and 150 pF (TIGHT_LOADS): the     | wall time); a failed corner     |
|                    | settling bench with reltol 1e-5 and a     | leaves CORNER.log.tmp only      |
|                    | 0.5 ns maximum step                       |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make crossings     | bias_startup, amp_ac, local_loop,         | build/crossings/spec/table.md,  |
|                    | dac_settle and dac_inl (CROSSING_BENCHES) | the table of doc/crossings.rst  |
|                    | at the crossing corners of                |                                 |
|                    | runs/crossings.toml, CROSSING_JOBS (2) at |                                 |
|                    | a time                                    |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make               | taps_inl on the extracted tap array at tt | build/taps_crossings/spec/      |
| taps-crossings     | and five crossing corners                 | table.md; about 2 minutes       |
|                    | (runs/taps_crossings.toml), two at a time |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make mismatch-inl  | scripts/mismatch_inl.tcl, 1000 samples,   | build/mismatch_inl/result.txt   |
|                    | seed 20261225 (MISMATCH_SAMPLES,          |                                 |
|                    | MISMATCH_SEED); no simulation, seconds    |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make               | a file copy of the sources in             | build/fault_logic.txt (figures  |
| fault-logic-inl    | build/fault_logic/ with this tree's       | and wall time)                  |
|                    | layout, patched with                      |                                 |
|                    | tests/faults/odd_rows_not_reversed.patch, |                                 |
|                    | its logic synthesised, then dac_inl at tt |                                 |
|                    | on runs/fault_logic.toml; fails unless    |                                 |
|                    | the inl row is missed                     |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make fault-model   | the model bench at the four corners on    | build/fault_model.txt (each     |
|                    | runs/fault_model.toml, on a file copy of  | corner's figures and the wall   |
|                    | the sources in build/fault_model/ with    | time)                           |
|                    | this tree's logic, patched with           |                                 |
|                    | tests/faults/ava_leg_half.patch (Mc1 and  |                                 |
|                    | Mcb1 at half size) and its layout redrawn |                                 |
+--------------------+-------------------------------------------+---------------------------------+
| make plots         | scripts/plots.tcl on the run folders of   | ``doc/img/*.png``               |
|                    | one sign-off run (RUNDIR, default         |                                 |
|                    | build/signoff/mapli/spec; MODELDIR);      |                                 |
|                    | installs gnuplot-nox if gnuplot is        |                                 |
|                    | missing (make plot-tool); runs no         |                                 |
|                    | simulation                                |                                 |
+--------------------+-------------------------------------------+---------------------------------+

Post scripts
------------

Run by signoff after each run of their deck (signoff/mapli.toml's ``post``), from the root,
with ``SIGNOFF_DIR`` set to the run folder, where the files named below are read. Each prints
"name = number" lines; a missing, empty or garbled file, an unparsed line, a non-finite number
or a figure that cannot be decided prints an error on stderr and exits 1 with no
figure, never a default value. The procedures are in scripts/meas.tcl (post_startup.tcl holds
its own), and tests/meas.test and tests/startup.test call them directly.

Data files are ngspice wrdata output: whitespace-separated columns, no header (wr_vecnames
unset), and with several vectors the scale repeated before each one ("x y1 x y2 ..."). Blank
lines are skipped; any other line must hold exactly the expected count of finite numbers.

+----------------------------+------------------------------+--------------------------------------+
| script                     | reads                        | prints                               |
+============================+==============================+======================================+
| post_loop.tcl FILE ...     | each FILE: wrdata of re(T)   | the worst (smallest) over the files  |
|                            | and im(T) ("freq re(T) freq  | of: gain_db, 20 log10 abs(T) at the  |
|                            | im(T)"), T signed so that a  | lowest frequency; ugbw_mhz, the      |
|                            | stable unity-gain buffer has | first crossing of abs(T) = 1,        |
|                            | T = +A at low frequency      | interpolated in log f; pm_deg, the   |
|                            |                              | smallest 180 + phase(T) over every   |
|                            |                              | crossing of abs(T) = 1, the phase    |
|                            |                              | unwrapped from the lowest frequency; |
|                            |                              | gain_margin_db, the smallest -20     |
|                            |                              | log10 abs(T) where the unwrapped     |
|                            |                              | phase crosses -180 (mod 360) above   |
|                            |                              | the first unity crossing, or, if it  |
|                            |                              | never does within the sweep, -20     |
|                            |                              | log10 abs(T) at the highest          |
|                            |                              | frequency (a bound, noted on stderr) |
+----------------------------+------------------------------+--------------------------------------+
| post_middlebrook.tcl FILE  | each FILE: wrdata of eight   | the worst over the files of gain_db, |
| ...                        | vectors, re and im of v(A)   | crossover_mhz (the first crossing of |
|                            | and v(B) with a current pair | abs(T) = 1) and pm_deg (over every   |
|                            | across the break resistor    | crossing); the break resistor is     |
|                            | (run 1), then with a current | solved from the two runs             |
|                            | into B alone (run 2); A is   |                                      |
|                            | the return side, B the       |                                      |
|                            | forward side (a gate)        |                                      |
+----------------------------+------------------------------+--------------------------------------+
| post_settle.tcl TOL_V      | settle.txt ("time v(out)");  | final = the time mean of v(out) over |
| ?--v4?                     | settle_edges.txt, a line     | the last 10 % of a window.           |
|                            | "edge T_EDGE T_END" a step;  | settle_us: worst over the steps of   |
|                            | with --v4 also v4.txt ("time | the last time in the window at which |
|                            | v(V4)") and v4_window.txt    | abs(v(out) - final) > TOL_V, from    |
|                            | ("window LO HI", volts,      | T_EDGE; settle_rise_us,              |
|                            | written by the deck from its | settle_fall_us: the same over the    |
|                            | own supply)                  | rising and the falling steps;        |
|                            |                              | overshoot_mv, undershoot_mv: worst   |
|                            |                              | excursion beyond final after a       |
|                            |                              | rising / falling step (>= 0);        |
|                            |                              | v4_out_us: worst last time V4 is     |
|                            |                              | outside [LO, HI] after an edge (0 if |
|                            |                              | never). Errors also: a step smaller  |
|                            |                              | than TOL_V, out of band at T_END or  |
|                            |                              | inside the last 10 %                 |
+----------------------------+------------------------------+--------------------------------------+
| post_inl.tcl ?--compose?   | inl.txt ("code vout", codes  | with the endpoint line through codes |
|                            | 0..255 once each, any        | 0 and 255, LSB = (v255 - v0) / 255:  |
|                            | order); with --compose       | inl_lsb, max abs(v(k) - line(k)) /   |
|                            | inl_tap.txt ("code vtap")    | LSB; dnl_lsb, max abs(v(k+1) - v(k)  |
|                            | and inl_buf.txt ("vin vout") | - LSB) / LSB. Errors also: a code    |
|                            | instead, composed as         | missing, repeated or out of range,   |
|                            | vout(code) = the buffer's    | v255 <= v0, a tap voltage outside    |
|                            | transfer interpolated at     | the buffer sweep                     |
|                            | vtap(code) and written to    |                                      |
|                            | inl.txt                      |                                      |
+----------------------------+------------------------------+--------------------------------------+
| post_func.tcl              | func.txt ("code vout vrefh   | worst_error_lsb, max abs(vout -      |
|                            | vrefl")                      | ideal) / LSB, ideal = vrefl +        |
|                            |                              | code/256 (vrefh - vrefl), LSB =      |
|                            |                              | (vrefh - vrefl) / 256. Errors also:  |
|                            |                              | a code out of 0..255, vrefh <= vrefl |
+----------------------------+------------------------------+--------------------------------------+
| post_prbs.tcl CODES        | CODES, one code a line (the  | worst_error_lsb as post_func.tcl,    |
|                            | sequence that gen_prbs.tcl   | codes_checked, worst_code. Errors    |
|                            | typed into the deck);        | also: rows missing or out of order   |
|                            | prbs.txt ("code vout vrefh   | against CODES                        |
|                            | vrefl")                      |                                      |
+----------------------------+------------------------------+--------------------------------------+
| post_walk.tcl CODES TOL_V  | CODES as post_prbs.tcl       | as post_prbs.tcl, and err_NN_lsb,    |
|                            | (gen_walk.tcl's list);       | each row's signed error (vout -      |
|                            | walk.txt ("code vout vrefh   | ideal) / LSB, NN its place from 00;  |
|                            | vrefl"); settle.txt and      | settle_us, settle_rise_us and        |
|                            | settle_edges.txt as          | settle_fall_us over the walk's steps |
|                            | post_settle.tcl              | as post_settle.tcl                   |
+----------------------------+------------------------------+--------------------------------------+
| post_idd.tcl RLOAD T0 T1   | idd.txt, wrdata of i(VDD),   | idd_ua, the time mean (trapezoidal)  |
|                            | i(VDDD) and v(OUT); the      | over [T0, T1] of -(I(VDD) + I(VDDD)) |
|                            | arguments are plain numbers  | - V(OUT)/RLOAD. ngspice gives a      |
|                            | (25e3 2e-6 7e-6), no SPICE   | delivering source a negative         |
|                            | suffixes                     | current, so a result <= 0 is an      |
|                            |                              | error (a sign is wrong)              |
+----------------------------+------------------------------+--------------------------------------+
| post_taps_inl.tcl          | taps_inl.txt ("code          | inl_lsb and dnl_lsb as post_inl.tcl  |
|                            | v(DACV)", signoff/           | (its procedure in meas.tcl). Errors  |
|                            | mapli_taps.toml's taps_inl)  | also: other than 256 rows, an        |
|                            |                              | argument                             |
+----------------------------+------------------------------+--------------------------------------+
| post_startup.tcl           | startup_ref.txt (Iref, A),   | start_us, the last time at which the |
|                            | startup.txt ("time           | current is more than 2 % from Iref,  |
|                            | current"), startup_ramp.txt  | less the ramp's end, floored at 0;   |
|                            | (the ramp's end, s)          | iref_ua. Error also: a current not   |
|                            |                              | within 2 % of Iref at the end of the |
|                            |                              | run                                  |
+----------------------------+------------------------------+--------------------------------------+

Other scripts
-------------

+--------------------------+------------------------------+----------------------------------------+
| script                   | usage                        | writes or prints                       |
+==========================+==============================+========================================+
| scripts/gen_taps.tcl     | tclsh scripts/gen_taps.tcl   | OUT, default cells/mapli_taps.sp: unit |
|                          | ?OUT? (make cells)           | k + 1 from tap k to tap k + 1 (tap 0   |
|                          |                              | is VREFL, unit 256 ends at VREFH),     |
|                          |                              | bodies to VSS; tap switch S(r,c) from  |
|                          |                              | column line CL<c> to tap 16 r + j,     |
|                          |                              | gate ROW<r>; column switch K(c) from   |
|                          |                              | CL<c> to DACV, gate COL<c>; the two    |
|                          |                              | reference MIMs. Kit devices only       |
+--------------------------+------------------------------+----------------------------------------+
| scripts/gen_prbs.tcl     | tclsh scripts/gen_prbs.tcl   | benches/dac_prbs.sp and                |
|                          | ?DECK CODES?                 | benches/dac_prbs.codes (defaults);     |
|                          |                              | nothing if the sequence misses any of: |
|                          |                              | every row entered and left, every      |
|                          |                              | column line entered, row steps up and  |
|                          |                              | down and from even and odd rows, a     |
|                          |                              | serpentine join each way               |
+--------------------------+------------------------------+----------------------------------------+
| scripts/gen_walk.tcl     | tclsh scripts/gen_walk.tcl   | benches/dac_walk.sp and                |
|                          | ?DECK CODES?                 | benches/dac_walk.codes (defaults, both |
|                          |                              | committed): code 0, then 40 codes from |
|                          |                              | Tcl's rand() seeded 20261226, each     |
|                          |                              | unlike the one before                  |
+--------------------------+------------------------------+----------------------------------------+
| scripts/gen_amp_sens.tcl | tclsh                        | OUT, default benches/amp_sens.sp, from |
|                          | scripts/gen_amp_sens.tcl     | the MOS devices of cells/mapli_amp.sp  |
|                          | ?OUT?                        |                                        |
+--------------------------+------------------------------+----------------------------------------+
| scripts/gen_func.tcl     | tclsh scripts/gen_func.tcl   | stdout: dac_func's CLK, LD and D0..D7  |
|                          |                              | lines for the codes 0 255 127 128 31   |
|                          |                              | 32 (in benches/dac_func.sp)            |
+--------------------------+------------------------------+----------------------------------------+
| scripts/logic_spice.tcl  | tclsh                        | OUT, an ngspice netlist of the BLIF    |
|                          | scripts/logic_spice.tcl BLIF | (named connections) with the kit's     |
|                          | KIT_SPICE OUT (make logic)   | subcircuits of the cells used at its   |
|                          |                              | end; bus bits as plain names (D[3] is  |
|                          |                              | D3); ports mapli_decoder D0..D7        |
|                          |                              | ROW0..ROW15 COL0..COL15 VDDD VSS and   |
|                          |                              | mapli_logic VDDD VSS CLK RST_N LD      |
|                          |                              | D0..D7 ROW0..ROW15 COL0..COL15; the    |
|                          |                              | cells' VDD and VSS on VDDD and VSS. A  |
|                          |                              | .names, .latch or .conn line, an       |
|                          |                              | unknown cell, an unconnected input pin |
|                          |                              | or a port set that differs stops it    |
|                          |                              | with an error and no file              |
+--------------------------+------------------------------+----------------------------------------+
| synth/synth.tcl          | yosys -c synth/synth.tcl     | build/logic/mapli_logic.blif, .v (for  |
|                          | (make logic)                 | reading) and stat.txt, mapped to the   |
|                          |                              | kit's typical library (1.20 V, 25 C);  |
|                          |                              | mapli_decoder stays a module of its    |
|                          |                              | own                                    |
+--------------------------+------------------------------+----------------------------------------+
| scripts/sens_table.tcl   | tclsh scripts/sens_table.tcl | from amp_sens's run.log and the sizes  |
|                          | RUNLOG                       | in cells/mapli_amp.sp, an RST table of |
|                          |                              | the devices whose contribution         |
|                          |                              | abs(sens) x sigma(Vth) is above 0.01   |
|                          |                              | mV, largest first, and the root sum of |
|                          |                              | squares; sigma(Vth) = A_VT / sqrt(W L) |
|                          |                              | of one device, A_VT 3.9 mV um (NMOS)   |
|                          |                              | and 2.2 mV um (PMOS); the amp_offset   |
|                          |                              | mismatch run is the measured total     |
+--------------------------+------------------------------+----------------------------------------+
| scripts/mismatch_inl.tcl | make mismatch-inl            | doc/measurements.rst                   |
+--------------------------+------------------------------+----------------------------------------+
| scripts/thd.tcl          | sourced                      | doc/measurements.rst                   |
+--------------------------+------------------------------+----------------------------------------+
| scripts/model.tcl        | signoff's model bench (reads | in its run folder: model.inc (the      |
|                          | $SIGNOFF_DIR, _HEADER,       | fitted .model card) and one folder a   |
|                          | _NETLIST, _VDD)              | simulation; prints settle_error_pct,   |
|                          |                              | thd_dbc, settle_model_us,              |
|                          |                              | settle_transistor_us,                  |
|                          |                              | settle_model_plain_us and the fitted   |
|                          |                              | parameters fit_* (doc/datasheet.rst,   |
|                          |                              | Model); exit 1 with no figure on any   |
|                          |                              | failed simulation, fit or read         |
+--------------------------+------------------------------+----------------------------------------+
| scripts/model_fit.tcl    | sourced                      | mapli::fit: the loop's phase           |
|                          |                              | crossover, the pair and zero fit       |
|                          |                              | (pair_fit, loop_fit), slew rates, the  |
|                          |                              | closed-loop output resistance and      |
|                          |                              | offset, the tap's R and C, the late    |
|                          |                              | error peak and the recovery bump's     |
|                          |                              | exponent                               |
+--------------------------+------------------------------+----------------------------------------+
| scripts/logic_flow.tcl   | signoff's logic_flow bench   | doc/logic_flow.rst                     |
+--------------------------+------------------------------+----------------------------------------+
| scripts/logic_sim.tcl    | signoff's logic_sim bench;   | doc/datasheet.rst (logic_sim)          |
|                          | tclsh scripts/logic_sim.tcl  |                                        |
|                          | ?--netlist FILE? ?--cells    |                                        |
|                          | DIR?                         |                                        |
+--------------------------+------------------------------+----------------------------------------+
| scripts/rules.py         | $PYTHON_EXE scripts/rules.py | the figures below and a verdict; exit  |
|                          | GDS ?TOPCELL? (make rules);  | 0 if both rules hold, 1 on a           |
|                          | TOPCELL may be left out if   | violation, 2 if it cannot run (a       |
|                          | there is one                 | missing or unreadable GDS, a missing   |
|                          |                              | or ambiguous top cell, no shape on any |
|                          |                              | layer it reads)                        |
+--------------------------+------------------------------+----------------------------------------+
| layout/mapli_amp.py      | make layout: klayout -zz -rd | GDS with the top cell mapli_amp, and   |
|                          | out=GDS ?-rd png=PNG? -r     | PNG if given; its size on stdout       |
|                          | layout/mapli_amp.py with     |                                        |
|                          | KLAYOUT_PATH at the kit's    |                                        |
|                          | klayout folder               |                                        |
+--------------------------+------------------------------+----------------------------------------+
| layout/mapli_bias.py     | the same, -r                 | GDS with the top cell mapli_bias, and  |
|                          | layout/mapli_bias.py         | PNG if given; its size on stdout       |
+--------------------------+------------------------------+----------------------------------------+
| layout/mapli_taps.py     | as layout/mapli_amp.py       | GDS with the top cell mapli_taps (the  |
|                          |                              | tiles as subcells mapli_taps_unit,     |
|                          |                              | _dummy, _bare), and PNG if given; its  |
|                          |                              | size on stdout                         |
+--------------------------+------------------------------+----------------------------------------+

scripts/rules.py measures two rules on the flattened top cell. LU.b: every point of every N+
area in p-well within 20 um (Euclidean) of a substrate tie, the areas as the kit's deck derives
them (N+ = Activ 1/0 not pSD 14/0 nor nSD block 7/21; p-well = the layout's extent not NWell
31/0 nor PWell block 46/21; tie = Activ and pSD in p-well). Wide-metal spacing (M1.e/M1.f,
Mn.e/Mn.f, TM2.bR): the space from a wide part to any shape, the neighbour wide or not. Two
checks make it: the wide part against the whole layer (a separation check), and the wide part
against itself (a space check), because in the first a neighbour that is itself wide shields the
space with its own edge and two wide lines side by side pass it (as they pass the kit's deck,
design review S14). Not measured: every other rule (the kit's DRC is
signoff's), the digital-substrate gap and the inductor exemption of TM2.bR (both count here as
p-well and as metal), fill layers, and 45-degree lines beyond what these checks do with them.

+----------------------------------+---------------------------------------------------------------+
| figure                           | meaning                                                       |
+==================================+===============================================================+
| lub_limit_um, lub_nplus_areas,   | the limit, and the N+ areas and ties found                    |
| lub_ties                         |                                                               |
+----------------------------------+---------------------------------------------------------------+
| lub_violating_areas              | N+ areas with a part farther than the limit from every tie    |
+----------------------------------+---------------------------------------------------------------+
| lub_worst_um                     | the farthest any N+ point lies from its nearest tie, to 1 nm  |
|                                  | ("none" without N+ or without a tie)                          |
+----------------------------------+---------------------------------------------------------------+
| RULE_limit_um, RULE_wide_areas   | for m1_e, m1_f, m2_e ... m5_f and tm2_br: the space limit and |
|                                  | the wide parts found                                          |
+----------------------------------+---------------------------------------------------------------+
| RULE_violations                  | spaces below the limit between a wide part and any shape,     |
|                                  | facing each other over a parallel run above the run limit     |
+----------------------------------+---------------------------------------------------------------+
| RULE_wide_wide_violations        | of those, the spaces between two wide parts                   |
+----------------------------------+---------------------------------------------------------------+
| RULE_min_space_um                | the smallest such space up to twice the limit ("none" if      |
|                                  | none)                                                         |
+----------------------------------+---------------------------------------------------------------+

Tests
-----

``tclsh tests/all.tcl`` (make owntests) runs every ``tests/*.test`` in its own tclsh and prints a
line a file and, last, exactly "N passed, N failed". A file counts as one failure more when it
prints no tcltest total or exits non-zero with no failure counted; a skipped test counts as
failed; it exits 1 if anything failed or no test file was found. Each file also runs alone
(``tclsh tests/NAME.test``).

+-------------------+---------------------------------------------------+--------------------------+
| file              | tests                                             | needs                    |
+===================+===================================================+==========================+
| meas.test         | scripts/meas.tcl and the post scripts, on         |                          |
|                   | synthetic signals whose answers are computed in   |                          |
|                   | the file from closed forms                        |                          |
+-------------------+---------------------------------------------------+--------------------------+
| startup.test      | scripts/post_startup.tcl                          |                          |
+-------------------+---------------------------------------------------+--------------------------+
| taps_inl.test     | scripts/post_taps_inl.tcl run on run folders it   |                          |
|                   | writes: a bow of known height, a gain error, two  |                          |
|                   | errors in both orders, a falling transfer, a      |                          |
|                   | missing, short or garbled file                    |                          |
+-------------------+---------------------------------------------------+--------------------------+
| sens_table.test   | scripts/sens_table.tcl, against answers computed  |                          |
|                   | from the sizes it reads from cells/mapli_amp.sp   |                          |
+-------------------+---------------------------------------------------+--------------------------+
| thd.test          | scripts/thd.tcl, on sums of sines with known      |                          |
|                   | harmonic levels sampled at irregular times        |                          |
+-------------------+---------------------------------------------------+--------------------------+
| mismatch_inl.test | scripts/mismatch_inl.tcl;                         | PDK_ROOT for the tests   |
|                   | tests/cases/mismatch_kit is a made-up rhigh model | that read the kit (they  |
|                   |                                                   | fail without it)         |
+-------------------+---------------------------------------------------+--------------------------+
| rules.test        | scripts/rules.py on layouts that                  | PYTHON_EXE               |
|                   | tests/cases/rule_cases.py writes into             |                          |
|                   | build/rule_cases/, one that breaks and one that   |                          |
|                   | keeps each rule                                   |                          |
+-------------------+---------------------------------------------------+--------------------------+
| logic_flow.test   | scripts/logic_flow.tcl's report reading, on       |                          |
|                   | excerpts in tests/cases/logic_flow/               |                          |
+-------------------+---------------------------------------------------+--------------------------+
| logic_sim.test    | scripts/logic_sim.tcl: its result reading, and    |                          |
|                   | its runs with stand-in iverilog and vvp           |                          |
|                   | (tests/cases/logic_sim_bin/)                      |                          |
+-------------------+---------------------------------------------------+--------------------------+
| model_fit.test    | scripts/model_fit.tcl, on loops and waveforms     |                          |
|                   | written out in the file; scripts/model.tcl        |                          |
|                   | without its run folder or netlist                 |                          |
+-------------------+---------------------------------------------------+--------------------------+
| gen_func.test     | scripts/gen_func.tcl against benches/dac_func.sp, |                          |
|                   | and the codes its D lines carry                   |                          |
+-------------------+---------------------------------------------------+--------------------------+
| plots.test        | scripts/plot_data.tcl (DNL from INL, the offset   | gnuplot for the tests    |
|                   | histogram, the figures read back) and             | that draw (they fail     |
|                   | scripts/plots.tcl on a synthetic run tree         | without it)              |
+-------------------+---------------------------------------------------+--------------------------+
