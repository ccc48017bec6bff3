# Mapli

Mapli is an 8-bit resistor-string DAC with a buffered output, for the analog peripheral of a
microcontroller, on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 125 C).
An rhigh string between 0.15 V and 0.45 V references (1 LSB = 1.17 mV) is tapped by a 16 x 16
matrix of NMOS switches that a clocked code register and a row/column decoder select; a
three-stage buffer with dual-loop parallel compensation drives 100 pF || 25 kOhm and settles a
full-scale step to half an LSB within 3 us. A self-biased bias cell with its own start-up feeds
the buffer.

The buffer follows "A Dual-Path Bandwidth Extension Amplifier Topology With Dual-Loop Parallel
Compensation" (Lee, Leung, Mok): a folded PMOS input pair, active capacitive feedback through a
common-gate transistor and Ca, a damping-factor stage with Cb and a local bias loop, and a
class-AB push-pull output.

## Block diagram

```
 D[7:0], LD ─►┌─────────────┐ ROW[15:0] ┌──────────────────┐ DACV ┌──────────────────────┐
 CLK, RST_N ─►│ mapli_logic ├──────────►│ mapli_taps       ├─────►│INP   mapli_amp       │
     (VDDD)   │ register +  │ COL[15:0] │ 256 rhigh units, │      │ DLPC, unity gain  OUT├──► OUT
              │ decoder     ├──────────►│ 16 x 16 tap sw., │  ┌──►│INN                   │  100 pF
              └─────────────┘           │ 16 column sw.,   │  │   └──────────▲───────────┘  || 25 k
 VREFH 0.45 V ─────────────────────────►│ reference MIMs   │  └──────OUT─────┘ VBP VBPC VBN VBNC
 VREFL 0.15 V ─────────────────────────►└──────────────────┘                   │
                                                            ┌──────────────────┴─┐
                                                            │ mapli_bias         │ constant-gm,
                                                            └────────────────────┘ own start-up
```

| cell | file | what it is |
|---|---|---|
| mapli_bias | cells/mapli_bias.sp, layout/mapli_bias.py | beta-multiplier with rppd, start-up, cascode bias legs (hand-written); drawn from the kit's PCells by one script |
| mapli_amp | cells/mapli_amp.sp, layout/mapli_amp.py | three-stage DLPC buffer (hand-written); drawn from the kit's PCells by one script |
| mapli_taps | cells/mapli_taps.sp, layout/mapli_taps.py | the 256 rhigh units in a serpentine with each unit's tap switch, the column switches and the reference MIMs, typed out by scripts/gen_taps.tcl; drawn by one script that tiles one unit 16 x 16 in a ring of dummies |
| mapli_decoder, mapli_logic | rtl/*.sv | SystemVerilog; `make logic` synthesises them with Yosys to sg13g2 standard cells (build/logic/mapli_logic.spice, generated); benches/logic_tb.sv checks the RTL and the netlist in Icarus (logic_sim, doc/datasheet.rst) |
| mapli_dac_core, mapli_dac | cells/mapli_dac.sp | the top levels (hand-written) |
| model | model/mapli_dac.va | Verilog-A model of the DAC from the registered code bits to OUT (OpenVAF); its parameters are fitted at each corner by the model bench (scripts/model.tcl, benches/model/; doc/datasheet.rst, Model) |
| logic flow | flow/ | the kit's stock OpenROAD flow on mapli_logic (scripts/logic_flow.tcl; doc/logic_flow.rst) |

`make layout` draws the three analog blocks into build/layout/CELL.gds (not committed; pictures
in doc/datasheet.rst, Layout). Each cell's ports, and the bias cell's operating points, are in
doc/cells.rst; the benches, their
set-up and what each prints in doc/benches.rst.

## The two commands

    make run     # (~4 min) the whole DAC at the typical corner: a full-scale step (dac_settle) and a
                 # clocked code sequence with its settled codes (dac_func), printed
    make test    # what CI runs (.ci/run): logic synthesis, the three blocks' layouts, a check
                 # of the typed-out cells, LU.b and wide-metal spacing on each layout (make
                 # rules), signoff run on signoff/mapli.toml and, beside it, on
                 # signoff/mapli_amp.toml, mapli_bias.toml and mapli_taps.toml, and the
                 # project's own tests; exits non-zero on any failure and ends with
                 # "N passed, N failed"

Both need the kit in `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with OSDI, OpenVAF, Yosys with
read_slang, Icarus Verilog, OpenROAD with the ORFS flow in `$FLOW_HOME`, KLayout (with
`$PYTHON_EXE`, a Python with the klayout module), tclsh with tcllib, gnuplot, and
**signoff**, the sign-off tool this project needs (it runs Magic and Netgen for LVS and
extraction). `.ci/run` installs
the Debian packages it uses and checks that the rest is there.
The other make targets, the scripts and the tests are listed in doc/scripts.rst.

## Sign-off

`signoff run` on each configuration in signoff/ is the sign-off. Three of kind analog check a
drawn block each: DRC, LVS, extraction, and a locked row on the extraction:
signoff/mapli_amp.toml (ugbw, amp_ac), signoff/mapli_bias.toml (startup, bias_startup, with the
amplifier as its load) and signoff/mapli_taps.toml (tap_inl, taps_inl: the array alone). An
analog configuration lists drawn cells only; a bench includes an undrawn neighbour itself.
signoff/mapli.toml (kind models) runs every bench of the whole DAC, with the three analog blocks
simulated from their extraction, at the corners of the locked limits (signoff/mapli.limits.toml)
and holds each figure to its row. Every limits file is an unchanged copy of the
specification's lock; signoff/mapli_dac.limits.toml (the assembled macro) and
signoff/mapli33.limits.toml (the 3.3 V variant) have no configuration yet: that work is not
built, and signoff/pending says so. **Only a last line `SIGNOFF PASS` is signed
off.** While rows are
open the run ends `SIGNOFF OPEN`; signoff/pending lists every row and aim not met, with its
reason.

Planted faults, each a patch (tests/faults/) that signoff applies to a copy, whose row must fail:

| fault | configuration | the deliberate bug | must fail |
|---|---|---|---|
| pair_finger_swap | signoff/mapli_amp.toml | one input-pair unit's drain on the other side (layout script) | lvs |
| cb_to_v1 | signoff/mapli.toml | Cb returned to V1 (schematic and layout script, redrawn) | phase_margin |
| ava_leg_half | signoff/mapli.toml | Ma's current source Mc1 and its replica Mcb1 at half size (schematic and layout script, redrawn); moves the model's fitted GBW and settling | phase_margin |
| odd_rows_not_reversed | signoff/mapli.toml | the decoder does not reverse odd rows (RTL, synthesised again) | logic_selfcheck; inl through `make fault-logic-inl`, outside CI (doc/long_runs.rst) |

## Results

From `make test` (`.ci/run`) on a clean clone of commit 6788c24 with an empty HOME, 2026-12-26,
on this machine (8 cores), ngspice 45 with the kit's models, at the five corners of the locked
limits (tt; ss_cold; ss_hot; ff_hot; ff_hot_lv: ff, 1.08 V, 125 C, fast passives). Every DAC
bench simulates the amplifier, the bias cell and the tap array from their **extracted layouts**
(Magic, capacitance only); the logic is its **synthesised netlist** (standard-cell transistors,
no layout), which is why signoff words the whole-DAC rows "met on the schematic".
model_settling compares the **model** (model/mapli_dac.va, fitted by the model bench at each
corner) with the whole DAC on transistors, and thd_model is the model's. The logic rows come
from Icarus (RTL and synthesised netlist) and the kit's stock OpenROAD flow. The table is
signoff's spec/table.md of that run (Worst = the worst corner and condition):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain into 100 pF \|\| 25 kOhm to ground, on transistors, at the ends and middle of the output range | at least 80 | 82.317 | dB | ff_hot_lv vin=0.15 | 82.317 | 96.097 | met |
| unity-gain bandwidth with 100 pF \|\| 25 kOhm; on the extracted amplifier once it is drawn | at least 1 | 2.1877 | MHz | ss_cold vin=0.15 | 2.1877 | 3.6098 | met |
| stretch: unity-gain bandwidth with 100 pF \|\| 25 kOhm | at least 2 | 2.1877 | MHz | ss_cold vin=0.15 | 2.1877 | 3.6098 | met (stretch) |
| phase margin in unity gain for any load from 20 to 150 pF (with 25 kOhm), on transistors | at least 45 | 52.962 | deg | ff_hot cload=150p vin=0.15 | 52.962 | 96.435 | met |
| phase margin of the damping-factor stage's local bias feedback loop, broken at one point, on transistors | at least 45 | 79.645 | deg | ff_hot | 79.645 | 92.506 | met |
| buffer input offset, one sigma over a fixed-seed mismatch run, untrimmed | at most 2 | 1.0041 | mV | tt, sigma of 50 samples | 1.0041 | 1.0041 | met |
| a full-scale step (both directions) settles to within 0.59 mV of its final value, from the clock edge, whole DAC on transistors, 100 pF \|\| 25 kOhm | at most 3 | 1.0583 | us | ss_cold | 0.77366 | 1.0583 | met on the schematic |
| endpoint INL over all 256 codes, from DC operating points, whole DAC on transistors | at most 0.5 | 0.15957 | LSB | ff_hot | 0.027871 | 0.15957 | met on the schematic |
| supply current at mid-scale (code 128), all supplies, less the references and the load, taken from a transient | at most 300 | 189.39 | uA | tt | 189.39 | 189.39 | met on the schematic |
| a clocked code sequence through register, decoder, switches, string and buffer: worst settled output error against the ideal level of each code | at most 1 | 0.11073 | LSB | tt | 0.11073 | 0.11073 | met on the schematic |
| the same clocked code sequence at every corner | at most 1 | 0.26754 | LSB | ff_hot_lv | 0.11073 | 0.26754 | met on the schematic |
| the self-biased bias cell reaches 98 % of its settled current within this time after the supply ramp ends, for fast and slow ramps | at most 10 | 3.5523 | us | ss_cold tramp=1u | 0 | 3.5523 | met |
| the model's full-scale settling time against the transistors' at the same corner, as \|model - transistors\| / transistors | at most 15 | 1.8251 | % | ss_hot | 0.3329 | 1.8251 | met on the schematic |
| stretch: THD of a 10 kHz full-scale sine, on the model | at most -60 | -69.281 | dBc | ss_cold | -76.552 | -69.281 | met on the schematic (stretch) |
| failed checks of the self-checking bench around the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| codes whose row and column selects the self-checking bench compared | at least 256 | 256 |  | tt | 256 | 256 | met |
| outputs unknown (x or z) after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 | 7.8012 | ns | tt | 7.8012 | 7.8012 | met |
| worst hold slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 | 0.1491 | ns | tt | 0.1491 | 0.1491 | met |
| the clock period at which the slack rows are timed (50 MHz or faster) | at most 20 | 20 | ns | tt | 20 | 20 | met |
| the on-chip-variation derate applied to cells and nets in the slack rows | at least 5 | 5 | % | tt | 5 | 5 | met |
| large-signal stability at the ends of the load range (R3): the full-scale steps of the settling row with 20 pF and 150 pF \|\| 25 kOhm | at most 3 | 1.1724 | us | ss_cold cload=150p | 0.52441 | 1.1724 | met on the schematic |
| gain margin of the unity-gain loop over every -180 deg crossing above the unity-gain frequency, for any load from 20 to 150 pF (with 25 kOhm), at the ends and middle of the output range (S3); on the schematic with estimated wire loads, then extracted | at least 10 | 11.426 | dB | ss_cold cload=20p vin=0.45 | 11.426 | 23.586 | met |

The drawn blocks' configurations, in the same run:

| configuration | drc | lvs | pex | row on the extraction | area | last line |
|---|---|---|---|---|---|---|
| signoff/mapli_amp.toml | 0 errors | match | 1,710 fF | ugbw 2.19 MHz worst (ss_cold; at least 1) | 29,463 um2 | SIGNOFF PASS mapli_amp |
| signoff/mapli_bias.toml | 0 errors (both cells) | match | 126 fF | startup 3.55 us worst (ss_cold, 1 us ramp; at most 10) | 1,694 um2 | SIGNOFF PASS mapli_bias |
| signoff/mapli_taps.toml | 0 errors | match | 2,150 fF | tap_inl 0.169 LSB worst (ff_hot; at most 0.5) | 23,706 um2 | SIGNOFF PASS mapli_taps |

signoff/mapli.toml's last line is `SIGNOFF PASS mapli`. Its planted faults were each caught on
the patched copy (cb_to_v1 and ava_leg_half: phase_margin, redrawn and extracted;
odd_rows_not_reversed: logic_selfcheck), as was mapli_amp's pair_finger_swap (lvs). The INL
benches set their own shunt of 1 TOhm (dac_inl in its deck, taps_inl in its configuration), so
the INL is the string's own; the worst, 0.160 LSB at ff_hot, is the selected row's gate leakage
into the string (doc/cells.rst, mapli_taps). make rules on the three drawn blocks: LU.b worst
9.58 / 1.89 / 1.92 um (mapli_amp / mapli_bias / mapli_taps; limit 20 um), no wide-metal
violation.

The amplifier's figures not in the table (doc/failures.rst 55-61 and 68; extracted): systematic
offset (amp_offset --samples 0, on this commit's netlists, outside CI) 0.066 / 0.075 / 0.047 /
-0.049 / -0.085 mV at tt / ss_cold / ss_hot / ff_hot / ff_hot_lv; the full-scale steps
(dac_settle, this run) settle in 0.79 us at tt, 100 pF, and 1.17 us at worst (ss_cold, 150 pF),
the falling step the slower; V4 is back in its window within 0.67 us at worst (ss_cold,
150 pF). At the crossing x_ss_hot_bcs (ss transistors, fast passives, 1.08 V, 125 C; make
crossings, doc/crossings.rst) the amplifier gives 63.5 deg, 84.4 dB and 11.5 dB of gain
margin, where before doc/failures.rst 68 it gave 21.4 deg and 72.4 dB. signoff/pending holds the project's open aims (S18's
0.8 us settling and S2's 0.5 us V4 recovery, the amplifier's area, dac_inl's gmin stepping)
and the later work not built yet (the macro, the 3.3 V variant, the power-down mode, the noise
bench). More figures, the plots and the model are in doc/datasheet.rst; the design review's
findings and how each is covered in doc/design_review.rst, the failures met on the way in
doc/failures.rst, the runs outside CI in doc/crossings.rst and doc/long_runs.rst, benches,
scripts and cells in doc/benches.rst, doc/scripts.rst and doc/cells.rst.

CI wall time: 1460 s (24 min 20 s) on 8 cores, ngspice one thread a run, with nothing else
running (the run before doc/failures.rst 68, of commit 6c9102f, took 1518 s; clean-clone runs
of later commits with its netlists took 1440-1469 s). A second clean-clone run, of commit
d65d8f0 (the same netlists; documents changed), took 1422 s (spec check 1264 s, faults 118 s)
and gave the same table, verdicts and 374 passed tests. signoff run signoff/mapli.toml's spec
check took 1316 s and its faults 106 s; the three block configurations ran beside it (spec 43,
83 and 48 s; drc 31, 33 and 38 s). Each bench's time in that run (the span of its run folder's
files, so a run that waited for a core counts its wait; dac_inl's eight parts share a corner's
figure; dac_settle's three loads are summed):

| bench | runs | tt | ss_cold | ss_hot | ff_hot | ff_hot_lv | all runs |
|---|---|---|---|---|---|---|---|
| dac_inl (8 parts each) | 5 | 554 s | 904 s | 271 s | 211 s | 213 s | 2,154 s |
| dac_settle (100, 20, 150 pF) | 15 | 759 s | 824 s | 753 s | 739 s | 732 s | 3,808 s |
| dac_func | 5 | 388 s | 387 s | 356 s | 330 s | 302 s | 1,764 s |
| model | 5 | 195 s | 198 s | 156 s | 149 s | 144 s | 843 s |
| amp_ac (3 vin x 5 loads) | 75 | | | | | | 627 s, at most 20 s |
| bias_startup (2 ramps) | 10 | | | | | | 286 s, at most 45 s |
| dac_idd | 1 | 115 s | | | | | 115 s |
| logic_flow | 1 | 69 s | | | | | 69 s |
| amp_offset (50 samples) | 50 | 102 s | | | | | 102 s |
| local_loop | 5 | | | | | | 29 s, at most 8 s |
| logic_sim | 1 | under 1 s | | | | | |

The long pole is dac_inl at ss_cold, where ngspice falls back to gmin stepping 70 times
(signoff/pending, dac_inl_convergence); its eight parts took 367-904 s each while every core
was busy. The project's own tests: 374 passed, 0 failed.
