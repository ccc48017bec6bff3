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

From `make test` (`.ci/run`) on a clean clone of commit 8cac5ad with an empty HOME, 2026-12-25,
on this machine (8 cores), ngspice 45 with the kit's models, at the four corners of the locked
limits. Every DAC bench simulates mapli_amp from its **extracted layout** (Magic, capacitance
only); the bias cell, string, switches and logic are **schematics** (hand-written SPICE, the
logic as synthesised standard-cell transistors); model_settling compares the **model**
(model/mapli_dac.va, fitted by the model bench at each corner) with the whole DAC on
transistors, and thd_model is the model's. The logic rows come from Icarus (RTL and
synthesised netlist) and the kit's stock OpenROAD flow. signoff words each status "on the
schematic" because not every cell has a layout. The table is signoff's spec/table.md of that
run (Worst = the worst corner and condition):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain into 100 pF \|\| 25 kOhm to ground, on transistors, at the ends and middle of the output range | at least 80 | 85.197 | dB | ff_hot vin=0.15 | 85.197 | 97.994 | met on the schematic |
| unity-gain bandwidth with 100 pF \|\| 25 kOhm; on the extracted amplifier once it is drawn | at least 1 | 1.6939 | MHz | ss_hot vin=0.15 | 1.6939 | 2.5539 | met on the schematic |
| stretch: unity-gain bandwidth with 100 pF \|\| 25 kOhm | at least 2 | 1.6939 | MHz | ss_hot vin=0.15 | 1.6939 | 2.5539 | missed on the schematic (stretch) |
| phase margin in unity gain for any load from 20 to 150 pF (with 25 kOhm), on transistors | at least 45 | 55.866 | deg | ff_hot cload=150p vin=0.15 | 55.866 | 92.08 | met on the schematic |
| phase margin of the damping-factor stage's local bias feedback loop, broken at one point, on transistors | at least 45 | 77.31 | deg | ff_hot | 77.31 | 82.306 | met on the schematic |
| buffer input offset, one sigma over a fixed-seed mismatch run, untrimmed | at most 2 | 1.2626 | mV | tt, sigma of 50 samples | 1.2626 | 1.2626 | met on the schematic |
| a full-scale step (both directions) settles to within 0.59 mV of its final value, from the clock edge, whole DAC on transistors, 100 pF \|\| 25 kOhm | at most 3 | 1.2609 | us | ss_hot | 0.97835 | 1.2609 | met on the schematic |
| endpoint INL over all 256 codes, from DC operating points, whole DAC on transistors | at most 0.5 | 0.20142 | LSB | ss_cold | 0.11538 | 0.20142 | met on the schematic |
| supply current at mid-scale (code 128), all supplies, less the references and the load, taken from a transient | at most 300 | 181.11 | uA | tt | 181.11 | 181.11 | met on the schematic |
| a clocked code sequence through register, decoder, switches, string and buffer: worst settled output error against the ideal level of each code | at most 1 | 0.10261 | LSB | tt | 0.10261 | 0.10261 | met on the schematic |
| the same clocked code sequence at every corner | at most 1 | 0.76036 | LSB | ff_hot | 0.10261 | 0.76036 | met on the schematic |
| the self-biased bias cell reaches 98 % of its settled current within this time after the supply ramp ends, for fast and slow ramps | at most 10 | 2.2122 | us | ss_cold tramp=1u | 0 | 2.2122 | met on the schematic |
| the model's full-scale settling time against the transistors' at the same corner, as \|model - transistors\| / transistors | at most 15 | 0.22862 | % | ss_cold | 0.0091945 | 0.22862 | met on the schematic |
| stretch: THD of a 10 kHz full-scale sine, on the model | at most -60 | -67.01 | dBc | ss_cold | -74.414 | -67.01 | met on the schematic (stretch) |
| failed checks of the self-checking bench around the logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| codes whose row and column selects the self-checking bench compared | at least 256 | 256 |  | tt | 256 | 256 | met |
| outputs unknown (x or z) after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 | 7.8012 | ns | tt | 7.8012 | 7.8012 | met |
| worst hold slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 | 0.1491 | ns | tt | 0.1491 | 0.1491 | met |
| the clock period at which the slack rows are timed (50 MHz or faster) | at most 20 | 20 | ns | tt | 20 | 20 | met |
| the on-chip-variation derate applied to cells and nets in the slack rows | at least 5 | 5 | % | tt | 5 | 5 | met |
| large-signal stability at the ends of the load range (R3): the full-scale steps of the settling row with 20 pF and 150 pF \|\| 25 kOhm | at most 3 | 1.235 | us | ss_hot cload=150p | 0.51176 | 1.235 | met on the schematic |
| gain margin of the unity-gain loop over every -180 deg crossing above the unity-gain frequency, for any load from 20 to 150 pF (with 25 kOhm), at the ends and middle of the output range (S3); on the schematic with estimated wire loads, then extracted | at least 10 | 12.07 | dB | tt cload=150p vin=0.45 | 12.07 | 20.258 | met on the schematic |

signoff/mapli_amp.toml, on the drawn amplifier: DRC 0 errors, LVS match, extraction passed,
its fault pair_finger_swap caught by LVS, area 26,638 um2, ugbw 1.69 MHz worst (ss_hot) on the
extraction; its last line is `SIGNOFF OPEN mapli_amp`, because signoff holds the ugbw row to the schematic
while mapli_bias has no layout (the `tool:` row of signoff/pending). signoff/mapli.toml's last
line is `SIGNOFF PASS mapli`. Its planted faults were each caught on the patched copy: cb_to_v1
(phase_margin 17.9 deg, ss_cold, 150 pF, redrawn and extracted), ava_leg_half (phase_margin
40.3 deg, ss_hot, 150 pF, redrawn and extracted) and odd_rows_not_reversed (logic_selfcheck:
1038 failed checks); the last also through dac_inl outside CI (`make fault-logic-inl`: INL 31.0
LSB at tt, doc/long_runs.rst). The INL figures are pessimistic: the 10 GOhm from every node to
ground that the configuration adds (rshunt, doc/failures.rst 34) draws current from the string;
with 1 TOhm dac_inl gives 0.026 LSB at tt and 0.027 LSB at ss_cold (doc/failures.rst 37). The
string's own mismatch INL (`make mismatch-inl`, 1000 fixed-seed samples on the model's string
equation with the kit's rhigh mismatch): worst code 0.455 LSB over all samples, mean + 3 sigma
of the per-sample worst 0.339 LSB, none over 0.5 LSB. signoff/pending holds the project's open
aims (drawn area, S2's V4 recovery time, S6's systematic offset at ff_hot, S10's transient
robustness), each with its best figure. More figures, the plots and the model are in
doc/datasheet.rst; the design review's findings and how each is covered in
doc/design_review.rst, the failures met on the way in doc/failures.rst, the runs outside CI in
doc/crossings.rst and doc/long_runs.rst, benches, scripts and cells in doc/benches.rst,
doc/scripts.rst and doc/cells.rst.

CI wall time: 1652 s (27 min 32 s) on 8 cores, of which signoff run signoff/mapli.toml's spec
check took 1518 s; its long pole is dac_inl at ss_cold (1479 s on one thread,
where ngspice falls back to gmin stepping at many codes). The project's own tests: 326 passed, 0 failed.
The CI run of 93e790c (the same netlists and benches; its runs made the datasheet's figures and
plots) gave the same table in 1503 s; one of 345e614 stopped in the fault ava_leg_half's
redraw (doc/failures.rst 44), which 8cac5ad mends.
