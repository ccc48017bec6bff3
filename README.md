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

From `make test` (`.ci/run`) on a clean clone of commit 6c9102f with an empty HOME, 2026-12-26,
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
| open-loop DC gain into 100 pF \|\| 25 kOhm to ground, on transistors, at the ends and middle of the output range | at least 80 | 84.46 | dB | ff_hot_lv vin=0.15 | 84.46 | 98.467 | met |
| unity-gain bandwidth with 100 pF \|\| 25 kOhm; on the extracted amplifier once it is drawn | at least 1 | 2.0541 | MHz | ss_cold vin=0.15 | 2.0541 | 3.7233 | met |
| stretch: unity-gain bandwidth with 100 pF \|\| 25 kOhm | at least 2 | 2.0541 | MHz | ss_cold vin=0.15 | 2.0541 | 3.7233 | met (stretch) |
| phase margin in unity gain for any load from 20 to 150 pF (with 25 kOhm), on transistors | at least 45 | 51.634 | deg | ff_hot cload=150p vin=0.3 | 51.634 | 96.564 | met |
| phase margin of the damping-factor stage's local bias feedback loop, broken at one point, on transistors | at least 45 | 80.966 | deg | ss_hot | 80.966 | 91.825 | met |
| buffer input offset, one sigma over a fixed-seed mismatch run, untrimmed | at most 2 | 1.2168 | mV | tt, sigma of 50 samples | 1.2168 | 1.2168 | met |
| a full-scale step (both directions) settles to within 0.59 mV of its final value, from the clock edge, whole DAC on transistors, 100 pF \|\| 25 kOhm | at most 3 | 1.3003 | us | ss_cold | 0.89677 | 1.3003 | met on the schematic |
| endpoint INL over all 256 codes, from DC operating points, whole DAC on transistors | at most 0.5 | 0.16252 | LSB | ff_hot | 0.023046 | 0.16252 | met on the schematic |
| supply current at mid-scale (code 128), all supplies, less the references and the load, taken from a transient | at most 300 | 188.34 | uA | tt | 188.34 | 188.34 | met on the schematic |
| a clocked code sequence through register, decoder, switches, string and buffer: worst settled output error against the ideal level of each code | at most 1 | 0.10731 | LSB | tt | 0.10731 | 0.10731 | met on the schematic |
| the same clocked code sequence at every corner | at most 1 | 0.27867 | LSB | ff_hot_lv | 0.10731 | 0.27867 | met on the schematic |
| the self-biased bias cell reaches 98 % of its settled current within this time after the supply ramp ends, for fast and slow ramps | at most 10 | 5.9109 | us | ss_cold tramp=1u | 0 | 5.9109 | met |
| the model's full-scale settling time against the transistors' at the same corner, as \|model - transistors\| / transistors | at most 15 | 1.4829 | % | ff_hot_lv | 0.0089061 | 1.4829 | met on the schematic |
| stretch: THD of a 10 kHz full-scale sine, on the model | at most -60 | -69.543 | dBc | ss_cold | -76.346 | -69.543 | met on the schematic (stretch) |
| failed checks of the self-checking bench around the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| codes whose row and column selects the self-checking bench compared | at least 256 | 256 |  | tt | 256 | 256 | met |
| outputs unknown (x or z) after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 | 7.8012 | ns | tt | 7.8012 | 7.8012 | met |
| worst hold slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 | 0.1491 | ns | tt | 0.1491 | 0.1491 | met |
| the clock period at which the slack rows are timed (50 MHz or faster) | at most 20 | 20 | ns | tt | 20 | 20 | met |
| the on-chip-variation derate applied to cells and nets in the slack rows | at least 5 | 5 | % | tt | 5 | 5 | met |
| large-signal stability at the ends of the load range (R3): the full-scale steps of the settling row with 20 pF and 150 pF \|\| 25 kOhm | at most 3 | 1.4131 | us | ss_cold cload=150p | 0.52519 | 1.4131 | met on the schematic |
| gain margin of the unity-gain loop over every -180 deg crossing above the unity-gain frequency, for any load from 20 to 150 pF (with 25 kOhm), at the ends and middle of the output range (S3); on the schematic with estimated wire loads, then extracted | at least 10 | 12.056 | dB | ss_cold cload=20p vin=0.45 | 12.056 | 21.33 | met |

The drawn blocks' configurations, in the same run:

| configuration | drc | lvs | pex | row on the extraction | area | last line |
|---|---|---|---|---|---|---|
| signoff/mapli_amp.toml | 0 errors | match | 1,640 fF | ugbw 2.06 MHz worst (ss_cold; at least 1) | 29,243 um2 | SIGNOFF PASS mapli_amp |
| signoff/mapli_bias.toml | 0 errors (both cells) | match | 126 fF | startup 5.91 us worst (ss_cold, 1 us ramp; at most 10) | 1,694 um2 | SIGNOFF PASS mapli_bias |
| signoff/mapli_taps.toml | 0 errors | match | 2,150 fF | tap_inl 0.169 LSB worst (ff_hot; at most 0.5) | 23,706 um2 | SIGNOFF PASS mapli_taps |

signoff/mapli.toml's last line is `SIGNOFF PASS mapli`. Its planted faults were each caught on
the patched copy (cb_to_v1 and ava_leg_half: phase_margin, redrawn and extracted;
odd_rows_not_reversed: logic_selfcheck), as was mapli_amp's pair_finger_swap (lvs). The INL
benches set their own shunt of 1 TOhm (dac_inl in its deck, taps_inl in its configuration), so
the INL is the string's own; the worst, 0.163 LSB at ff_hot, is the selected row's gate leakage
into the string (doc/cells.rst, mapli_taps). make rules on the three drawn blocks: LU.b worst
9.61 / 1.89 / 1.92 um (mapli_amp / mapli_bias / mapli_taps; limit 20 um), no wide-metal
violation.

The amplifier's figures not in the table (doc/failures.rst 55-61; extracted): systematic offset
(amp_offset --samples 0) 0.070 / 0.095 / 0.026 / -0.074 / -0.098 mV at tt / ss_cold / ss_hot /
ff_hot / ff_hot_lv; the full-scale steps (dac_settle, this run) settle in 0.98 us at tt, 100 pF,
and 1.41 us at worst (ss_cold, 150 pF), the falling step the slower; V4 is back in its window
within 0.68 us at worst (ss_cold, 150 pF). signoff/pending holds the project's open aims (S18's
0.8 us settling and S2's 0.5 us V4 recovery, the amplifier's area, dac_inl's gmin stepping)
and the later work not built yet (the macro, the 3.3 V variant, the power-down mode, the noise
bench). More figures, the plots and the model are in doc/datasheet.rst; the design review's
findings and how each is covered in doc/design_review.rst, the failures met on the way in
doc/failures.rst, the runs outside CI in doc/crossings.rst and doc/long_runs.rst, benches,
scripts and cells in doc/benches.rst, doc/scripts.rst and doc/cells.rst.

CI wall time: 1518 s (25 min 18 s) on 8 cores, ngspice one thread a run, with nothing else
running: over the 25 minutes aimed at for five corners by 18 s. A second clean-clone run, of
commit 142d846 (the same netlists; documents changed), took 1469 s (24 min 29 s; spec check
1338 s, faults 96 s, dac_inl at ss_cold 1,188 s) and gave the same table, verdicts and tests; a
third, of 92f8cc2 (the settling plot's step direction and its test, documents), took 1440 s
(24 min 0 s) with the same table and 374 tests passed. signoff run signoff/mapli.toml's
spec check took 1351 s and its faults 122 s; the three block configurations ran beside it (spec
41, 70 and 47 s; drc 28, 28 and 37 s). Each bench's time in that run (the span of its run
folder's files, so a run that waited for a core counts its wait; dac_inl's eight parts share a
corner's figure; dac_settle's three loads are summed):

| bench | runs | tt | ss_cold | ss_hot | ff_hot | ff_hot_lv | all runs |
|---|---|---|---|---|---|---|---|
| dac_inl (8 parts each) | 5 | 337 s | 1,231 s | 214 s | 219 s | 226 s | 2,227 s |
| dac_settle (100, 20, 150 pF) | 15 | 803 s | 845 s | 790 s | 774 s | 723 s | 3,935 s |
| dac_func | 5 | 363 s | 417 s | 352 s | 348 s | 347 s | 1,827 s |
| model | 5 | 260 s | 282 s | 213 s | 199 s | 207 s | 1,161 s |
| amp_ac (3 vin x 5 loads) | 75 | | | | | | 574 s, at most 24 s |
| bias_startup (2 ramps) | 10 | | | | | | 258 s, at most 43 s |
| dac_idd | 1 | 86 s | | | | | 86 s |
| logic_flow | 1 | 100 s | | | | | 100 s |
| amp_offset (50 samples) | 50 | 97 s | | | | | 97 s |
| local_loop | 5 | | | | | | 27 s, at most 8 s |
| logic_sim | 1 | under 1 s | | | | | |

The long pole is dac_inl at ss_cold, where ngspice falls back to gmin stepping 73 times
(signoff/pending, dac_inl_convergence); its eight parts took 657-1,230 s each while every core
was busy. The project's own tests: 373 passed, 0 failed (374 from 92f8cc2 on).
