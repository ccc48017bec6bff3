Mapli datasheet
===============

Mapli is an 8-bit resistor-string DAC with a buffered output for the analog peripheral of a
microcontroller, on IHP SG13G2 with sg13_lv devices at 1.2 V. A code register and a row/column
decoder select one of 256 taps of an rhigh string between the reference pins; a three-stage
buffer with dual-loop parallel compensation drives the tap onto OUT, for loads of 20-150 pF in
parallel with 25 kOhm to ground.

Every figure below names the run that made it and what that run simulated: **extracted** (the
three analog blocks, mapli_amp, mapli_bias and mapli_taps, from their drawn layouts, Magic,
capacitance only, with the logic as synthesised standard-cell transistors), **schematic**, or
**model** (model/mapli_dac.va). "CI run" is ``make test`` (.ci/run) on a clean clone of commit
6788c24, 2026-12-26, whose ``signoff run signoff/mapli.toml`` simulated the whole DAC at the
five corners of the specification (tt: 1.2 V, 27 C; ss_cold: 1.08 V, -40 C; ss_hot: 1.08 V,
125 C; ff_hot: 1.32 V, 125 C; ff_hot_lv: ff, 1.08 V, 125 C, fast passives). Limits are the
specification's (signoff/mapli.limits.toml); README.md's table holds every row at every corner.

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

VREFH = 0.45 V and VREFL = 0.15 V (1 LSB = 1.17 mV), load 100 pF || 25 kOhm unless stated. One
column a corner; each figure is the worst over the loads and input levels stated. Source: the CI
run of 6788c24, extracted, unless the last column says otherwise.

==================================  ========  ========  ========  ========  =========  ======  ==============================================
parameter                           tt        ss_cold   ss_hot    ff_hot    ff_hot_lv  unit    bench (source)
==================================  ========  ========  ========  ========  =========  ======  ==============================================
resolution                          8                                                  bit
output, code 0                      0.150                                              V       VREFL, ideal
output, code 255                    0.449                                              V       VREFL + 255/256 (VREFH - VREFL), ideal
endpoint INL, all codes             0.028     0.032     0.052     0.160     0.100      LSB     dac_inl (the string's own shunt, 1 TOhm)
DNL, all codes                      0.025     0.030     0.034     0.088     0.073      LSB     dac_inl
worst settled error, clocked codes  0.111     0.173     0.151     0.127     0.268      LSB     dac_func
full-scale settling to 0.59 mV      0.79      1.06      0.84      0.77      0.83       us      dac_settle, both steps, 100 pF
settling, 20 pF                     0.55      0.74      0.63      0.52      0.55       us      dac_settle
settling, 150 pF                    0.87      1.17      0.93      1.08      1.12       us      dac_settle
V4 in its window, 100 / 150 pF      0.35 /    0.53 /    0.35 /    0.26 /    0.28 /     us      dac_settle (the damping stage's node, S2)
                                    0.45      0.67      0.46      0.34      0.35
overshoot / undershoot, 100 pF      4 / 90    1 / 75    15 / 82   12 / 96   11 / 93    mV      dac_settle; 150 pF: up to 30 / 114 mV
slew rate, up / down                2.27 /    1.47 /    2.71 /    5.06 /    4.04 /     V/us    model bench's amplifier step (amp.sp)
                                    1.86      1.23      1.75      2.52      2.43
offset, systematic                  0.066     0.075     0.047     -0.049    -0.085     mV      amp_offset --samples 0, on the netlists of
                                                                                               6788c24 (outside CI)
offset, sigma                       1.00                                               mV      amp_offset, 50 fixed-seed samples
open-loop DC gain                   93.4      94.9      87.5      83.2      82.3       dB      amp_ac, vin 0.15-0.45 V
unity-gain bandwidth                2.66      2.19      2.37      3.23      3.20       MHz     amp_ac, vin 0.15-0.45 V
phase margin, 20-150 pF             72.3      75.6      75.8      53.0      57.6       deg     amp_ac, vin 0.15-0.45 V
gain margin, 20-150 pF              12.9      11.4      13.6      19.8      18.1       dB      amp_ac, vin 0.15-0.45 V
local bias loop phase margin        88.3      92.5      86.5      79.6      80.9       deg     local_loop
supply current, code 128            189.4                                              uA      dac_idd; VDD and VDDD, less the load and the
                                                                                               references
bias start-up after a 1 us ramp     2.29      3.55      2.91      2.32      2.58       us      bias_startup (doc/failures.rst 65)
THD, 10 kHz full-scale sine         -74.8     -69.3     -75.3     -76.2     -76.6      dBc     model bench (model)
model's settling against            0.42      0.60      1.83      0.92      0.33       %       model bench (model and extracted)
transistors
string INL from rhigh mismatch      0.455                                              LSB     make mismatch-inl, 1000 samples, seed
                                                                                               20261225 (model's string equation, kit's
                                                                                               mismatch figure): worst sample; mean of the
                                                                                               samples' worst code 0.175, mean + 3 sigma
                                                                                               0.339 LSB
logic clock period                  20                                                 ns      logic_flow: 5 % derate, setup slack 7.80 ns
                                                                                               (slow), hold slack 0.149 ns (fast), routed,
                                                                                               0 violations
==================================  ========  ========  ========  ========  =========  ======  ==============================================

Figures of merit at tt (amp_ac's unity-gain bandwidth, the model bench's slew rates and dac_idd's
current, CI run, extracted): FOM_S = GBW CL / P = 2.66 MHz x 100 pF / (1.2 V x 189.4 uA) =
1.17 MHz pF / uW; FOM_L = SR CL / P, with SR the mean of 2.27 V/us up and 1.86 V/us down, =
2.06 V/us x 100 pF / 227 uW = 0.91 (V/us) pF / uW (1.13 and 0.92 before the stacks under V1
were mended, doc/failures.rst 68, CI run of 6c9102f). P is the whole DAC's at mid-scale (bias cell, buffer and logic), not the
buffer's alone.

Plots
-----

Drawn by ``make plots`` (scripts/plots.tcl) from the CI run's folders; each title names the
bench, the corner, what the run simulated and the run.

.. image:: img/settle_tt.png

Full-scale steps of the whole DAC (dac_settle, tt, 100 pF || 25 kOhm, extracted): code 255 is
clocked in at 1 us and code 0 at 6 us; V4, the damping stage's node, on the right axis with
its window. Settled to 0.59 mV in 0.69 us (rise) and 0.79 us (fall); V4 back in its window
0.35 us after the edge.

.. image:: img/settle_error.png

The settling error, the size of OUT - its final value, against the time after each clock edge on a log scale
(dac_settle, 100 pF || 25 kOhm, extracted), at tt and at the corner whose steps settle last,
ss_cold (1.06 us, the falling step). The first 0.3 us are the slew; the bump near 0.5-0.9 us
that keeps the error above 0.59 mV is the damping stage's recovery (design review S18; the
rising step's cause in doc/failures.rst 62): the load switch re-closes and the local loop
re-centres V4, which Cb couples into V2 and OUT. The loop alone would be within half an LSB by
about 0.55 us at tt.

.. image:: img/loop_tt.png

Loop gain of the buffer in unity gain (amp_ac, tt, vin 0.3 V, extracted) at 20, 100 and 150 pF.

.. image:: img/inl_dnl.png

Endpoint INL and DNL over all codes through the synthesised decoder (dac_inl, extracted, the
string's own 1 TOhm shunt), at tt (0.028 LSB) and at the worst corner, ff_hot (0.160 LSB): there
the selected row's gate leakage into the string bows the curve (doc/cells.rst, mapli_taps).

.. image:: img/offset_tt.png

Input offset of the buffer over 50 fixed-seed mismatch samples (amp_offset, tt, extracted).

.. image:: img/startup.png

Start-up of the bias cell after a 1 us supply ramp (bias_startup, tt and ss_cold, extracted):
within 2 % of its settled current 2.29 us (tt) and 3.55 us (ss_cold) after the ramp. The
amplifier's replica loop, whose OTA drives NG, still comes up last (doc/failures.rst 65). The
figure fell from 3.95 and 5.91 us when Mc2c and Mcb2c went to half their gate area on NG
(doc/failures.rst 68), the likely reason; no run isolated it.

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

The model bench (CI run of 6788c24) at tt / ss_cold / ss_hot / ff_hot / ff_hot_lv: fitted GBW
2.68 / 2.21 / 2.41 / 3.44 / 3.44 MHz; nondominant pair 12.3 / 9.7 / 12.0 / 18.4 / 14.6 MHz with
damping 0.44 / 0.41 / 0.42 / 1.20 / 0.86 (a zero at 49.0 / 20.8 / 34.5 / none / 92.6 MHz);
full-scale settling (the rising step) 0.689 / 0.874 / 0.786 / 0.691 / 0.769 us on the model
against 0.692 / 0.879 / 0.800 / 0.697 / 0.772 us on transistors (settle_error_pct 0.42 / 0.60 /
1.83 / 0.92 / 0.33 %); the model without its recovery settles in 0.40 / 0.53 / 0.43 / 0.24 /
0.17 us; THD -74.8 / -69.3 / -75.3 / -76.2 / -76.6 dBc. At ff_hot an integrator with one damped
pair and no zero fits the loop; the fit's zero search was mended for the fast corners' loops (a
zero searched only where a damped pair is left, or none where no zero reaches the loop's gain
margin). The
recovery is fitted to the amplifier's own step, so the settling row compares the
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
0.874 us (settle_error_pct 0.16 / 0.07 / 0.52 / 0.75 %). make fault-model has not been run
again on the amplifier of the five-corner pass (doc/failures.rst 55-61) or of 68. In the CI run
of 6788c24 the fault fails phase_margin: 4.7 deg (tt, 20 pF, vin 0.45); cb_to_v1 15.6 deg
(ff_hot, 150 pF, vin 0.45).

Buffer amplifier (mapli_amp)
----------------------------

cells/mapli_amp.sp, hand-written, after "A Dual-Path Bandwidth Extension Amplifier Topology With
Dual-Loop Parallel Compensation" (Lee, Leung, Mok), Fig. 4: a folded PMOS input stage (Av1),
active capacitive feedback through the common-gate Ma and Ca (Ava), the non-inverting stage
M200 (Av2), the damping-factor stage M401 with Cb and a local bias loop (Av4), and the class-AB
push-pull output M301/M501 (Av3/Av5). V1 and V2 move in phase; V1 to OUT inverts; INN sits on
the mirror's diode side. A replica loop (a slow OTA on the cascode gate NG, doc/failures.rst
59-61) holds the replica return's drains at V1C, a copy of V1, so that the return Mc2 sits
where its replica does at every corner (design review S19). The folding cascodes M106/M107
take their gate from VCF, a diode of the amplifier's own at 13 times their current density,
which holds the sinks' drains 14-50 mV above their Vdsat as the bias current spreads (design
review S31, failure 68). The damping stage's local loop holds V4 near VM = 0.38 VDD (failure
55).

Bias from mapli_bias: unit current IU = 2.5 uA at tt (1.5 to 4.6 uA over the corners;
doc/cells.rst); VBN is
an NMOS unit of w = 2 um, l = 2 um and VBP a PMOS unit of w = 4 um, l = 2 um; VBNC and VBPC hold
a unit's drain 0.19 V and 0.21 V from its rail at tt through a cascode of w = 2 um, l = 1 um (NMOS) or w = 4 um,
l = 1 um (PMOS) at IU; in the amplifier VBNC feeds the damping stage's cascode M401c only. Every device on those lines keeps the unit's W/L per uA, units repeated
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
(scripts/rules.py on each block's GDS), both in the CI run of 6788c24, 2026-12-26:

===========================  ================  ================  ================  =====================
item                         mapli_amp         mapli_bias        mapli_taps        note
===========================  ================  ================  ================  =====================
area                         29,463 um2        1,694 um2         23,706 um2        aims 25,000 / 3,000 /
                                                                                   25,000 um2
size                         388.4 x 75.9 um   78.5 x 21.6 um    266.2 x 89.0 um
kit DRC (KLayout deck)       0 errors          0 errors          0 errors          antenna, density not
                                                                                   run
LVS (Magic, netgen)          match             match             match
wiring capacitance           1,710 fF          126 fF            2,150 fF          signoff's pex figure
LU.b, worst N+ point to tie  9.58 um           1.89 um           1.92 um           limit 20 um
wide-metal spacing           0 violations      0 violations      0 violations      both lines wide or
                                                                                   not
least space beside wide      M1 0.26, M4       M4 0.43 um        none under        up to twice each
metal                        0.40 um                             twice a limit     limit
===========================  ================  ================  ================  =====================

mapli_amp
~~~~~~~~~

.. image:: img/layout_mapli_amp.png

Drawn by ``make layout`` (layout/mapli_amp.py, KLayout with the kit's SG13_dev PCells): the
input pair (ABBA, its own n-well on S1 with S1 dummies), the mirrors and the other PMOS devices,
and the Mc1/Mcb1/Mcp group (common centroid, with dummies) above one channel of Metal4 tracks;
below it, the folding sinks with Msd, the cascodes and VCF's diode stack (the nearest row), the
local loop's devices, the OTA's NMOS and Mc2c/Mcb2c (the middle row), and Mc2/Mcb2 (the far
row; both groups in common centroid, with dummies); Ca (OUT on TopMetal1, A on Metal5) and Cb (V4 on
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
signoff/mapli.toml amp_sens --corner tt --schematic``, 2026-12-26, on the deck that
scripts/gen_amp_sens.tcl types out from the cell of commit 6788c24; schematic, tt) times the
device's sigma(Vth) = A_VT / sqrt(W L), A_VT 3.9 mV um NMOS and 2.2 mV um PMOS: the sigma with
which the kit's statistical models draw each device's threshold (a pair's difference has
sqrt(2) times it). Table by ``tclsh scripts/sens_table.tcl`` on that run's log; the devices
below 0.01 mV are left out (the replica loop's devices, doc/failures.rst 61, and VCF's diode
stack among them). Its root sum of squares is 1.08 mV (1.14 mV before Mc2 and Mcb2 were
widened, doc/failures.rst 68; 1.41 mV before the 15 uA tail raised gm1), within the plan's
budget of 1.4 mV and the 2.0 mV limit; the 50-sample mismatch run of the locked row
(offset_sigma, CI run of 6788c24, extracted) gives 1.00 mV, and 50 samples carry about 10 % of
error.

======== ==== ======== ======== ============ ============ ==============
device   type W (um)   L (um)   mV per mV    sigma Vth    contribution
                                              (mV)         (mV)
======== ==== ======== ======== ============ ============ ==============
MCB2     n    64       8        3.454        0.172        0.595
MC2      n    128      8        -3.417       0.122        0.416
MCB1     p    96       4        -3.101       0.112        0.348
M105     n    32       8        -1.311       0.244        0.320
M104     n    32       8        1.306        0.244        0.318
M103     p    40       2        1.005        0.246        0.247
M102     p    40       2        -1.005       0.246        0.247
MC1      p    192      4        3.094        0.079        0.246
M109     p    8        2        0.446        0.550        0.245
M108     p    8        2        -0.444       0.550        0.244
M107     n    8        1        -0.040       1.379        0.056
M106     n    8        1        0.040        1.379        0.056
MCB2C    n    56       4        0.072        0.261        0.019
MC2C     n    128      4        -0.072       0.172        0.012
======== ==== ======== ======== ============ ============ ==============

Systematic offset (amp_offset without mismatch, ``signoff sim signoff/mapli.toml amp_offset
--samples 0`` on the extracted amplifier of commit 6788c24's netlists, 2026-12-26): 0.066 /
0.075 / 0.047 / -0.049 / -0.085 mV at tt / ss_cold / ss_hot / ff_hot / ff_hot_lv, below the
0.4 mV the plan aims at (design review S6, S19). Before the replica loop the return Mc2c's
drain was V1, which follows VDD, and its replica's (Mcb2c) was NG, two NMOS Vgs above VSS; V1 -
NG ran from -0.16 V (ss_cold) to +0.31 V (ff_hot), and Mc2 returned up to 56 nA more than twice
the replica's current: 0.58 mV at ff_hot, -0.46 mV at ss_hot (doc/failures.rst 29-31). The
replica's drains now sit on RV, which the OTA holds at V1C, an M200 copy within a few mV of V1
(operating points of the amplifier in unity gain at code 255's level, 0.449 V, 150 pF,
schematic, commit 6788c24: V1 0.537 / 0.512 / 0.819 / 0.579 V against RV 0.562 / 0.562 /
0.848 / 0.618 V at ss_cold / ss_hot / ff_hot / ff_hot_lv; the OTA's own offset and Mg's drop
set the difference).
function_corners: dac_func's worst error 0.111 / 0.173 / 0.151 / 0.127 / 0.268 LSB (tt /
ss_cold / ss_hot / ff_hot / ff_hot_lv, CI run), against 0.76 LSB at ff_hot before the replica
loop.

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

- Settling: 1.17 us at worst (ss_cold, 150 pF, the falling step), against S18's aim of 0.8 us,
  which tt meets at 100 pF (0.79 us); the damping stage's recovery, not the loop, sets it
  (doc/failures.rst 62-64). After a full-scale step V4 is out of its window for up to 0.67 us
  (ss_cold, 150 pF; aim 0.5 us). The falling step undershoots the code-0 level by 75-96 mV at
  100 pF and up to 114 mV at 150 pF, more than before the 15 uA tail (doc/failures.rst 57).
- The stretch bandwidth is met with little room at ss_cold: 2.19 MHz (vin 0.15 V); the phase
  margin's worst, 53.0 deg at ff_hot, 150 pF, is 3 deg above the 50 deg aimed at; the gain
  margin's worst is 11.4 dB (ss_cold, 20 pF; limit 10 dB).
- The bias cell's start-up figure (3.55 us at ss_cold, 1 us ramp) is set by the amplifier's
  replica loop coming up last, not by the cell (doc/failures.rst 65).
- Drawn area 29,463 um2 against the plan's 25,000 um2.
- Headroom at 125 C and 1.08 V: M402c, the damping stage's PMOS cascode, is still near its
  Vdsat at code 255 (V4 0.60 V at ff_hot_lv; doc/failures.rst 55), where V4's window is
  0.49-0.60 V; the phase margin there is 57.6 deg. With slow transistors and fast passives
  (the crossing x_ss_hot_bcs, doc/crossings.rst) V1's stacks fit with no room left: M107 and
  Mc2c sit at their Vdsat (0.18 V) and M402c 50 mV under its own at code 255; the rows hold
  there (63.5 deg, 84.4 dB, extracted; doc/failures.rst 68).
- Open-loop gain at the fast, hot corners is 82.3-83.2 dB against the 80 dB limit (the 1 um
  folding cascodes and the 4 um Mc2c of doc/failures.rst 68 took about 2 dB).
- Whole-DAC transients: with each 1 ns logic edge as one PWL segment, ngspice crossed it in a few
  long steps, Newton iterates in the standard cells ran away (the kit's PSP103 has no junction
  voltage limiting) and a run could stop with "Timestep too small" (design review S10, S13;
  doc/failures.rst 36, 43, 51-53). Every DAC deck now writes each edge as ten 0.1 ns steps
  and takes gear, reltol 1e-4 and KLU from benches/tran_options.sp; with it every run of
  dac_settle, dac_func and dac_idd at the five corners (CI) and of make prbs and make walk at
  the four earlier corners reached its end (doc/long_runs.rst; the long runs were not repeated
  on the amplifier of the five-corner pass or of doc/failures.rst 68), and the settling figures moved by at most
  0.003 us at tighter tolerances.
- The model's large-signal recovery is fitted to the amplifier's own step at each corner, not
  predicted (Model, above); its loop fit matches amp_ac's gain margin (100 pF, vin 0.3 V) at
  all five corners, CI run of 6788c24.
