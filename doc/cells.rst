Cells
=====

One block a file: ``cells/*.sp`` (hand-written, or typed out by a script where the file says so),
the logic in rtl/. The reasons for the sizes stand beside the devices. Every MOS leaves as, ad,
ps and pd at 0, so that the kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute them from w
and ng (as = ad = w x 0.34 um for ng = 1). The pins of the whole DAC are in doc/datasheet.rst.

Ports
-----

+-----------------+--------------------------+-----------------------------------------------------+
| cell            | ports                    | what it is                                          |
+=================+==========================+=====================================================+
| mapli_bias      | VDD VSS VBP VBPC VBN     | Constant-gm (beta-multiplier) bias with start-up    |
|                 | VBNC                     | and cascode bias legs, unit current IU = 2.5 uA at  |
|                 |                          | tt. VBN: gate of a diode-connected NMOS unit (w=2u  |
|                 |                          | l=2u) carrying IU, source VSS. VBP: gate of a       |
|                 |                          | diode-connected PMOS unit (w=4u l=2u) carrying IU,  |
|                 |                          | source VDD. VBNC: gate for an NMOS cascode (w=2u    |
|                 |                          | l=1u) over an NMOS unit. VBPC: gate for a PMOS      |
|                 |                          | cascode (w=4u l=1u) over a PMOS unit.               |
+-----------------+--------------------------+-----------------------------------------------------+
| mapli_amp       | VDD VSS INP INN OUT VBP  | The three-stage buffer, used in unity gain (INN =   |
|                 | VBPC VBN VBNC            | OUT), biased from mapli_bias.                       |
+-----------------+--------------------------+-----------------------------------------------------+
| mapli_taps      | VSS VREFH VREFL          | Typed out by scripts/gen_taps.tcl; drawn by         |
|                 | ROW0..ROW15 COL0..COL15  | layout/mapli_taps.py (below). 256 equal rhigh       |
|                 | DACV                     | units, w=10u l=1.3u, from VREFL (tap 0) to VREFH,   |
|                 |                          | bodies to VSS; tap k = 16 r + j in row r, under     |
|                 |                          | column line j on even rows and 15 - j on odd rows   |
|                 |                          | (the serpentine: taps 16 r + 15 and 16 (r + 1)      |
|                 |                          | share a column line). Tap switch S(r,c) from column |
|                 |                          | line CL<c> to its tap, gate ROW<r>; column switch   |
|                 |                          | K(c) from CL<c> to DACV, gate COL<c>; sg13_lv_nmos  |
|                 |                          | w=2u l=0.5u, bulks to VSS. 2.0 pF of MIM            |
|                 |                          | (36.5 x 36.5 um) from each reference to VSS. Kit    |
|                 |                          | devices only: its wiring comes from its extraction. |
+-----------------+--------------------------+-----------------------------------------------------+
| mapli_decoder   | D[7:0] ROW[15:0]         | Combinational: ROW the one-hot of D[7:4]; COL the   |
|                 | COL[15:0]; netlist       | one-hot of D[3:0] on even rows and of 15 - D[3:0]   |
|                 | D0..D7 ROW0..ROW15       | on odd rows; exactly one ROW and one COL line high  |
|                 | COL0..COL15 VDDD VSS     | for every code.                                     |
+-----------------+--------------------------+-----------------------------------------------------+
| mapli_logic     | CLK RST_N LD D[7:0]      | The 8-bit code register loads D at the rising edge  |
|                 | ROW[15:0] COL[15:0];     | of CLK while LD = 1 and holds otherwise; RST_N low  |
|                 | netlist VDDD VSS CLK     | clears it to code 0 at once (asynchronous). It      |
|                 | RST_N LD D0..D7          | drives one mapli_decoder, which stays a module of   |
|                 | ROW0..ROW15 COL0..COL15  | its own in the netlist.                             |
+-----------------+--------------------------+-----------------------------------------------------+
| mapli_dac_path  | VSS VREFH VREFL          | The tap array: ROW and COL select one tap onto      |
|                 | ROW0..ROW15 COL0..COL15  | DACV, which runs to the buffer's input as DACVA. A  |
|                 | DACVA                    | level of its own so that dac_inl drives it from the |
|                 |                          | synthesised decoder alone (the register left out).  |
+-----------------+--------------------------+-----------------------------------------------------+
| mapli_dac_core  | VDD VSS VREFH VREFL      | mapli_dac_path, and mapli_amp buffering DACVA in    |
|                 | ROW0..ROW15 COL0..COL15  | unity gain (INN = OUT at the amplifier), biased by  |
|                 | OUT                      | mapli_bias.                                         |
+-----------------+--------------------------+-----------------------------------------------------+
| mapli_dac       | VDD VDDD VSS VREFH VREFL | The top level: the synthesised register and         |
|                 | CLK RST_N LD D0..D7 OUT  | decoder, on VDDD, driving mapli_dac_core. Benches   |
|                 |                          | .include cells/mapli_dac.sp.                        |
+-----------------+--------------------------+-----------------------------------------------------+

mapli_dac.sp carries estimated wire loads on the long nets outside the leaf cells, and
capacitance on every port node (doc/failures.rst 33). The drawn tap array carries none of its
own: its taps, column lines, DACV inside the array and select lines get their capacitance from
the extraction wherever a configuration gives mapli_taps its layout (signoff/mapli_taps.toml);
a configuration that lists it without one simulates those nets without wire loads.

+------------------------------------------------+--------------------------+----------------------+
| net                                            | length                   | load                 |
+================================================+==========================+======================+
| DACV, matrix edge to buffer input              | ~300 um of Metal2        | 20 Ohm, 40 fF        |
+------------------------------------------------+--------------------------+----------------------+
| OUT, buffer to pin (the feedback, INN, is      | ~200 um of wide Metal    | 5 Ohm, 60 fF         |
| taken at the amplifier, before it)             |                          |                      |
+------------------------------------------------+--------------------------+----------------------+
| VBP, VBPC, VBN, VBNC                           | ~150 um each             | 15 fF each           |
+------------------------------------------------+--------------------------+----------------------+
| CLK, RST_N, LD, D0..D7 from the bus edge       | ~200 um of Metal2 each   | 25 fF each           |
+------------------------------------------------+--------------------------+----------------------+

mapli_bias operating points
---------------------------

These figures are those of the first schematic (M2 one w=8u device, R1 130 um), before the cell
was drawn; the drawn cell and its schematic now have M2 as four units and R1 as 6 x 16.2 um
(doc/failures.rst 45), and their IU is in "Layout of mapli_bias" below. The table has not been
run again for them.

Schematic. Run: ``signoff sim signoff/mapli.toml bias_startup --schematic --at tramp=1u``
(2026-12-25, the devices of commit 1106088, ngspice 45), whose run decks (mapli_bias loaded
by mapli_amp's bias inputs, both schematics, the configuration's options with rshunt 10 GOhm,
each corner's supply and temperature) were run again by ngspice with their control section
replaced by operating points: at the corner's supply, at 1.08 V and 1.32 V, and at tt also at
-40 C and 125 C. Currents are the devices' drain currents (``@n.xbias.xm1.nsg13_lv_nmos[ids]``
and the like); start_us and the supply current are the bench's own figures (start_us after a
1 us ramp).

+------------------------------------------------+-----------+-----------+-----------+-----------+
| figure                                         | tt        | ss_cold   | ss_hot    | ff_hot    |
+================================================+===========+===========+===========+===========+
| VBN (V)                                        | 0.340     | 0.390     | 0.366     | 0.301     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| VDD - VBP (V)                                  | 0.512     | 0.550     | 0.550     | 0.471     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| VBNC (V)                                       | 0.528     | 0.596     | 0.636     | 0.511     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| VDD - VBPC (V)                                 | 0.704     | 0.716     | 0.814     | 0.720     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| N6, where an NMOS unit's drain sits under its  | 0.186     | 0.189     | 0.272     | 0.227     |
| cascode at VBNC (V)                            |           |           |           |           |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| VDD - N9, the same for a PMOS unit at VBPC (V) | 0.214     | 0.184     | 0.289     | 0.275     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| IU, M1's current (uA)                          | 2.506     | 1.861     | 3.169     | 3.819     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| IU against tt                                  | 1         | 0.74      | 1.26      | 1.52      |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| IU from 1.08 V to 1.32 V                       | +0.63 %   | +0.53 %   | +0.84 %   | +1.25 %   |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| an NMOS unit under its cascode (M8) against    | -7.1 %    | -11.3 %   | -6.3 %    | -2.7 %    |
| the diode M1                                   |           |           |           |           |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| a PMOS unit (M3) against the diode M4          | -3.4 %    | -4.5 %    | -2.2 %    | -2.1 %    |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| NS once running (mV)                           | 8.1       | 6.8       | 4.3       | 8.5       |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| MS3, the start-up injector, once running       | 0.9 fA    | < 0.01 fA | 0.06 pA   | 10 pA     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| supply current of the cell (uA)                | 10.33     | 7.63      | 12.74     | 15.73     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| start_us (us)                                  | 0.99      | 1.92      | 1.53      | 0.91      |
+------------------------------------------------+-----------+-----------+-----------+-----------+

At tt, IU is 1.98 uA at -40 C and 3.47 uA at 125 C: close to PTAT, as a beta multiplier near
weak inversion gives. An NMOS unit under its cascode carries less than the diode because the
kit's L = 2 um NMOS has a gds/Id of about 0.4 /V and its drain sits lower than the diode's. The
supply current is four IU branches (the core's two and the cascode legs' two) and the start-up
detector.

Layout of mapli_bias
--------------------

.. image:: img/layout_mapli_bias.png

Drawn by ``make layout`` (layout/mapli_bias.py, KLayout with the kit's SG13_dev PCells and the
primitives of layout/prims.py). Floor plan, left to right and bottom to top:

- R1's column on the left: six rppd segments, w = 1 um, l = 16.2 um, at a 1.68 um pitch, joined
  head to head by Metal1 (NR at the second segment's foot, VSS at the seventh's), between two
  dummy segments shorted along their length and tied to VSS; one salicide block, EXTBlock and
  pSD over the column.
- The NMOS row in a ptap ring: a dummy, M2 M2 M1 M2 M2 (2/2 um units, common centroid: M1 at
  the centre, M2's four units symmetric about it), a dummy (gate, source and drain on VSS, which
  LVS drops), M2C beside M2, the VBNC leg (M6, M7), the VBPC leg's M8 and M8C, and the
  start-up's MS2, MS3, MS4.
- A channel of Metal4 tracks, one a net (N3 and N9, and N2, N6 and N8, share a height); each
  terminal reaches its track by a stub, Metal5 up from the NMOS row and Metal3 down from the
  PMOS row. The six ports are labelled on their tracks at the left end.
- The PMOS row in an ntap ring and one n-well: M3C, M3 beside M4, M5, M9, M10 and the start-up's
  pull-up MS1 (l = 20 um), each one finger as in the schematic.

The tap rings' side strips stand 0.3 um short of the end strips (DRC Cnt.b), so each ring is
continuous in Metal1 (and in pSD for the ptap ring) but has a 0.3 um break in its diffusion at
each corner. Matching: M1 and M2's units are of one size in one row between dummies, so K = 4 is
set by count, not by the width dependence of the threshold (doc/failures.rst 45); M3, M4 and M5
are alike and side by side; R1's segments are equal and between dummies. Not done: M3/M4/M5 are
not interleaved, and no mismatch run was made.

Figures from ``signoff run signoff/mapli_bias.toml -j 1`` (2026-12-25, SIGNOFF PASS, 109 s;
mapli_bias and mapli_amp both from their extracted layouts, Magic, capacitance only) and
``make rules GDS=build/layout/mapli_bias.gds TOP=mapli_bias``:

================================  ===================  ======================================
item                              figure               note
================================  ===================  ======================================
area (mapli_bias.area_um2)        1,694 um2            78.5 x 21.6 um; plan 3,000 um2
kit DRC (KLayout deck)            0 errors             antenna and density rules not run
LVS (Magic, netgen)               match                M2's units, R1's segments as listed
extracted wiring capacitance      126 fF               mapli_bias.wiring_fF, all nets
LU.b, worst N+ point to a tie     1.9 um               limit 20 um; 15 N+ areas, one tie
wide-metal spacing, M1..M5, TM2   0 violations         M4 0.43 um least found
================================  ===================  ======================================

IU (M1's drain current) and the cell's supply current at the reference operating point of
bias_startup (each corner's supply and temperature, mapli_amp loaded), and start_us after a
1 us ramp (0 after a 100 us ramp at every corner). Extracted: the run's decks
(build/signoff/mapli_bias/spec) run again by ngspice with an operating point in place of their
control section; schematic: ``signoff sim signoff/mapli_bias.toml bias_startup --schematic``
(both cells from their schematics, 34 s), the same way.

+------------------------------------------------+-----------+-----------+-----------+-----------+
| figure                                         | tt        | ss_cold   | ss_hot    | ff_hot    |
+================================================+===========+===========+===========+===========+
| IU, extracted (uA)                             | 2.488     | 1.510     | 3.453     | 4.576     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| IU, schematic (uA)                             | 2.487     | 1.509     | 3.452     | 4.575     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| supply current of the cell, extracted (uA)     | 10.26     | 6.23      | 13.83     | 18.76     |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| start_us, extracted (us; the startup row)      | 1.19      | 2.29      | 1.75      | 1.10      |
+------------------------------------------------+-----------+-----------+-----------+-----------+
| start_us, schematic (us)                       | 1.13      | 2.18      | 1.81      | 1.04      |
+------------------------------------------------+-----------+-----------+-----------+-----------+

With the amplifier of doc/failures.rst 68 as the load, start_us is 2.29 / 3.55 / 2.91 / 2.32 /
2.58 us at tt / ss_cold / ss_hot / ff_hot / ff_hot_lv (CI run of 6788c24, extracted), against
3.95 / 5.91 / 4.44 / 3.40 / 3.65 us with the amplifier of the five-corner pass (55-61), whose
replica loop, coming up last, kicked the bias lines by more than 2 % once more after the cell
reached its current at about 2.7 us (doc/failures.rst 65).

With M2 as four units IU spreads wider over the corners than with the first schematic (0.61 to
1.84 times tt, against 0.74 to 1.52), whose Vgs difference across R1 held, besides the K term,
about 30 mV of threshold difference between a w=8u and a w=2u device at tt. With this bias
(schematic) and the extracted amplifier, ``signoff sim signoff/mapli_amp.toml amp_ac -j 1``
(38 s) gave ugbw 1.51 MHz at worst (ss_cold, vin 0.45; at least 1) and phase margins of 61.6 to
87.0 deg at 100 pF; the DAC's other rows have not been run again with it.

mapli_taps, the tap array (drawn)
---------------------------------

``layout/mapli_taps.py`` (``make layout``) draws it from the kit's PCells (rhigh, nmos, ptap1,
cmim) with the primitives of ``layout/prims.py``; ``doc/img/layout_mapli_taps.png`` is its
picture (``make layout-png``).

.. image:: img/layout_mapli_taps.png

The picture: ``make layout-png`` at commit 5084bad, the drawn GDS itself (no simulation).

+--------------------+---------------------------------------------------------------------------+
| port (metal)       | what it is                                                                |
+====================+===========================================================================+
| VSS (Metal1)       | substrate: every ptap strip, the units' bodies, the MIMs' Metal5 plates,  |
|                    | the switches' bulks; bars at both sides of the array                      |
+--------------------+---------------------------------------------------------------------------+
| VREFL (Metal3)     | the string's low end, tap 0 (row 0, column 0), and the top plate of the   |
|                    | lower MIM                                                                 |
+--------------------+---------------------------------------------------------------------------+
| VREFH (Metal3)     | the string's high end, unit 256's far bar (row 15, column 0), and the     |
|                    | top plate of the upper MIM                                                |
+--------------------+---------------------------------------------------------------------------+
| ROW0..ROW15        | the tap switches' gates of row r, one line across the row, labelled at    |
| (Metal4)           | the right edge                                                            |
+--------------------+---------------------------------------------------------------------------+
| COL0..COL15        | the column switches' gates, labelled at the foot under column c           |
| (Metal4)           |                                                                           |
+--------------------+---------------------------------------------------------------------------+
| DACV (Metal3)      | the column switches' sources, one line along the foot, labelled at the    |
|                    | right edge                                                                |
+--------------------+---------------------------------------------------------------------------+

Floor plan. One tile, 12.4 x 4.62 um: a ptap strip (0.78 um of Activ) at its foot, the tap
switch at its left, the rhigh unit (10 x 1.3 um) at its right. The unit's lower end (its tap)
runs out on Metal1 under the switch and up on Metal2 to the source bar; its upper end runs out
into the next tile's switch source, so neighbours in a row join through the switch between
them. The drain rises on Metal3 to the column line, which runs over the middle of the units;
the gate strap rises to the ROW line on Metal4. The tile is stepped 16 x 16, odd rows mirrored
about the tile's middle so that the string runs right to left there and the column lines stay
straight; at a row's end a Metal2 strap takes the last unit's far bar up to the tap bar above.
A ring of dummy tiles (every terminal on VSS, LVS drops them) surrounds the array; where a
row's last unit runs out into the ring, the dummy there has no switch, so those 16 units (one
a row) miss the switch beside their far end that the others have. Column switches stand at the
foot under their lines, with a strip under them; the two MIMs stand at the left, beside the
string's ends (VREFL at the bottom, VREFH at the top). Every N+ area lies within 1.9 um of a
strip (scripts/rules.py: lub_worst_um 1.920).

Run: ``signoff run signoff/mapli_taps.toml -j 2`` (2026-12-25, commit 5084bad, signoff 1.6c,
ngspice 45): SIGNOFF PASS, DRC no violation, LVS "530 devices and 36 ports match", C-only
extraction. Each figure below is that run's, on the **extracted layout** except the schematic
column (``signoff sim signoff/mapli_taps.toml taps_inl --schematic --corner C``, same day).

+---------------------------------+-----------+-----------+-----------+-----------+
| figure                          | tt        | ss_cold   | ss_hot    | ff_hot    |
+=================================+===========+===========+===========+===========+
| tap_inl, extracted (LSB)        | 0.0210    | 0.0070    | 0.0181    | 0.1686    |
+---------------------------------+-----------+-----------+-----------+-----------+
| tap_inl, schematic (LSB)        | 0.0210    | 0.0071    | 0.0180    | 0.1690    |
+---------------------------------+-----------+-----------+-----------+-----------+
| dnl_lsb, extracted              | 0.0044    | 0.0042    | 0.0162    | 0.0888    |
+---------------------------------+-----------+-----------+-----------+-----------+
| r_string_kohm, extracted        | 49.73     | 71.12     | 48.58     | 30.46     |
+---------------------------------+-----------+-----------+-----------+-----------+
| i_other_na at code 128,         | 1.51      | -0.08     | -0.09     | 22.7      |
| extracted                       |           |           |           |           |
+---------------------------------+-----------+-----------+-----------+-----------+

Area (CELL.area_um2, the bounding box): 23,706 um2 (266.2 x 89.0 um). Wiring
(mapli_taps.wiring_fF): 2,150 fF of extracted wiring capacitance, no wire resistance (C-only).

At crossing corners (``make taps-crossings``: runs/taps_crossings.toml, the same bench, cell and
options, 2026-12-26 on commit 6788c24, whose tap array is the one above, 106 s with two
workers; extracted layout): tap_inl 0.0076 LSB at x_ss_cold_hv, 0.0068 at x_ss_cold_bcs,
0.0835 at x_ff_hot_lv, 0.1298 at x_ff_hot_wcs (i_other_na 5.5 nA at both fast, hot, 1.08 V
corners) and 0.0171 at x_ss_hot_bcs, all within the 0.5 LSB limit; the worst stays ff_hot at
1.32 V.

At ff_hot the INL is the selected switches' gate leakage: 22.7 nA enter the string other than
through its pins there (i_other_na: out of the VREFL pin less in at the VREFH pin), against
1.5 nA at tt and 5.5 nA at ff, 125 C, 1.08 V. A copy of the bench that also printed the drive
currents (schematic, ff_hot, code 128; not committed) found 21.2 nA from the selected ROW
line's 1 kOhm and 1.4 nA from the selected COL line's, so the 16 on gates of the selected row
(about 1.3 nA each at 1.32 V) feed the string where the selected row lies. The INL steps by
about 0.09 LSB where the selected row changes (codes 15 to 16) and bows within each row. The
schematic gives the same figure, so the drawn wiring adds nothing measurable at DC.

taps_inl (``benches/taps_inl.sp``, post ``scripts/post_taps_inl.tcl``): the array alone, the
references (0.45 and 0.15 V) through 50 Ohm, each code's ROW and COL line at the supply or 0 V
through 1 kOhm, DACV loaded by one copy of the buffer's input transistor (its gate only draws
current at DC), one DC sweep of the code giving 256 operating points. The configuration's
shunt is 1 TOhm (signoff/mapli_taps.toml, doc/failures.rst 37), so the INL is the string's own.
A run takes about 3 s a corner on the schematic and 11-12 s on the extraction (``signoff sim``,
the extraction included); the whole ``signoff run`` took 30 s with two workers.
