Mapli datasheet
===============

Mapli is an 8-bit resistor-string DAC with a buffered output for the analog peripheral of a
microcontroller, on IHP SG13G2 with sg13_lv devices at 1.2 V. A code register and a row/column
decoder select one of 256 taps of an rhigh string between the reference pins; a three-stage
buffer with dual-loop parallel compensation drives the tap onto OUT, for loads of 20-150 pF in
parallel with 25 kOhm to ground.

Every figure below names the run that made it and what that run simulated: **extracted** (the
buffer amplifier mapli_amp from its drawn layout, Magic, capacitance only, with the other blocks
as schematics: hand-written SPICE, the logic as synthesised standard-cell transistors),
**schematic**, or **model** (model/mapli_dac.va). "CI run" is ``make test`` (.ci/run) on a
clean clone of commit 93e790c, 2026-12-25, whose ``signoff run signoff/mapli.toml`` simulated
the extracted amplifier at the four corners of the specification (tt: 1.2 V, 27 C; ss_cold:
1.08 V, -40 C; ss_hot: 1.08 V, 125 C; ff_hot: 1.32 V, 125 C). Limits are the specification's
(signoff/mapli.limits.toml); README.md's table holds every row at every corner.

The table below is still that of the CI run of 93e790c. The CI run of b20e058 (README.md's
table) simulates the bias cell and the tap array from their extraction too, with the bias
cell's M2 drawn as four units (doc/failures.rst 45) and the INL benches' own 1 TOhm shunt
(S15); its figures (min / typ / max over the corners): endpoint INL 0.019 / 0.033 / 0.148 LSB
(max at ff_hot, the selected row's gate leakage), DNL up to 0.088 LSB, full-scale settling
0.80 / 1.24 / 1.27 us, worst settled error of the clocked codes 0.106 (tt) to 0.617 LSB
(ff_hot), unity-gain bandwidth 1.51 MHz at least (ss_cold), phase margin 49.9 deg at least
(ff_hot, 150 pF), supply current 179.65 uA at tt, bias start-up 2.29 us at most (ss_cold, 1 us
ramp), model settling within 0.17 %.

Pins
----

``mapli_dac VDD VDDD VSS VREFH VREFL CLK RST_N LD D0 D1 D2 D3 D4 D5 D6 D7 OUT``
(cells/mapli_dac.sp)

=========  =========  ===============================================================================
pin        direction  use
=========  =========  ===============================================================================
VDD        supply     analog supply, 1.08-1.32 V
VDDD       supply     logic supply, 1.08-1.32 V
VSS        supply     ground
VREFH      input      upper reference, 0.45 V; carries the string's current (6 uA at tt, 4-10 uA)
VREFL      input      lower reference, 0.15 V; returns the string's current
CLK        input      the register loads D0..D7 at a rising edge while LD = 1 (20 ns period or longer)
RST_N      input      low: the register clears to code 0 at once (asynchronous)
LD         input      load enable, sampled at the CLK rise
D0..D7     input      code, D7 the most significant bit
OUT        output     VREFL + code / 256 (VREFH - VREFL) + offset, into 20-150 pF || 25 kOhm
=========  =========  ===============================================================================

Characteristics
---------------

VREFH = 0.45 V and VREFL = 0.15 V (1 LSB = 1.17 mV), load 100 pF || 25 kOhm unless stated.
Min and max are over the four corners (and the loads and input levels stated); typ is tt.

======================================  ========  ========  ========  ======  ====================================================
parameter                               min       typ       max       unit    run (source)
======================================  ========  ========  ========  ======  ====================================================
resolution                                        8                   bit
output, code 0 and code 255             0.150               0.449     V       VREFL and VREFL + 255/256 (VREFH - VREFL), ideal
endpoint INL, all codes                           0.120     0.201     LSB     dac_inl, CI run (extracted); max at ss_cold;
                                                                              includes up to 0.17 LSB from the simulation's rshunt
                                                                              (doc/failures.rst 37)
DNL, all codes                                    0.030     0.087     LSB     dac_inl, CI run (extracted); max at ff_hot
string INL from rhigh mismatch                    0.175     0.455     LSB     make mismatch-inl, 1000 samples, seed 20261225 (model's
                                                                              string equation, kit's mismatch figure); typ: mean of
                                                                              the samples' worst code, max: worst sample; mean +
                                                                              3 sigma 0.339 LSB; no sample over 0.5 LSB
worst settled error, clocked codes                0.103     0.760     LSB     dac_func, CI run (extracted); max at ff_hot
full-scale settling to 0.59 mV          0.98      1.19      1.26      us      dac_settle, both steps, CI run (extracted)
settling, 20 pF and 150 pF              0.51      0.78 /    1.24      us      dac_settle, CI run (extracted); typ at 20 / 150 pF
                                                  1.13
slew rate, up / down                    1.14 /    1.74 /    2.99 /    V/us    model bench's amplifier step (amp.sp), CI run
                                        1.55      2.02      2.39              (extracted)
overshoot after a full-scale step                 3.1       26.1      mV      dac_settle, CI run (extracted); 150 pF: 42.8 mV
                                                                              (ss_hot)
offset, systematic                      -0.30     0.15      0.75      mV      amp_offset --samples 0 (extracted)
offset, sigma                                     1.26                mV      amp_offset, 50 samples, tt, CI run (extracted)
open-loop DC gain                       85.2      96.3      98.0      dB      amp_ac, vin 0.15-0.45 V, CI run (extracted)
unity-gain bandwidth                    1.69      1.98      2.55      MHz     amp_ac, vin 0.15-0.45 V, CI run (extracted)
phase margin, 20-150 pF                 55.9      77.2      92.1      deg     amp_ac, vin 0.15-0.45 V, CI run (extracted); typ at
                                                                              100 pF, vin 0.3 V
gain margin, 20-150 pF                  12.1      12.9      20.3      dB      amp_ac, vin 0.15-0.45 V, CI run (extracted); typ at
                                                                              100 pF, vin 0.3 V
local bias loop phase margin            77.3      82.3      82.3      deg     local_loop, CI run (extracted)
supply current, code 128                          181                 uA      dac_idd, CI run (extracted); VDD and VDDD, less the
                                                                              load and the references
bias start-up after a 1 us ramp         0.98      1.08      2.21      us      bias_startup, CI run (extracted)
THD, 10 kHz full-scale sine             -74.4     -71.1     -67.0     dBc     model bench, CI run (model)
model's settling against transistors    0.009     0.009     0.23      %       model bench, CI run (model and extracted)
logic clock period                                20                  ns      logic_flow, CI run: 5 % derate, setup slack 7.80 ns
                                                                              (slow), hold slack 0.149 ns (fast), routed, 0
                                                                              violations
======================================  ========  ========  ========  ======  ====================================================

Figures of merit at tt (amp_ac's unity-gain bandwidth, the model bench's slew rates and dac_idd's
current, CI run, extracted): FOM_S = GBW CL / P = 1.98 MHz x 100 pF / (1.2 V x 181 uA) =
0.91 MHz pF / uW; FOM_L = SR CL / P, with SR the mean of 1.74 V/us up and 2.02 V/us down, =
1.88 V/us x 100 pF / 217 uW = 0.87 (V/us) pF / uW. P is the whole DAC's at mid-scale (bias cell,
buffer and logic), not the buffer's alone.

Plots
-----

Drawn by ``make plots`` (scripts/plots.tcl) from the CI run's folders; each title names the
bench, the corner, what the run simulated and the run.

.. image:: img/settle_tt.png

Full-scale steps of the whole DAC (dac_settle, tt, 100 pF || 25 kOhm, extracted): code 255 is
clocked in at 1 us and code 0 at 6 us; V4, the damping stage's node, on the right axis with
its window. Settled to 0.59 mV in 1.19 us (rise) and 0.87 us (fall). After the rising step's
slew the output is within 0.1 mV by 0.5 us, then dips by 1.4 mV near 1.9 us when the damping
stage's load switch re-closes and its local loop re-centres V4 (design review S2); that dip
sets the settling time.

.. image:: img/loop_tt.png

Loop gain of the buffer in unity gain (amp_ac, tt, vin 0.3 V, extracted) at 20, 100 and 150 pF.

.. image:: img/inl_dnl.png

Endpoint INL and DNL over all codes through the synthesised decoder (dac_inl, extracted), at tt
and at the worst corner, ss_cold. The bow with its bottom near mid-scale is mostly the
simulation's: the 10 GOhm from every node to ground that the configuration adds (rshunt) draws
current from every tap; with 1 TOhm the same bench gives 0.026 LSB at tt and 0.027 LSB at
ss_cold (doc/failures.rst 37).

.. image:: img/offset_tt.png

Input offset of the buffer over 50 fixed-seed mismatch samples (amp_offset, tt, extracted).

.. image:: img/startup.png

Start-up of the bias cell after a 1 us supply ramp (bias_startup, tt and ss_cold, extracted).

.. image:: img/thd_model_tt.png

Spectrum of the model's 10 kHz full-scale sine (model bench, tt): 41 cycles in 4096 codes at a
999 kHz update rate, harmonics 2-10 marked; an ideal 8-bit staircase of the same codes measures
-77.2 dBc.

Simulating Mapli
----------------

An SoC's own simulations should use the model (model/mapli_dac.va, compiled by OpenVAF; Model,
below): it takes the registered code bits and gives OUT with the amplifier's fitted loop, slew
and recovery, and runs a long record in seconds. To simulate the transistor-level DAC in
ngspice (45, with the kit's PSP103 through OSDI), do as every DAC deck of this project does:

- include benches/tran_options.sp: gear integration, reltol 1e-4, KLU;
- write each logic edge (CLK, LD, RST_N, D0..D7) as ten 0.1 ns steps of one ramp, not as one
  1 ns PWL segment, and drive each pin through 50 Ohm;
- give the string's capacitance-only nets of an extracted netlist a shunt (the project's
  configurations set rshunt 10 GOhm; the INL benches 1 TOhm, since 10 GOhm draws current from
  the taps).

A deck with one-segment 1 ns edges and the trapezoidal rule stopped with "Timestep too small"
in a whole-DAC transient at ss_cold (design review S24): ngspice crossed the edge in a few long
steps and a Newton iterate in the standard cells ran away (PSP103 as compiled has no junction
voltage limiting; doc/failures.rst 51-53). With the settings above every whole-DAC run of the
project reached its end (CI's DAC benches at the five corners; make walk and make prbs at the
four earlier corners, doc/long_runs.rst).

Model
-----

model/mapli_dac.va (Verilog-A, OpenVAF; continuous time only) models the DAC from the
registered code bits to OUT: ``mapli_dac VDDD VSS VREFH VREFL D0 .. D7 OUT``. Compile it with
``openvaf model/mapli_dac.va`` and load it in ngspice with ``pre_osdi``; the model bench writes
a ``.model`` card of its parameters at each corner into its run folder (model.inc).

==========================  ============================================================================
part                        equations and where its parameters come from (the model bench, same corner)
==========================  ============================================================================
code bits                   b = (1 + tanh((V(Dk) - VDDD/2) / vbit)) / 2, code = sum 2^k b
string                      rstr between VREFH and VREFL (the tap bench's string current); tap
                            VREFL + code/256 (VREFH - VREFL)
tap impedance               rtap0 + rtapk k (256 - k) / 256 with ctap (AC impedance at the buffer's
                            input at codes 0 and 128, string, switches and loaded amplifier)
dominant stage              gm into c1 || r1, gain a0, pole fp1, current limited to c1 srp up and
                            c1 srn down (tanh); a0 from amp_ac's DC gain, srp and srn from the
                            amplifier's own steps (largest slope over 20 ns)
nondominant pair            fn, zeta and a zero fz: the unity-gain frequency, phase margin and
                            -180 deg frequency of amp_ac's loop gain at 100 pF, vin 0.3 V, and its
                            gain margin where the pair alone gives less
output                      closed-loop output resistance rout and offset vos (DC sweep of a
                            test current into OUT, unity gain, 0.3 V)
recovery                    a bump a (4 h (1 - h))^k of input-referred error as a hold h, set while
                            the dominant stage slews, runs down in td: height and width from the
                            amplifier's largest late error, td so that the model's amplifier step
                            settles when the amplifier's own step does (amp.sp)
==========================  ============================================================================

The model bench (CI run) at tt / ss_cold / ss_hot / ff_hot: fitted GBW 1.98 / 1.77 / 1.76 /
2.55 MHz; full-scale settling 1.189 / 0.897 / 1.259 / 1.014 us on the model against 1.190 /
0.895 / 1.261 / 1.015 us on transistors (settle_error_pct 0.009 / 0.23 / 0.12 / 0.11 %); the
model without its recovery settles in 0.48 / 0.60 / 0.58 / 0.30 us; THD -71.1 / -67.0 / -70.6 /
-74.4 dBc. The recovery is fitted to the amplifier's own step, so the settling row compares the
assembled model (string, tap, logic and the fitted amplifier) with the whole DAC on transistors,
not a prediction of the amplifier's large-signal recovery from its small-signal figures
(doc/failures.rst 41).

With the planted fault ava_leg_half (Ma's current source Mc1 and its replica Mcb1 at half
size; ``make fault-model`` on commit d2545a8, 2026-12-25: the model bench at the four corners
on a patched copy with its layout redrawn, extracted), tt / ss_cold / ss_hot / ff_hot: fitted
GBW 2.03 / 1.82 / 1.85 / 2.83 MHz (without the fault 1.98 / 1.77 / 1.76 / 2.55), phase margin
87.8 / 90.0 / 94.4 / 70.1 deg (77.2 / 79.6 / 79.2 / 66.5), pair damping 0.21 / 0.19 / 0.23 /
0.76 (0.61 / 0.54 / 0.51 / 0.86) with a zero at 41.5 / 23.7 / 9.6 / 52.7 MHz for gain margins
of 7.4 / 7.9 / 10.0 / 18.6 dB; the model's full-scale settling 1.203 / 0.909 / 1.178 /
0.880 us (1.189 / 0.897 / 1.259 / 1.014) against the transistors' 1.201 / 0.909 / 1.184 /
0.874 us (settle_error_pct 0.16 / 0.07 / 0.52 / 0.75 %). In CI the fault fails phase_margin.

Buffer amplifier (mapli_amp)
----------------------------

cells/mapli_amp.sp, hand-written, after "A Dual-Path Bandwidth Extension Amplifier Topology With
Dual-Loop Parallel Compensation" (Lee, Leung, Mok), Fig. 4: a folded PMOS input stage (Av1),
active capacitive feedback through the common-gate Ma and Ca (Ava), the non-inverting stage
M200 (Av2), the damping-factor stage M401 with Cb and a local bias loop (Av4), and the class-AB
push-pull output M301/M501 (Av3/Av5). V1 and V2 move in phase; V1 to OUT inverts; INN sits on
the mirror's diode side.

Bias from mapli_bias: unit current IU = 2.5 uA at tt (1.9 to 3.8 uA over the corners); VBN is
an NMOS unit of w = 2 um, l = 2 um and VBP a PMOS unit of w = 4 um, l = 2 um; VBNC and VBPC hold
a unit's drain 0.19 V and 0.21 V from its rail at tt through a cascode of w = 2 um, l = 1 um (NMOS) or w = 4 um,
l = 1 um (PMOS) at IU. Every device on those lines keeps the unit's W/L per uA, units repeated
as fingers. Junction areas (as, ad, ps, pd) are left to the kit's model, which computes them
from w and ng. The operating figures in the cell's comments are from an operating point at tt,
vin = 0.3 V, 100 pF || 25 kOhm.

Layout
------

The three analog blocks are drawn, each by one short script in layout/ on the kit's SG13_dev
PCells with the shared primitives of layout/prims.py (``make layout``); every DAC bench
simulates their extraction (Magic, capacitance only). The logic stays the synthesised
standard-cell netlist. Figures from ``signoff run`` on each block's configuration
(signoff/mapli_amp.toml, mapli_bias.toml, mapli_taps.toml; README.md's run) and ``make rules``
(scripts/rules.py on each block's GDS, 2026-12-25):

===========================  ==============  ==============  ==============  =====================
item                         mapli_amp       mapli_bias      mapli_taps      note
===========================  ==============  ==============  ==============  =====================
area                         26,638 um2      1,694 um2       23,706 um2      aims 25,000 / 3,000 /
                                                                             25,000 um2
size                         364.2 x 73.1 um 78.5 x 21.6 um  266.2 x 89.0 um
kit DRC (KLayout deck)       0 errors        0 errors        0 errors        antenna, density not
                                                                             run
LVS (Magic, netgen)          match           match           match
extracted wiring capacitance 1,456 fF        126 fF          2,150 fF        signoff's pex figure
LU.b, worst N+ point to tie  9.58 um         1.89 um         1.92 um         limit 20 um
wide-metal spacing           0 violations    0 violations    0 violations    both lines wide or
                                                                             not
least space beside wide      M1 0.26, M4     M4 0.43 um      none under      up to twice each
metal                        0.40 um                         twice a limit   limit
===========================  ==============  ==============  ==============  =====================

mapli_amp
~~~~~~~~~

.. image:: img/layout_mapli_amp.png

Drawn by ``make layout`` (layout/mapli_amp.py, KLayout with the kit's SG13_dev PCells): the
input pair (ABBA, its own n-well on S1 with S1 dummies), the mirrors and the other PMOS devices,
and the Mc1/Mcb1/Mcp group (common centroid, with dummies) above one channel of Metal4 tracks;
the folding sinks with Msd, the local loop's devices, and the replica return Mc2/Mcb2 and
Mc2c/Mcb2c (common centroid, with dummies) below it; Ca (OUT on TopMetal1, A on Metal5) and Cb (V4 on
TopMetal1, V2 on Metal5) beside. Figures from ``signoff run signoff/mapli_amp.toml``
(README.md's run) and ``make rules``:

mapli_bias
~~~~~~~~~~

.. image:: img/layout_mapli_bias.png

layout/mapli_bias.py: R1 as six rppd segments of 1 x 16.2 um joined head to head on Metal1,
with a shorted dummy segment at each end, in one salicide block; the NMOS row in a ptap ring,
M2 M2 M1 M2 M2 in common centroid between dummies, then M2C, the M6/M7 leg, M8/M8C and the
start-up's MS2-MS4; the PMOS row (M3C, M3, M4, M5, M9, M10, MS1) in one n-well in an ntap ring;
a channel of Metal4 tracks between them carries the six ports (doc/cells.rst).

mapli_taps
~~~~~~~~~~

.. image:: img/layout_mapli_taps.png

layout/mapli_taps.py: one 12.4 x 4.62 um tile (an rhigh unit and its tap switch) stepped 16 x
16 in the serpentine, odd rows mirrored so the column lines run straight, in a ring of dummy
tiles; a ptap strip under every tile row, ROW lines on Metal4, column lines on Metal3 to the
column switches and DACV at the foot, the two 2 pF MIMs beside the string's ends
(doc/cells.rst).

Offset budget (R2)
------------------

Input offset per +1 mV of threshold on each device of mapli_amp (``signoff sim
signoff/mapli.toml amp_sens --corner tt --schematic``, 2026-12-25, on the deck that
scripts/gen_amp_sens.tcl types out from the cell as it is; schematic, tt) times the device's
sigma(Vth) = A_VT / sqrt(W L), A_VT 3.9 mV um NMOS and 2.2 mV um PMOS: the sigma with which the
kit's statistical models draw each device's threshold (a pair's difference has sqrt(2) times
it). Table by ``tclsh scripts/sens_table.tcl`` on that run's log; the devices below 0.01 mV are
left out. Its root sum of squares is 1.41 mV, at the plan's budget of 1.4 mV and within the
2.0 mV limit; the 50-sample mismatch run of the locked row (offset_sigma, CI run, extracted)
gives 1.26 mV, and 50 samples carry about 10 % of error.

======== ==== ======== ======== ============ ============ ==============
device   type W (um)   L (um)   mV per mV    sigma Vth    contribution
                                              (mV)         (mV)
======== ==== ======== ======== ============ ============ ==============
MCB2     n    32       8        3.542        0.244        0.863
MC2      n    64       8        -3.517       0.172        0.606
MCB1     p    96       4        -4.046       0.112        0.454
M105     n    32       8        -1.467       0.244        0.358
M104     n    32       8        1.465        0.244        0.357
MC1      p    192      4        4.048        0.079        0.321
M109     p    8        2        0.559        0.550        0.307
M108     p    8        2        -0.558       0.550        0.307
M103     p    40       2        1.005        0.246        0.247
M102     p    40       2        -1.005       0.246        0.247
M107     n    16       4        -0.035       0.487        0.017
M106     n    16       4        0.035        0.487        0.017
MCB2C    n    64       8        0.070        0.172        0.012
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
of 10 um x 1.3 um, 49.7 kOhm at tt (30.2 kOhm ff_hot, 71.1 kOhm ss_cold). Both are one drawn
cell, mapli_taps, with the reference MIMs: 23,706 um2, the tap array's INL alone 0.021 LSB at
tt and 0.169 LSB at ff_hot on the extracted layout (``signoff run signoff/mapli_taps.toml``;
floor plan, ports and every corner in doc/cells.rst).

Logic bench (logic_sim)
-----------------------

``benches/logic_tb.sv`` checks mapli_logic against a reference of its own of the register and
the serpentine (tap k = 16 r + j: ROW the one-hot of r = k / 16; COL the one-hot of j on even
rows and of 15 - j on odd rows). ``scripts/logic_sim.tcl`` compiles it with Icarus Verilog
(``iverilog -g2012``) twice and runs both in $SIGNOFF_DIR (build/logic_sim/ when run by hand):
on the RTL (``rtl/*.sv``), and on the synthesised netlist build/logic/mapli_logic.v (``make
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
- Whole-DAC transients: with each 1 ns logic edge as one PWL segment, ngspice crossed it in a few
  long steps, Newton iterates in the standard cells ran away (the kit's PSP103 has no junction
  voltage limiting) and a run could stop with "Timestep too small" (design review S10, S13;
  doc/failures.rst 36, 43, 51-53). Every DAC deck now writes each edge as ten 0.1 ns steps
  and takes gear, reltol 1e-4 and KLU from benches/tran_options.sp; with it every run of
  dac_settle, dac_func, dac_idd, make prbs and make walk at the four corners reached its end
  (doc/long_runs.rst), and the settling figures moved by at most 0.003 us at tighter
  tolerances.
- The model's large-signal recovery is fitted to the amplifier's own step at each corner, not
  predicted (Model, above); its loop fit holds the gain margin of amp_ac's loop where a pair
  alone gives less, and is otherwise up to 3.8 dB more stable than the transistors (tt: 16.7
  against 12.9 dB).
