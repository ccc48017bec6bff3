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
 D[7:0], LD ─►┌─────────────┐ ROW[15:0] ┌────────────────┐ DACV ┌──────────────────────┐
 CLK, RST_N ─►│ mapli_logic ├──────────►│ mapli_switches ├─────►│INP   mapli_amp       │
     (VDDD)   │ register +  │ COL[15:0] │ 16 x 16 taps + │      │ DLPC, unity gain  OUT├──► OUT
              │ decoder     ├──────────►│ 16 column sw.  │  ┌──►│INN                   │  100 pF
              └─────────────┘           └───────▲────────┘  │   └──────────▲───────────┘  || 25 k
                                        T0..T255│           └──────OUT─────┘ VBP VBPC VBN VBNC
 VREFH 0.45 V ─►┌───────────────┐───────────────┘                            │
 VREFL 0.15 V ─►│ mapli_rstring │ 256 rhigh units           ┌────────────────┴─┐
                └───────────────┘                           │ mapli_bias       │ constant-gm,
                                                            └──────────────────┘ own start-up
```

| cell | file | what it is |
|---|---|---|
| mapli_bias | cells/mapli_bias.sp | beta-multiplier with rppd, start-up, cascode bias legs (hand-written) |
| mapli_amp | cells/mapli_amp.sp, layout/mapli_amp.py | three-stage DLPC buffer (hand-written); drawn from the kit's PCells by one script (`make layout`; build/layout/mapli_amp.gds, not committed) |
| mapli_rstring | cells/mapli_rstring.sp | 256 rhigh units, typed out by scripts/gen_rstring.tcl |
| mapli_switches | cells/mapli_switches.sp | tap and column switches, typed out by scripts/gen_switches.tcl |
| mapli_decoder, mapli_logic | rtl/*.sv | SystemVerilog; `make logic` synthesises them with Yosys to sg13g2 standard cells (build/logic/mapli_logic.spice, generated) |
| mapli_dac_core, mapli_dac | cells/mapli_dac.sp | the top levels (hand-written) |

## The two commands

    make run     # (~2 min) the whole DAC at the typical corner: a full-scale step (dac_settle) and a
                 # clocked code sequence with its settled codes (dac_func), printed
    make test    # what CI runs (.ci/run): logic synthesis, the amplifier's layout, a check of the
                 # typed-out cells, LU.b and wide-metal spacing on the layout (make rules),
                 # signoff run on signoff/mapli_amp.toml and signoff/mapli.toml, and the
                 # project's own tests; exits non-zero on any failure and ends with
                 # "N passed, N failed"

Both need the kit in `$PDK_ROOT` (ihp-sg13g2), ngspice 45 with OSDI, Yosys with read_slang,
KLayout (with `$PYTHON_EXE`, a Python with the klayout module), tclsh with tcllib, and
**signoff**, the sign-off tool this project needs (it runs Magic and Netgen for LVS and
extraction). `.ci/run` installs
the Debian packages it uses and checks that the rest is there.

## Sign-off

`signoff run` on each configuration in signoff/ is the sign-off. signoff/mapli_amp.toml (kind
analog) checks the drawn amplifier: DRC, LVS, extraction, and the ugbw row on the extracted
amplifier (signoff/mapli_amp.limits.toml). signoff/mapli.toml (kind models) runs every bench of
the whole DAC, with mapli_amp simulated from its extraction, at the corners of the locked
limits (signoff/mapli.limits.toml) and holds each figure to its row. Both limits files are
unchanged copies of the specification's lock. **Only a last line `SIGNOFF PASS` is signed
off.** While rows are
open the run ends `SIGNOFF OPEN`; signoff/pending lists every row, cell and fault not met or not
built yet, with its reason.

## Results

From `make test` (`.ci/run`) on a clean clone, 2026-12-25, on this machine (8 cores): every
figure is from the **schematic** (hand-written cells with estimated wire loads, the logic as
synthesised standard-cell transistors), in ngspice 45 with the kit's models, at the four corners
of the locked limits; none is from a layout or a model, which do not exist yet. The table is
signoff's spec/table.md of that run (Worst = the worst corner and condition):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain into 100 pF \|\| 25 kOhm to ground, on transistors, at the ends and middle of the output range | at least 80 | 85.751 | dB | ff_hot vin=0.15 | 85.751 | 98.64 | met on the schematic |
| unity-gain bandwidth with 100 pF \|\| 25 kOhm; on the extracted amplifier once it is drawn | at least 1 | 1.73 | MHz | ss_hot vin=0.15 | 1.73 | 2.6922 | met on the schematic |
| stretch: unity-gain bandwidth with 100 pF \|\| 25 kOhm | at least 2 | 1.73 | MHz | ss_hot vin=0.15 | 1.73 | 2.6922 | missed on the schematic (stretch) |
| phase margin in unity gain for any load from 20 to 150 pF (with 25 kOhm), on transistors | at least 45 | 59.268 | deg | ss_hot cload=150p vin=0.45 | 59.268 | 99.382 | met on the schematic |
| phase margin of the damping-factor stage's local bias feedback loop, broken at one point, on transistors | at least 45 | 94.624 | deg | ff_hot | 94.624 | 95.67 | met on the schematic |
| buffer input offset, one sigma over a fixed-seed mismatch run, untrimmed | at most 2 | 1.5562 | mV | tt, sigma of 50 samples | 1.5562 | 1.5562 | met on the schematic |
| a full-scale step (both directions) settles to within 0.59 mV of its final value, from the clock edge, whole DAC on transistors, 100 pF \|\| 25 kOhm | at most 3 | 2.0336 | us | ss_cold | 0.94283 | 2.0336 | met on the schematic |
| endpoint INL over all 256 codes, from DC operating points, whole DAC on transistors | at most 0.5 | 0.1576 | LSB | ff_hot | 0.014238 | 0.1576 | met on the schematic |
| supply current at mid-scale (code 128), all supplies, less the references and the load, taken from a transient | at most 300 | 166.51 | uA | tt | 166.51 | 166.51 | met on the schematic |
| a clocked code sequence through register, decoder, switches, string and buffer: worst settled output error against the ideal level of each code | at most 1 | 0.084009 | LSB | tt | 0.084009 | 0.084009 | met on the schematic |
| the same clocked code sequence at every corner | at most 1 | 0.69198 | LSB | ff_hot | 0.084009 | 0.69198 | met on the schematic |
| the self-biased bias cell reaches 98 % of its settled current within this time after the supply ramp ends, for fast and slow ramps | at most 10 | 1.9267 | us | ss_cold tramp=1u | 0 | 1.9267 | met on the schematic |
| the model's full-scale settling time against the transistors' at the same corner, as \|model - transistors\| / transistors | at most 15 |  | % |  |  |  | not measured |
| stretch: THD of a 10 kHz full-scale sine, on the model | at most -60 |  | dBc |  |  |  | not measured (stretch) |
| failed checks of the self-checking bench around the logic | at most 0 |  |  |  |  |  | not measured |
| codes whose row and column selects the self-checking bench compared | at least 256 |  |  |  |  |  | not measured |
| outputs unknown (x or z) after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic over the slow and fast libraries, with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| the clock period at which the slack rows are timed (50 MHz or faster) | at most 20 |  | ns |  |  |  | not measured |
| the on-chip-variation derate applied to cells and nets in the slack rows | at least 5 |  | % |  |  |  | not measured |
| large-signal stability at the ends of the load range (R3): the full-scale steps of the settling row with 20 pF and 150 pF \|\| 25 kOhm | at most 3 | 2.2219 | us | ss_cold cload=150p | 0.45622 | 2.2219 | met on the schematic |

Rows not measured or not met are listed, with their reasons, in signoff/pending. More figures
(systematic offset per corner, offset budget per device, plots) are in doc/datasheet.rst; the
design review's findings and how each is covered are in doc/design_review.rst, the failures met
on the way in doc/failures.rst.

CI wall time: 15 min 17 s (signoff run 909 s of it, its spec check) on 8 cores. Bench run times (one corner, one ngspice thread):
amp_ac ~3 s a run (48 runs), amp_offset ~1 s a sample (50), local_loop ~2 s, bias_startup
2-4 s, dac_settle 60-90 s a run (12 runs), dac_func ~130 s, dac_idd ~25 s, dac_inl 1-4 minutes
(up to ~15 at ss_cold, where the code sweep through the standard-cell decoder falls back to
gmin stepping at many codes). The sign-off's last line in that run: `SIGNOFF OPEN` (every
failing item is on the pending list); the project's own tests: 70 passed, 0 failed.
