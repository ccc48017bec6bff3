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
specification's lock. **Only a last line `SIGNOFF PASS` is signed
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

From `make test` (`.ci/run`) on a clean clone of commit b20e058 with an empty HOME, 2026-12-25,
on this machine (8 cores), ngspice 45 with the kit's models, at the four corners of the locked
limits. Every DAC bench simulates the amplifier, the bias cell and the tap array from their
**extracted layouts** (Magic, capacitance only); the logic is its **synthesised netlist**
(standard-cell transistors, no layout), which is why signoff words the whole-DAC rows "met on
the schematic". model_settling compares the **model** (model/mapli_dac.va, fitted by the model
bench at each corner) with the whole DAC on transistors, and thd_model is the model's. The logic
rows come from Icarus (RTL and synthesised netlist) and the kit's stock OpenROAD flow. The
table is signoff's spec/table.md of that run (Worst = the worst corner and condition):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain into 100 pF \|\| 25 kOhm to ground, on transistors, at the ends and middle of the output range | at least 80 | 83.389 | dB | ss_hot vin=0.15 | 83.389 | 97.52 | met |
| unity-gain bandwidth with 100 pF \|\| 25 kOhm; on the extracted amplifier once it is drawn | at least 1 | 1.5059 | MHz | ss_cold vin=0.45 | 1.5059 | 2.9877 | met |
| stretch: unity-gain bandwidth with 100 pF \|\| 25 kOhm | at least 2 | 1.5059 | MHz | ss_cold vin=0.45 | 1.5059 | 2.9877 | missed (stretch) |
| phase margin in unity gain for any load from 20 to 150 pF (with 25 kOhm), on transistors | at least 45 | 49.869 | deg | ff_hot cload=150p vin=0.3 | 49.869 | 93.092 | met |
| phase margin of the damping-factor stage's local bias feedback loop, broken at one point, on transistors | at least 45 | 73.141 | deg | ff_hot | 73.141 | 86.701 | met |
| buffer input offset, one sigma over a fixed-seed mismatch run, untrimmed | at most 2 | 1.2421 | mV | tt, sigma of 50 samples | 1.2421 | 1.2421 | met |
| a full-scale step (both directions) settles to within 0.59 mV of its final value, from the clock edge, whole DAC on transistors, 100 pF \|\| 25 kOhm | at most 3 | 1.2672 | us | ss_hot | 0.80405 | 1.2672 | met on the schematic |
| endpoint INL over all 256 codes, from DC operating points, whole DAC on transistors | at most 0.5 | 0.14761 | LSB | ff_hot | 0.019275 | 0.14761 | met on the schematic |
| supply current at mid-scale (code 128), all supplies, less the references and the load, taken from a transient | at most 300 | 179.65 | uA | tt | 179.65 | 179.65 | met on the schematic |
| a clocked code sequence through register, decoder, switches, string and buffer: worst settled output error against the ideal level of each code | at most 1 | 0.10603 | LSB | tt | 0.10603 | 0.10603 | met on the schematic |
| the same clocked code sequence at every corner | at most 1 | 0.61739 | LSB | ff_hot | 0.10603 | 0.61739 | met on the schematic |
| the self-biased bias cell reaches 98 % of its settled current within this time after the supply ramp ends, for fast and slow ramps | at most 10 | 2.2884 | us | ss_cold tramp=1u | 0 | 2.2884 | met |
| the model's full-scale settling time against the transistors' at the same corner, as \|model - transistors\| / transistors | at most 15 | 0.16687 | % | ss_hot | 0.029373 | 0.16687 | met on the schematic |
| stretch: THD of a 10 kHz full-scale sine, on the model | at most -60 | -67.362 | dBc | ss_cold | -75.759 | -67.362 | met on the schematic (stretch) |
| failed checks of the self-checking bench around the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| codes whose row and column selects the self-checking bench compared | at least 256 | 256 |  | tt | 256 | 256 | met |
| outputs unknown (x or z) after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 | 7.8012 | ns | tt | 7.8012 | 7.8012 | met |
| worst hold slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 | 0.1491 | ns | tt | 0.1491 | 0.1491 | met |
| the clock period at which the slack rows are timed (50 MHz or faster) | at most 20 | 20 | ns | tt | 20 | 20 | met |
| the on-chip-variation derate applied to cells and nets in the slack rows | at least 5 | 5 | % | tt | 5 | 5 | met |
| large-signal stability at the ends of the load range (R3): the full-scale steps of the settling row with 20 pF and 150 pF \|\| 25 kOhm | at most 3 | 1.3001 | us | ss_hot cload=150p | 0.45385 | 1.3001 | met on the schematic |
| gain margin of the unity-gain loop over every -180 deg crossing above the unity-gain frequency, for any load from 20 to 150 pF (with 25 kOhm), at the ends and middle of the output range (S3); on the schematic with estimated wire loads, then extracted | at least 10 | 12.294 | dB | tt cload=150p vin=0.45 | 12.294 | 20.871 | met |

The drawn blocks' configurations, in the same run:

| configuration | drc | lvs | pex | row on the extraction | area | last line |
|---|---|---|---|---|---|---|
| signoff/mapli_amp.toml | 0 errors | match | 1,456 fF | ugbw 1.51 MHz worst (ss_cold, vin 0.45; at least 1) | 26,638 um2 | SIGNOFF PASS mapli_amp |
| signoff/mapli_bias.toml | 0 errors (both cells) | match | 126 fF | startup 2.29 us worst (ss_cold, 1 us ramp; at most 10) | 1,694 um2 | SIGNOFF PASS mapli_bias |
| signoff/mapli_taps.toml | 0 errors | match | 2,150 fF | tap_inl 0.169 LSB worst (ff_hot; at most 0.5) | 23,706 um2 | SIGNOFF PASS mapli_taps |

signoff/mapli.toml's last line is `SIGNOFF PASS mapli`. Its planted faults were each caught on
the patched copy (cb_to_v1 and ava_leg_half: phase_margin, redrawn and extracted;
odd_rows_not_reversed: logic_selfcheck), as was mapli_amp's pair_finger_swap (lvs). The INL
benches set their own shunt of 1 TOhm (dac_inl in its deck, taps_inl in its configuration), so
the INL is the string's own: dac_inl 0.033 LSB at tt and 0.019 LSB at ss_cold; on the
schematic, with no capacitance-only nets, 0.028 LSB at tt (doc/failures.rst 54; the same
code's tap voltage differs by up to some 10 uV with the sweep's starting point, so these
figures carry about 0.01 LSB of numerical spread); the worst,
0.148 LSB at ff_hot, is the selected row's gate leakage into the string (doc/cells.rst,
mapli_taps). signoff/pending holds the project's open aims (the amplifier's area, S2's V4
recovery time, S6's systematic offset at ff_hot, dac_inl's gmin stepping), each with its best figure. More figures, the
plots and the model are in doc/datasheet.rst (its electrical table is still that of the CI run
of 8cac5ad, with the amplifier alone extracted); the design review's findings and how each is
covered in doc/design_review.rst, the failures met on the way in doc/failures.rst, the runs
outside CI in doc/crossings.rst and doc/long_runs.rst, benches, scripts and cells in
doc/benches.rst, doc/scripts.rst and doc/cells.rst.

CI wall time: 1069 s (17 min 49 s) on 8 cores, ngspice one thread a run. signoff run
signoff/mapli.toml's spec check took 947 s and its faults 61 s; the three block configurations
ran beside it (spec 27, 58 and 38 s; drc 24, 25 and 31 s). Each bench's time in that run (the
span of its run folder's files, so a run that waited for a core counts its wait; dac_inl's
eight parts share a corner's figure):

| bench | runs | tt | ss_cold | ss_hot | ff_hot | all runs |
|---|---|---|---|---|---|---|
| dac_inl (8 parts each) | 4 | 246 s | 845 s | 214 s | 219 s | 1,524 s |
| dac_settle (100, 20, 150 pF) | 12 | 657 s | 662 s | 630 s | 615 s | 2,564 s |
| dac_func | 4 | 326 s | 328 s | 310 s | 292 s | 1,256 s |
| model | 4 | 192 s | 213 s | 188 s | 151 s | 744 s |
| amp_ac (3 vin x 5 loads) | 60 | | | | | 330 s, at most 12 s |
| bias_startup (2 ramps) | 8 | | | | | 166 s, at most 35 s |
| dac_idd | 1 | 75 s | | | | 75 s |
| logic_flow | 1 | 84 s | | | | 84 s |
| amp_offset (50 samples) | 50 | 57 s | | | | 57 s |
| local_loop | 4 | | | | | 20 s, at most 7 s |
| logic_sim | 1 | under 1 s | | | | |

The long pole is dac_inl at ss_cold, where ngspice falls back to gmin stepping 79 times
(signoff/pending, dac_inl_convergence). An earlier CI run of the same netlists (39ecc11) took
1486 s while other runs shared the machine, and gave the same table. A later one of 0309588 (the layout scripts' shared stub and the pending rows changed) took
991 s, with the same table and verdicts. The project's own tests:
365 passed, 0 failed.
