Tap and column switch size
==========================

The 16 x 16 tap switches and the 16 column switches of ``cells/mapli_taps.sp``
are sg13_lv_nmos devices with their bulks at VSS. The selected tap switch at
the top of the range (0.45 V) has the least overdrive: at ss_cold its gate sees
1.08 V, its source 0.45 V, and its threshold carries the body effect of
Vsb = 0.45 V. At ff_hot the off switches leak into the selected path. The
length is chosen from ``benches/vth_vs_l.sp``.

Choice: **W = 2 um, L = 0.5 um** for both tap and column switches.

How the figures were made
-------------------------

Bench ``vth_vs_l`` (``benches/vth_vs_l.sp``), ngspice 45 with the kit's PSP
models through OSDI, run through ``signoff sim`` on a configuration that lists
the string and the switches as two cells (``mapli_rstring``, ``mapli_switches``, since
joined with the same sizes into ``mapli_taps``, which the bench now instantiates), one run a
corner: tt
(1.20 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors wcs), ss_hot (ss,
1.08 V, 125 C, wcs) and ff_hot (ff, 1.32 V, 125 C, bcs). ``make vth`` reruns the
two corners that set the choice (ss_cold, ff_hot). Each run takes 9-11 s.
The crossing ff, 125 C, 1.08 V was not run (the off switches' gates sit at 0 V,
so the supply moves their leakage little; the row stays open until dac_inl
runs there).

- ``vth_lX``: constant-current threshold, Vgs at Id = 100 nA x W/L, W = 1 um,
  Vds = 50 mV, source at 0.45 V, bulk at 0 V (Vsb = 0.45 V, the top tap).
- ``ron_lX_kohm``: a tap switch and a column switch in series, both W = 2 um,
  gates at vdd, tap side at 0.45 V, 1 mV across.
- ``ioff0_lX_na``: one off switch, W = 2 um, gate = source = bulk = 0 V,
  drain 0.3 V.
- ``ioff_lX_na``: one off switch as it sits in the matrix at the bottom of the
  range: gate 0 V, source 0.15 V (Vgs = -0.15 V), drain 0.45 V, W = 2 um.
- ``sw_err_lsb`` and ``line_err_lsb``: the string and switch cells themselves,
  references through 50 Ohm, one code selected by DC row and column levels,
  DACV open, eleven codes (0, 1, 15, 16, 17, 64, 127, 128, 191, 240, 255).
  ``sw_err_lsb`` is the largest ``|V(DACV) - V(selected tap)|`` (current through
  the on switches); ``line_err_lsb`` the largest
  ``|V(DACV) - (V(VREFL pin) + code x LSB)|`` (also leakage into the string's taps and the string's own
  nonlinearity). It is not the endpoint INL, which ``dac_inl`` measures through
  the decoder and buffer.

Threshold and on-resistance against L
-------------------------------------

==========  =======  =======  =======  =======  ==================  ==================  ==================
L (um)      Vth tt   Vth      Vth      Vth      Ron tap + col,      Ron, ss_hot         Ron, ff_hot
            (V)      ss_cold  ss_hot   ff_hot   ss_cold (kOhm)      (kOhm)              (kOhm)
==========  =======  =======  =======  =======  ==================  ==================  ==================
0.13        0.506    0.599    0.505    0.381    14.4                6.9                 1.4
0.3         0.365    0.469    0.349    0.232    5.4                 6.0                 2.3
0.5         0.320    0.422    0.299    0.189    5.8                 8.2                 3.6
1           0.283    0.382    0.257    0.155    8.5                 14.2                6.7
2           0.259    0.355    0.228    0.135    14.3                26.0                12.7
4           0.242    0.333    0.207    0.122    25.7                48.9                23.1
==========  =======  =======  =======  =======  ==================  ==================  ==================

The reverse short-channel effect is strong: from 0.13 um to 0.5 um the
threshold with body effect falls by 0.18 V at ss_cold. At 0.13 um the top tap
has only 1.08 - 0.45 - 0.60 = 0.03 V of overdrive at ss_cold (Ron 14 kOhm and
steep in Vth); at 0.5 um it has 0.21 V. Beyond 1 um the channel resistance
grows with L faster than the threshold falls, and ss_hot (lowest mobility)
becomes the worst corner for Ron: at L = 2 um tap + column reach 26 kOhm there.

Off leakage against L (W = 2 um)
--------------------------------

==========  ==========================  ==========================  ==========================
L (um)      Vgs = 0, Vds = 0.3 V,       in the matrix, Vgs = -0.15  same, ss_hot (nA)
            ff_hot (nA)                 V, ff_hot (nA)
==========  ==========================  ==========================  ==========================
0.13        6.5                         0.17                        0.003
0.3         36                          0.67                        0.038
0.5         49                          0.84                        0.064
1           46                          0.76                        0.078
2           34                          0.55                        0.072
4           22                          0.35                        0.058
==========  ==========================  ==========================  ==========================

At tt the in-matrix leakage is about 1.4 pA a switch, at ss_cold below 1 fA.
Leakage is nearly flat from 0.3 to 2 um: the lower threshold of the longer
devices and their smaller W/L roughly cancel, so length buys little against
leakage; the gate at 0 V with the source at 0.15 V or above (Vgs <= -0.15 V)
does, by a factor of about 50 against Vgs = 0.

Why 0.5 um
----------

- On-resistance, tap + column, top tap: 5.8 kOhm at ss_cold, 8.2 kOhm at
  ss_hot, 3.5 kOhm at tt, 3.6 kOhm at ff_hot; at most 8.2 kOhm against the
  20 kOhm budget. The top tap keeps 0.21 V of overdrive at ss_cold (the
  architecture asks for at least 0.15 V).
- 0.3 um has slightly lower Ron but only 0.16 V of overdrive at ss_cold and sits
  on the steep part of Vth against L; 1 um and longer give no less leakage
  and more Ron and gate area (1 um2 a switch at 0.5 um).
- Leakage: with the selected row at code 0, the off switches on the selected
  column line and the 15 off column switches feed DACV. A flat bound, 240
  switches x 0.84 nA through Ron (3.6 kOhm) and the largest tap resistance
  (R_string/4 = 7.6 kOhm at ff_hot), would be 2.3 mV (1.9 LSB); it is far too
  pessimistic: only the 15 off tap switches on the selected column line and
  the 15 off column switches touch the selected path, the other 225 sit
  between taps and floating column lines, and the leakage into the path
  arrives from both sides of the selected tap. The nodal run with the real cells at ff_hot gives
  ``sw_err_lsb`` = 0.021 LSB across the on switches and ``line_err_lsb`` =
  0.148 LSB (code 64) against the straight line from the VREFL pin, which also
  holds the string's own nonlinearity (0.019 LSB at tt, 0.011 at ss_hot,
  0.002 at ss_cold). Leakage therefore takes about 0.13 LSB of the 0.5 LSB INL
  budget at ff_hot, before the endpoint fit. The endpoint INL of the whole DAC
  is ``dac_inl``'s to show.

The string
----------

The same runs print the string's resistance between its pins
(``r_string_kohm``): 49.7 kOhm at tt, 71.1 at ss_cold, 48.5 at ss_hot and 30.2
at ff_hot. rhigh's -2300 ppm/K and the wcs/bcs corners move it by -39 % to +43 %
around tt, so no unit keeps the string within 30-60 kOhm at every corner; the
unit (w = 10 um, l = 1.3 um, 13 um2) centres it at tt. At ss_cold the largest
tap resistance is R/4 = 17.8 kOhm (settling budget: tap resistance plus
5.8 kOhm of switches into the DACV node), and the reference current is
4.2 uA at ss_cold and 9.9 uA at ff_hot.

What was not run
----------------

- The crossing ff, 125 C, 1.08 V.
- Mismatch of the switches (their Vth spread moves Ron only; no DC current
  flows through them in a settled state).
- A transient through the switches (settling belongs to ``dac_settle``).
