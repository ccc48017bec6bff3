Mapli datasheet
===============

The buffer amplifier mapli_amp is drawn (layout/mapli_amp.py) and every DAC figure in
README.md's table simulates its extraction (Magic, capacitance only); the other blocks are
schematics (hand-written SPICE, the logic as synthesised standard-cell transistors). Simulated
in ngspice 45 with the kit's models through ``signoff``; the run that made each figure is named
with it, and so is what it simulated. Limits are the specification's
(signoff/mapli.limits.toml).

Pins
----

``mapli_dac VDD VDDD VSS VREFH VREFL CLK RST_N LD D0..D7 OUT`` (cells/mapli_dac.sp).

- VDD: analog supply, 1.08-1.32 V. VDDD: logic supply (same range).
- VREFH, VREFL: string references, 0.45 V and 0.15 V from the bench; they carry the string's
  ~6 uA and are not part of the supply current.
- CLK, LD, D0..D7: the code is loaded at a rising CLK edge while LD = 1. RST_N low clears the
  register to code 0 (asynchronous).
- OUT: buffered tap voltage, VREFL + code/256 (VREFH - VREFL), for 20-150 pF || 25 kOhm.

Figures
-------

The figures at every corner are in README.md's table, from ``make test`` (.ci/run) on a clean
clone of commit 96adddf, 2026-12-25, whose ``signoff run signoff/mapli.toml`` simulated the
extracted amplifier.
The plots below are from that run's folders; ``tclsh scripts/plots.tcl
build/signoff/mapli/spec tt ss_cold`` redraws them after a run, and each plot's title says
what the run simulated.

.. image:: img/settle_tt.png

Full-scale steps of the whole DAC (dac_settle, tt, 100 pF || 25 kOhm, extracted amplifier):
code 255 is clocked in at 1 us and code 0 at 6 us. The rising step overshoots by 3.1 mV and the
falling step undershoots VREFL by 3.6 mV after slewing; settling to 0.59 mV takes 1.19 us (rise)
and 0.87 us (fall) at tt, 1.26 us at ss_hot, the worst corner, within the 3 us limit. V4 leaves
its window (0.324-0.694 VDD) for 0.41 us at tt and 0.48 us at ss_hot; at 150 pF 0.55 us at
ss_hot (the project's aim is 0.5 us, signoff/pending, recovery_aims).

.. image:: img/loop_tt.png

Loop gain of the buffer in unity gain (amp_ac, tt, vin 0.3 V, extracted amplifier) at 20, 100
and 150 pF: 96 dB at DC, unity gain near 2 MHz; over every corner, load and vin the phase margin
is at least 55.9 deg (ff_hot, 150 pF, vin 0.15) and the gain margin at least 12.1 dB (tt,
150 pF, vin 0.45).

.. image:: img/inl_dnl.png

Endpoint INL through the synthesised decoder (dac_inl, ss_cold, extracted amplifier): 0.20 LSB
worst, a bow with its bottom near mid-scale, and small steps at row changes; tt 0.12, ss_hot
0.16, ff_hot 0.12 LSB; DNL at most 0.087 LSB (ff_hot). dac_inl sweeps the code through decoder,
matrix and string and, in the same deck, the buffer's DC transfer, and composes the two at the
buffer's gate input. Most of the bow is the simulation's, not the string's: the configuration's
10 GOhm from every node to ground (rshunt) draws 0.15-0.45 V / 10 GOhm at every tap and inner
node of the string; with 1 TOhm the same bench gives 0.026 LSB at tt and 0.027 LSB at ss_cold
(DNL 0.036 and 0.028 LSB; ``signoff sim`` on a copy of signoff/mapli.toml, dac_inl,
2026-12-25, doc/failures.rst 37).

Plots
-----

Drawn by ``make plots`` (scripts/plots.tcl); each title names the bench, the corner, what the run
simulated and the run.

.. image:: img/offset_tt.png

.. image:: img/startup.png

.. image:: img/thd_model_tt.png

Layout of mapli_amp
-------------------

.. image:: img/layout.png

Drawn by ``make layout`` (layout/mapli_amp.py, KLayout with the kit's SG13_dev PCells): the
input pair (ABBA, its own n-well on S1 with S1 dummies), the mirrors and the other PMOS devices,
and the Mc1/Mcb1/Mcp group (common centroid, with dummies) above one channel of Metal4 tracks;
the folding sinks with Msd, the local loop's devices, and the replica return Mc2/Mcb2 and
Mc2c/Mcb2c (common centroid, with dummies) below it; Ca (OUT on TopMetal1, A on Metal5) and Cb (V4 on
TopMetal1, V2 on Metal5) beside. Figures from ``signoff run signoff/mapli_amp.toml``
(README.md's run) and ``make rules``:

================================  ===================  ======================================
item                              figure               note
================================  ===================  ======================================
area                              26,638 um2           364.2 x 73.1 um; plan 25,000 um2 (missed)
kit DRC (KLayout deck)            0 errors             antenna and density rules not run
LVS (Magic, netgen)               match
extracted wiring capacitance      1,456 fF             signoff's pex figure, all nets
LU.b, worst N+ point to a tie     9.6 um               limit 20 um, every part of every N+ area
wide-metal spacing, M1..M5, TM2   0 violations         M1 0.26 um, M4 0.43 um least found
================================  ===================  ======================================

Offset budget (R2)
------------------

Input offset per +1 mV of threshold on each device of mapli_amp (``signoff sim
signoff/mapli.toml amp_sens --corner tt --schematic``; the bench is typed out by
scripts/gen_amp_sens.tcl) times the device's sigma(Vth) = A_VT / sqrt(W L), A_VT 3.9 mV um
NMOS and 2.2 mV um PMOS: the sigma with which the kit's statistical models draw each device's
threshold (a pair's difference has sqrt(2) times it). Table by ``tclsh scripts/sens_table.tcl``
on that run's log, schematic, tt. Its root sum of squares is 1.31 mV; the 50-sample mismatch
run of the locked row (offset_sigma: ``signoff sim signoff/mapli.toml amp_offset --corner tt
--schematic``) gives 1.26 mV, and the same run with seeds 2, 3 and 4 (``--seed``) gives 1.13,
1.32 and 1.50 mV: 50 samples carry about 10 % of error, so the table's 1.31 mV is the better
estimate. The plan's budget is 1.4 mV, the limit 2.0 mV.

======== ==== ======== ======== ============ ============ ==============
device   type W (um)   L (um)   mV per mV    sigma Vth    contribution
                                              (mV)         (mV)
======== ==== ======== ======== ============ ============ ==============
MCB2     n    32       8        3.197        0.244        0.779
MC2      n    64       8        -3.172       0.172        0.547
MCB1     p    96       4        -3.685       0.112        0.414
M105     n    32       8        -1.458       0.244        0.355
M104     n    32       8        1.456        0.244        0.355
M109     p    8        2        0.553        0.550        0.304
M108     p    8        2        -0.552       0.550        0.304
MC1      p    192      4        3.687        0.079        0.293
M102     p    40       2        -1.005       0.246        0.247
M103     p    40       2        1.005        0.246        0.247
M107     n    16       4        -0.036       0.487        0.017
M106     n    16       4        0.036        0.487        0.017
MCB2C    n    64       8        0.063        0.172        0.011
======== ==== ======== ======== ============ ============ ==============

Systematic offset (amp_offset without mismatch, ``signoff sim signoff/mapli.toml amp_offset
--corner tt,ss_cold,ss_hot,ff_hot --samples 0``, 2026-12-25): on the extracted amplifier
0.15 mV tt, -0.30 mV ss_cold, -0.29 mV ss_hot, 0.75 mV ff_hot; on the schematic (``--schematic``)
0.18, -0.26, -0.25 and 0.78 mV. The ff_hot figure is above the 0.4 mV the plan aims at
(signoff/pending, offset_aims): Mc2c's drain is V1, which follows VDD, and Mcb2c's (the
replica's) is NG, two NMOS Vgs above VSS; V1 - NG is 0.31 V at ff_hot, and the Vgs of Mc2c
moves with it by ~2 % of its Vds even at L = 8 um, so C2 sits 6.5 mV above RC and Mc2 returns
56 nA more than twice the replica's current; Ma, at the edge of saturation there (A 4.6 mV
above RA), brings 13 nA less: in all 71 nA more leaves V1 than Ma brings (operating point of the
same deck, schematic, before M402a went to two units). A regulated cascode on Mc2c that held C2
at RC gave 0.02-0.31 mV at every corner but broke the loop's phase and gain margins
(doc/failures.rst 31), so it is not in this cut. function_corners still holds: dac_func worst
error 0.10 / 0.50 / 0.44 / 0.76 LSB (tt / ss_cold / ss_hot / ff_hot, README.md's run).

Switches and string
-------------------

Tap and column switches W = 2 um, L = 0.5 um (doc/switch_length.rst). String: 256 rhigh units
of 10 um x 1.3 um, 49.7 kOhm at tt (30.2 kOhm ff_hot, 71.1 kOhm ss_cold).

Logic bench (logic_sim)
-----------------------

``benches/logic_tb.sv`` checks mapli_logic against a reference of its own of the register and
the serpentine (tap k = 16 r + j: ROW the one-hot of r = k / 16; COL the one-hot of j on even
rows and of 15 - j on odd rows). ``scripts/logic_sim.tcl`` compiles it with Icarus Verilog
(``iverilog -g2012``) twice and runs both in $SIGNOFF_DIR (build/logic_sim/ when run by hand):
on the RTL (rtl/*.sv), and on the synthesised netlist build/logic/mapli_logic.v (``make
logic``) with the kit's sg13g2 standard-cell Verilog models (zero delay). It prints the failed
checks and unknown bits of both views added, and the codes checked by the view that checked
fewer. A missing tool, netlist or bench output, a failed compilation, an unparsed line or a
bench that did not reach its end exits 1 with no figure (tests/logic_sim.test).

=========================  ========  ===========================================================
checks (each view)         count     what
=========================  ========  ===========================================================
reset                      5         RST_N low from 1 ns, no load, D unknown: code 0 selected and
                                     no x or z bit of ROW and COL in reset, after its release,
                                     and after three edges with LD low
every code, 0 to 255       4 x 256   loaded through D and LD at the CLK rise, each from the one
                                     before: the previous code before the edge, the new one
                                     1 ns after it, after D moves while CLK is high, and after
                                     an edge with LD low
asynchronous reset         4 x 15    codes 17 r: loaded; code 0 1 ns after RST_N falls with no
                                     clock edge; an edge with LD high in reset loads nothing;
                                     released
=========================  ========  ===========================================================

``signoff sim signoff/mapli.toml logic_sim`` (the bench's only corner is tt), 2026-12-25, on
the tree of commit fc21527: RTL and netlist each 0 of 1,089 checks failed, 256 codes checked,
0 unknown bits; figures failures = 0, codes_checked = 256, unknown_outputs = 0 (about 1 s).
The fault odd_rows_not_reversed, on the patched copy that ``make fault-logic-inl`` made, with
its logic synthesised again: 519 failed checks in each view (failures = 1038), codes_checked =
256, unknown_outputs = 0; through dac_inl, INL 31.0 LSB at tt (doc/long_runs.rst). Variants of the RTL tried on scratch copies
(not kept) each failed the bench: a synchronous reset, LD ignored, a latch, the falling clock
edge, reset to code 1, D0 lost, the odd-row test on D5; so did the netlist with one mux input
moved to another D bit.

Known limits of this cut
------------------------

- ugbw_2mhz (stretch): 1.69 MHz at ss_hot, vin 0.15 V (extracted amplifier).
- After a full-scale step V4 is out of its window for up to 0.55 us (ss_hot, 150 pF; the aim
  is 0.5 us); settling meets 1.5 us at every corner and load (1.26 us worst).
- Systematic offset 0.75 mV at ff_hot (aim 0.4 mV); offset sigma 1.26 mV (tt, 50 samples,
  extracted amplifier), within the 1.4 mV budget.
- Drawn area 26,638 um2 against the plan's 25,000 um2.
- The damping stage's cascode M402c works below its Vdsat at the hot corners with 1.08 V
  (ss_hot, and the fast, hot crossings; doc/failures.rst 35), so V4's resistance is lower
  there; every row holds at those corners.
- A whole-DAC transient can stop in a logic input's edge (design review S10, doc/failures.rst
  36); the 20 pF step at tt is not measured for that reason.
- No model and no logic flow yet: signoff/pending.
