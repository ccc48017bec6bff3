Long runs outside CI
====================

Runs too long for CI, each a make target whose configuration lives in runs/ (CI runs only the
configurations in signoff/). ngspice 45 with the kit's models, one thread a run, on this machine
while other runs shared it. Each table says whether mapli_amp was simulated from its
**extracted layout** or from its **schematic**; the other cells are schematics (hand-written,
the logic as synthesised standard-cell transistors).

Pseudo-random code sequence (make prbs)
---------------------------------------

``make -j 2 prbs`` runs ``benches/dac_prbs.sp`` through ``runs/prbs.toml`` (the sign-off
configuration and one bench more) at the four locked corners, two at a time;
``build/prbs/CORNER/run.txt`` keeps each corner's figures and wall time.

The deck is typed out by ``scripts/gen_prbs.tcl`` (committed beside it, with the code list
``benches/dac_prbs.codes``): 73 codes from a fixed-seed generator (seed 20261225), four rounds in
which the rows are a permutation of 0..15 and the column lines another, then the serpentine
joins one LSB across a row boundary both ways (15 16 15, 240 239 240, 127 128 127). Every row is
entered and left, every column line entered, rows step up and down and between even and odd
rows; the script checks this and writes nothing otherwise. Each code is clocked in as in
dac_func (D 100 ns and LD 50 ns before the CLK edge) and held 3 us, with one more clock pulse
with LD low mid-hold; OUT and the reference pins are sampled 2.9 us after each edge. The bench
has no pad capacitance at the reference pins: the circuit carries its own decoupling.
``scripts/post_prbs.tcl`` (``mapli::meas::prbs_figures``, tests in tests/meas.test) checks that
every code of the list came back in order and prints the worst settled error against
vrefl + code/256 (vrefh - vrefl), the count of codes checked and the worst code. The row
function_prbs holds the worst error to the function rows' limit, 1 LSB.

+------------+--------------------------------------------------------+-----------------+----------+
| corner     | result                                                 | codes checked   | time     |
+============+========================================================+=================+==========+
| **Schematic amplifier, before the fix** (commit b6f1b98 with this bench)                         |
+------------+--------------------------------------------------------+-----------------+----------+
| ff_hot     | stopped: "timestep too small ... trouble with node     | 34 of 73        | 846 s    |
|            | vrefh" at 102.15 us (LD edge before code 155); worst   |                 |          |
|            | error over the 34 codes sampled 0.705 LSB (code 42)    |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| ss_cold    | stopped: "timestep too small ... trouble with node     | 66 of 73        | 1683 s   |
|            | rst_n" at 198.15 us (LD edge before code 15); worst    |                 |          |
|            | error over the 66 codes sampled 0.336 LSB (code 248)   |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| **Schematic amplifier, after the fix** (doc/failures.rst 33: reference decoupling and logic      |
| input wire loads)                                                                                |
+------------+--------------------------------------------------------+-----------------+----------+
| ff_hot     | whole sequence run; worst settled error 0.706 LSB      | 73 of 73        | 1756 s   |
|            | (code 38); function_prbs met (at most 1 LSB)           |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| ss_cold    | stopped: "timestep too small ... trouble with node     | 63 of 73        | 1560 s   |
|            | vrefh" at 189.15 us (end of the LD edge before code 8);|                 |          |
|            | S10 not closed (doc/failures.rst 33)                   |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| ss_hot     | whole sequence run; worst settled error 0.321 LSB      | 73 of 73        | 1586 s   |
|            | (code 239); function_prbs met                          |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| tt         | whole sequence run; worst settled error 0.085 LSB      | 73 of 73        | 1633 s   |
|            | (code 38); function_prbs met                           |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| **Extracted amplifier** (commits 1f2d79b and c6981e1, whose netlists are the same: M402a at two  |
| units, rshunt 10 GOhm, trapezoidal integration; the configuration of README.md's run)            |
+------------+--------------------------------------------------------+-----------------+----------+
| ss_cold    | stopped: "timestep too small ... trouble with node     | 16 of 73        | 685 s    |
|            | vrefh" at 48.1505 us, 0.5 ns into the LD edge before   |                 |          |
|            | code 31 (S10, doc/failures.rst 36); a copy run alone   |                 |          |
|            | to 49 us stopped at the same time                      |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| tt         | whole sequence run; worst settled error 0.094 LSB      | 73 of 73        | 1994 s   |
|            | (code 7); function_prbs met                            |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| ss_hot     | whole sequence run; worst settled error 0.445 LSB      | 73 of 73        | 1957 s   |
|            | (code 152); function_prbs met                          |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+
| ff_hot     | whole sequence run; worst settled error 0.768 LSB      | 73 of 73        | 2005 s   |
|            | (code 38); function_prbs met                           |                 |          |
+------------+--------------------------------------------------------+-----------------+----------+

With the schematic amplifier, ff_hot after the fix ran alone through ``signoff sim
runs/prbs.toml dac_prbs --corner ff_hot``; ss_cold, ss_hot and tt through ``make prbs`` (ss_hot
and tt with -j 2), on a machine whose other six cores were busy throughout. With the extracted
amplifier: ss_cold through ``make -j 4 prbs`` (the other corners of that run stopped at the
bench's time-out, then 40 minutes, which is now 100), tt, ss_hot and ff_hot through ``make -j 3
prbs PRBS_CORNERS="tt ss_hot ff_hot"``, while CI or other ngspice runs shared the machine. The
settled errors follow dac_func's (README.md's run: 0.10 LSB at tt, 0.76 at ff_hot), led by the
buffer's systematic offset at ff_hot (S6). In those runs ss_cold did not finish (S10). A run of
ss_cold with rshunt 1 TOhm (doc/failures.rst 37) was started and stopped before its end: no
result.

With the setting of doc/failures.rst 53 (each logic edge written as ten 0.1 ns steps, gear
integration, reltol 1e-4, KLU; benches/tran_options.sp), commit 0444b58, extracted amplifier,
``make build/prbs/CORNER/run.txt`` three at a time beside other work on the machine:

==========  ==========================================  ==============  ===========  ========
corner      result                                      worst error     worst code   time
==========  ==========================================  ==============  ===========  ========
tt          whole sequence run; function_prbs met       0.0935 LSB      7            2437 s
ss_cold     whole sequence run, the first time with     0.5017 LSB      148          2493 s
            the extracted amplifier; function_prbs met
ss_hot      whole sequence run; function_prbs met       0.4452 LSB      152          2603 s
ff_hot      whole sequence run; function_prbs met       0.7679 LSB      38           2643 s
==========  ==========================================  ==============  ===========  ========

Whole-DAC transients: one setting (design review S13)
-----------------------------------------------------

Every deck that runs the whole DAC in a transient (dac_settle, dac_func, dac_idd, dac_prbs,
dac_walk, the model bench's benches/model/step.sp) includes ``benches/tran_options.sp`` (gear,
reltol 1e-4, KLU) and writes each 1 ns logic edge as ten 0.1 ns steps of the same ramp
(doc/failures.rst 51-53: the attempts, and the cause, Newton iterates in the standard
cells that ran away when ngspice crossed an edge in a few long steps). signoff inlines the
include: each run's run.sp under its run folder holds the line ``.options method=gear
reltol=1e-4 klu`` after the cells (its comments dropped), after signoff's own ``.option seed=1
reltol=1e-4 rshunt=1e10``.

The CI benches with this setting, one ``signoff sim signoff/mapli.toml BENCH --corner CORNER -j 1``
each (commit 0444b58, extracted amplifier, three runs at a time; dac_settle's time covers its
three runs, 100 pF and the 20 and 150 pF of settling_load_ends):

==========  ============================  ==================  =============================  ========
corner      dac_func worst error (time)   dac_idd (time)      dac_settle 100 / 20 / 150 pF   time
==========  ============================  ==================  =============================  ========
tt          0.1026 LSB (160 s)            181.11 uA (37 s)    1.1900 / 0.7818 / 1.1338 us    302 s
ss_cold     0.4961 LSB (147 s)            129.78 uA (33 s)    0.9783 / 0.8247 / 1.1549 us    322 s
ss_hot      0.4382 LSB (180 s)            233.17 uA (37 s)    1.2609 / 0.7780 / 1.2350 us    374 s
ff_hot      0.7604 LSB (170 s)            288.76 uA (36 s)    1.0148 / 0.5118 / 1.0560 us    346 s
==========  ============================  ==================  =============================  ========

Every run reached its end and every row was met (settling at most 3 us, function rows at most
1 LSB, supply current at most 300 uA). The figures equal those of README.md's CI run
(dac_settle with gear, dac_func and dac_idd with the trapezoidal rule, one-segment edges) to
the digits printed there: the integration and the edges do not move them. The model bench, whose transistor step (benches/model/step.sp) includes the same file
and edges, ``signoff sim signoff/mapli.toml model --corner CORNER -j 1``: model_settling
0.049 / 0.214 / 0.129 / 0.083 % (tt / ss_cold / ss_hot / ff_hot; at most 15), thd_model
-71.1 / -67.0 / -70.6 / -74.4 dBc, 93-120 s a corner; the transistors' step settles in 1.190 us
at tt (1.1895 us with the trapezoidal rule and one-segment edges, CI run of 8cac5ad).

Random walk (make walk)
-----------------------

``make -j 3 walk`` runs ``benches/dac_walk.sp`` through ``runs/walk.toml`` (the sign-off
configuration and one bench more, with the row function_walk: worst settled error at most
1 LSB) at the four locked corners; ``build/walk/CORNER/run.txt`` keeps each corner's figures
and wall time. The deck is typed out by ``scripts/gen_walk.tcl`` (committed beside it, with its
code list ``benches/dac_walk.codes``): the reset code 0, then 40 codes drawn from 0..255 by
Tcl's rand() seeded 20261226, each unlike the one before. Each code is clocked in as in
dac_func (D 100 ns and LD 50 ns before its CLK edge at 0.2 + 4 k us) and held 4 us; OUT and the
reference pins are sampled 3.9 us after each edge. ``scripts/post_walk.tcl`` (tests in
tests/meas.test) checks that every code came back in order and prints each code's signed
settled error err_NN_lsb against vrefl + code/256 (vrefh - vrefl), the worst, its code, and
the settling of the 40 steps to 0.59 mV as dac_settle measures it (settle_us: the worst of
the steps; settle_rise_us, settle_fall_us).

Runs of 2026-12-25, commit 0444b58, mapli_amp from its **extracted layout**, the other cells
schematics, one thread each, three at a time beside other work:

==========  ======  ============  ======  ============  ============  ============  ========
corner      ended   worst error   code    settle_us     rise          fall          time
==========  ======  ============  ======  ============  ============  ============  ========
tt          yes     0.1026 LSB    0       1.130 us      1.130 us      0.865 us      1530 s
ss_cold     yes     0.5012 LSB    154     1.202 us      1.202 us      0.977 us      1653 s
ss_hot      yes     0.4451 LSB    154     1.219 us      1.219 us      1.038 us      1569 s
ff_hot      yes     0.7679 LSB    38      0.890 us      0.890 us      0.819 us      1585 s
==========  ======  ============  ======  ============  ============  ============  ========

All 41 codes came back in order at every corner and function_walk (at most 1 LSB) was met.
The worst errors follow dac_func's and dac_prbs's at each corner (0.10, 0.50, 0.44 and 0.76-0.77
LSB), led by the buffer's systematic offset at ff_hot (S19); at tt the worst is code 0 (the
reset code and the walk's code 0, 0.103 LSB each) and code 1 (0.101 LSB), every other code
within 0.086 LSB. The slowest of the 40 steps settles in 0.89-1.22 us (the settling row's limit
is 3 us). At tt, ss_hot and ff_hot that is within dac_settle's full-scale steps at 100 pF
(1.19, 1.26, 1.01 us); at ss_cold a step of the walk is slower than the full-scale steps (1.20
against 0.98 us at 100 pF and 1.15 us at 150 pF): which step, the post script does not print.
The tt run's folder was later emptied by a second ``make walk`` that was stopped at its
start; its figures above are from the finished run's post.log as printed before.

Run of 2026-12-25, commit 88ead4e, with the amplifier, the bias cell and the tap array from
their **extracted layouts** (signoff/mapli.toml's layout keys), ``make -j 4 walk``, the four
corners at once on an otherwise quiet machine:

==========  ======  ============  ======  ============  ============  ============  ========
corner      ended   worst error   code    settle_us     rise          fall          time
==========  ======  ============  ======  ============  ============  ============  ========
tt          yes     0.1060 LSB    0       1.176 us      1.176 us      0.895 us      1744 s
ss_cold     yes     0.4506 LSB    153     1.293 us      1.293 us      1.159 us      1768 s
ss_hot      yes     0.5901 LSB    153     1.200 us      1.200 us      1.031 us      1719 s
ff_hot      yes     0.6241 LSB    38      0.771 us      0.693 us      0.771 us      1703 s
==========  ======  ============  ======  ============  ============  ============  ========

Every run reached its end with the one setting (benches/tran_options.sp and the ten-step
edges), and function_walk was met at every corner. The worst errors follow dac_func's in the CI
run of b20e058 (0.106 LSB at tt, 0.617 at ff_hot).

Settling against tighter tolerances (make settle-tight)
-------------------------------------------------------

``make -j 3 settle-tight`` runs dac_settle as ``build/tight/dac_settle.sp``:
benches/dac_settle.sp with ``benches/tran_options_tight.sp`` (reltol 1e-5, ten times smaller)
in place of tran_options.sp and a maximum step of 0.5 ns instead of 2 ns, through
``runs/settle_tight.toml``, at the four corners and at 20, 100 and 150 pF. The table sets its
settle_us beside the CI bench's (the runs above, reltol 1e-4, 2 ns), both on the extracted
amplifier at commit 0444b58; the aim is a difference of at most 0.02 us.

==========  ========  ===================  =====================  ============
corner      load      reltol 1e-4, 2 ns    reltol 1e-5, 0.5 ns    difference
==========  ========  ===================  =====================  ============
tt          20 pF     0.7818 us            0.7820 us              +0.0002 us
tt          100 pF    1.1900 us            1.1894 us              -0.0006 us
tt          150 pF    1.1338 us            1.1338 us              +0.0001 us
ss_cold     20 pF     0.8247 us            0.8246 us              -0.0001 us
ss_cold     100 pF    0.9783 us            0.9783 us              -0.0001 us
ss_cold     150 pF    1.1549 us            1.1567 us              +0.0018 us
ss_hot      20 pF     0.7780 us            0.7795 us              +0.0015 us
ss_hot      100 pF    1.2609 us            1.2618 us              +0.0009 us
ss_hot      150 pF    1.2350 us            1.2374 us              +0.0024 us
ff_hot      20 pF     0.5118 us            0.5118 us              +0.0000 us
ff_hot      100 pF    1.0148 us            1.0154 us              +0.0007 us
ff_hot      150 pF    1.0560 us            1.0561 us              +0.0002 us
==========  ========  ===================  =====================  ============

The largest difference is 0.0024 us (ss_hot, 150 pF), a ninth of the 0.02 us aim, so the
settling rows' figures do not depend on the tolerances or the step at this setting. Each
corner's three tightened runs took 1080-1150 s on one thread (``make build/tight/CORNER.log``,
three corners at a time), against 302-374 s for the CI bench's.


Crossings (make crossings)
--------------------------

Recorded in doc/crossings.rst.

String mismatch INL (make mismatch-inl)
---------------------------------------

``make mismatch-inl`` runs ``scripts/mismatch_inl.tcl`` (tests in tests/mismatch_inl.test), the
fixed-seed check of design review R8. It simulates nothing: it draws the 256 unit resistances of
the string and applies the string equation that the model uses, tap k = VREFL + (VREFH - VREFL)
sum_{i<k} R_i / sum R_i, then takes endpoint INL (line through codes 0 and 255, which removes the
buffer's offset and gain). The unit's size comes from cells/mapli_taps.sp (rhigh w = 10 um,
l = 1.3 um) and the mismatch from the kit's ngspice models (resistors_mod_mismatch.lib, rhigh,
r3_cmc): sheet resistance log-normal with relative sigma smm_rsh / sqrt(W L) (smm_rsh = 5 % um),
width sigma smm_w / sqrt(L) and length sigma smm_l / sqrt(W) (0.01 um^1.5 each), with W = 9.96 um
and L = 1.3 um as the subcircuit hands them to r3_cmc; the two heads (rzspec / w = 8 Ohm each)
carry no mismatch term, so they dilute the body's 1.41 % to 1.30 % a unit.

``make mismatch-inl`` on commit 333ab5e, 2026-12-25, seed 20261225, 1000 samples (about 2 s;
build/mismatch_inl/result.txt):

+------------------------------------------------------------+--------------------+
| figure                                                     | value              |
+============================================================+====================+
| unit: nominal resistance, of which heads                   | 193.66 Ohm, 16 Ohm |
+------------------------------------------------------------+--------------------+
| unit: relative sigma (body and heads)                      | 1.297 %            |
+------------------------------------------------------------+--------------------+
| largest INL magnitude over the codes, worst of the samples | 0.455 LSB          |
+------------------------------------------------------------+--------------------+
| per-sample largest INL magnitude: mean, sigma              | 0.175, 0.055 LSB   |
+------------------------------------------------------------+--------------------+
| per-sample largest INL magnitude: mean + 3 sigma           | 0.339 LSB          |
+------------------------------------------------------------+--------------------+
| INL at code 128: sigma                                     | 0.107 LSB          |
+------------------------------------------------------------+--------------------+
| samples with a code over 0.5 LSB                           | 0 of 1000          |
+------------------------------------------------------------+--------------------+

The mid-code sigma is 3.6 % above the closed form 1.297 % x sqrt(128 x 127 / 255) = 0.104 LSB,
1.6 times the standard error of a sigma from 1000 samples (2.2 %). The unit's sigma was checked
once against the simulator: an ngspice 45 operating point of 2000 separate 10 x 1.3 um rhigh
units with the kit's res_typ_mismatch section gave a relative sigma of 1.306 % (that deck is not
kept in the project). The kit's nsmm_* draws are gauss(1, 1, 1), a spread of one sigma about a
shift of one sigma common to every unit; the common shift (the units' mean was 1.7 % above
nominal in that run) moves no tap ratio and is left out of the draw.

The logic fault through dac_inl (make fault-logic-inl)
------------------------------------------------------

``make fault-logic-inl`` copies the sources that git knows to ``build/fault_logic/`` with this
tree's drawn amplifier (build/layout/mapli_amp.gds), applies
``tests/faults/odd_rows_not_reversed.patch`` there (the decoder does not reverse the odd rows),
synthesises the copy's logic (``make logic``) and runs ``signoff sim runs/fault_logic.toml
dac_inl --corner tt -j 1`` in it. runs/fault_logic.toml includes the locked limits and lists the
cells, the [spice] options and dac_inl as signoff/mapli.toml does. The target fails unless the
inl row is missed; ``build/fault_logic.txt`` keeps the figures and the wall time. In CI the
same patch is signoff/mapli.toml's fault odd_rows_not_reversed, held to logic_selfcheck.

Run of 2026-12-25 on commit fc21527, tt, mapli_amp from its **extracted layout** (Magic), the
other cells schematics (the decoder as synthesised standard-cell transistors), one thread,
292 s:

==========  ===========  ===========  =====================================================
corner      inl_lsb      dnl_lsb      result
==========  ===========  ===========  =====================================================
tt          30.97        16.04        inl missed (at most 0.5 LSB): the fault is caught
==========  ===========  ===========  =====================================================

On the odd rows the fault selects tap 16 r + 15 - j for code 16 r + j, up to 15 LSB away; code
255 then reads tap 240, so the endpoint line itself tilts and the worst code sits about 31 LSB
from it. Without the patch the INL at tt is 0.12 LSB (README.md's run, doc/datasheet.rst).

The model with the fault ava_leg_half (make fault-model)
--------------------------------------------------------

``make fault-model`` copies the sources that git knows to ``build/fault_model/`` with this
tree's synthesised logic, applies ``tests/faults/ava_leg_half.patch`` there (Ma's current source
Mc1 and its replica Mcb1 at half size, in the schematic and the layout script), redraws the
copy's layout (``make layout``) and runs ``signoff sim runs/fault_model.toml model --corner
tt,ss_cold,ss_hot,ff_hot -j 4`` in it: the model bench on the extracted, faulted amplifier.
build/fault_model.txt keeps the figures and the wall time. In CI the same patch is
signoff/mapli.toml's fault ava_leg_half, held to phase_margin.

Run of 2026-12-25 on commit d2545a8, 136 s (the figures of the clean tree are the CI run's,
README.md):

==========  ==========  ==========  =============  =============  ============
corner      fitted GBW  pair zeta   model          transistors    settle_error
            (MHz)                   settling (us)  settling (us)  (%)
==========  ==========  ==========  =============  =============  ============
tt          2.034       0.207       1.203          1.201          0.16
ss_cold     1.819       0.195       0.909          0.909          0.07
ss_hot      1.851       0.225       1.178          1.184          0.52
ff_hot      2.831       0.765       0.880          0.874          0.75
==========  ==========  ==========  =============  =============  ============

Without the fault (model bench, CI run): GBW 1.977 / 1.771 / 1.757 / 2.554 MHz and model
settling 1.189 / 0.897 / 1.259 / 1.014 us. The fault raises the fitted GBW by 3-11 % and lowers
the pair's damping to about a third at the three slower corners; the model needs a zero ahead
of the pair (23.7-52.7 MHz, 9.6 MHz at ss_hot) to hold the faulted loop's gain margin of
7.4-18.6 dB.
