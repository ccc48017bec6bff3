The logic through the OpenROAD flow
===================================

Bench ``logic_flow`` (``signoff/mapli.toml``, a command bench with ``no_corners``)
runs ``tclsh scripts/logic_flow.tcl``. The script runs the kit's stock ORFS flow,
``make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=<work> finish``, on
``mapli_logic`` (``rtl/mapli_logic.sv`` with ``rtl/mapli_decoder.sv``), platform
ihp-sg13g2: Yosys synthesis (its built-in ``read_slang``), floorplan, placement,
clock tree, global and detailed routing, fill cells, and the final report on the
routed design with OpenRCX extraction. Everything the flow writes goes under
``<work>``: ``$SIGNOFF_DIR/orfs`` under signoff, ``build/logic_flow`` when run by
hand (emptied first each time; nothing of it is committed). A failed flow, a
missing report or a line the script cannot read makes it exit 1 and print no
figure.

Run it with ``signoff sim signoff/mapli.toml logic_flow`` (the bench has no
corners, so no ``--corner``), or ``tclsh scripts/logic_flow.tcl`` from the
project root. Its report reading is tested by ``tests/logic_flow.test``.

Settings (flow/config.mk)
-------------------------

======================================  =================================================
Variable                                Value, and why
======================================  =================================================
``CORNERS``                             ``slow fast``: the flow times and repairs both
``SLOW_LIB_FILES``                      the kit's ``sg13g2_stdcell_slow_1p08V_125C.lib``
``FAST_LIB_FILES``                      the kit's ``sg13g2_stdcell_fast_1p32V_m40C.lib``
``LIB_FILES`` (synthesis)               the kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``
``SYNTH_HDL_FRONTEND``                  ``slang`` (SystemVerilog: ``logic``, ``always_ff``)
``HOLD_SLACK_MARGIN``                   0.1 ns
``SETUP_SLACK_MARGIN``                  0.1 ns
``CORE_UTILIZATION``                    30 %: die 99.4 x 99.4 um, core 3,861 um2
``PLACE_DENSITY``                       0.60
``CTS_CLUSTER_SIZE``                    8: the Liberty fanout limit of 8 binds the tree
``CTS_BUF_DISTANCE``                    100 um
``MAKE_TRACKS``                         ``flow/make_tracks.tcl``: 0.48 um in x, 0.42 um
                                        in y on Metal1-Metal5 (the cells' grid)
``FASTROUTE_TCL``                       ``flow/fastroute.tcl``: layer adjustment 0.3
``FILL_CELLS``                          ``sg13g2_fill_1/2/4/8``, no decap cells
``NUM_CORES``                           2
``POST_FINAL_REPORT_TCL``               ``flow/corner_slack.tcl``: each corner's worst
                                        setup and hold slack into the flow's reports
======================================  =================================================

The Liberty files are the kit's (``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``,
revision 0.1.4); the platform folder of ORFS carries older copies (0.1.3) with
the same cells. LEF and GDS are the platform's.

Constraints (flow/mapli_logic.sdc)
----------------------------------

============================  =================================================================
Item                          Value
============================  =================================================================
clock                         ``clk`` on ``CLK``, 20 ns; uncertainty 0.2 ns setup, 0.05 ns hold
inputs RST_N, LD, D[7:0]      6 ns max, 1 ns min after CLK; driven by ``sg13g2_buf_2``
                              (the controller's bus edge, ~200 um of Metal2: 25 fF)
outputs ROW[15:0]             0.30 pF: 16 tap-switch gates (2 x 0.5 um, ~16 fF each) and the line
outputs COL[15:0]             0.04 pF: one column-switch gate and its line
output delay                  10 ns max, 0 ns min: the settling budget gives the select lines
                              10 ns after the clock edge
derate                        ``set_timing_derate -early 0.95`` and ``-late 1.05``, cell and
                              net delays
============================  =================================================================

Where each figure comes from
----------------------------

Paths are under ``<work>/{logs,reports,results}/ihp-sg13g2/mapli_logic/base``.

====================  ==========================================================================
Figure                Read from
====================  ==========================================================================
route_violations      ``logs/5_2_route.json``, ``detailedroute__route__drc_errors`` (the count
                      after the last detailed-routing iteration)
setup_slack_ns        ``reports/6_corner_slack.rpt``: the worst ``report_checks -path_delay max
                      -scenes C -format slack_only`` over the path groups and over C = slow,
                      fast, after the final report's extraction; it must agree within 1 ps with
                      the flow's ``finish__timing__setup__ws`` (``logs/6_report.json``)
hold_slack_ns         the same with ``-path_delay min`` and ``finish__timing__hold__ws``
period_ns             ``results/6_final.sdc`` (written by the flow): the period of the one
                      ``create_clock`` on port CLK
derate_pct            ``results/6_final.sdc``: the smallest design-wide ``set_timing_derate``
                      over early and late, cell and net, clock and data, rise and fall
                      (0 % for a delay never derated)
====================  ==========================================================================

The run
-------

``signoff sim signoff/mapli.toml logic_flow -j 1 --out build/signoff/logic_flow``
on this branch's sources (ORFS in /opt/orfs/flow, OpenROAD 26Q2, Yosys 0.69); the
slack figures are the flow's static timing of the routed layout with
OpenRCX-extracted parasitics, at the slow and fast Liberty corners, with the 5 %
derate. A second run by hand (``tclsh scripts/logic_flow.tcl``) printed the same
figures.

======================  ========  =======================================================
Figure                  Value     Where
======================  ========  =======================================================
route_violations        0         78 after the first iteration, 0 after the third
setup_slack_ns          7.8012    slow corner, CLK to ROW[5] (arrival 2.00 ns against
                                  the 9.80 ns the output delay leaves)
hold_slack_ns           0.1491    fast corner, code[2]'s own hold loop (Q, the LD mux,
                                  D); no hold buffer was inserted
period_ns               20
derate_pct              5
======================  ========  =======================================================

The routed block holds 135 cells, among them 8 ``sg13g2_dfrbpq_1``, 3 clock
buffers and 46 buffers of the flow's port buffering and repair (16 of them
``sg13g2_buf_8``, on the ROW outputs); synthesis gave 89 cells, 1,243 um2.

Wall time: 62 s, and 72 s with an empty HOME, under ``signoff sim``; 68 s by hand;
about 1.2 cores on average, 0.6 GB peak memory.
