* Whole-DAC transient options
* Included by every deck that runs the whole DAC in a transient (dac_settle, dac_func, dac_idd,
* dac_prbs, dac_walk and the model bench's step), so that all integrate alike (design review
* S13; doc/failures.rst 51-53). The decks also write each 1 ns logic edge as ten 0.1 ns
* steps (53): that, not this file, keeps the standard cells' Newton iterates from running away.
* gear: second-order gear integration, L-stable: stiff nodes such as the logic inputs (50 Ohm
*   into some 25 fF, a few ps) do not ring as they can with the trapezoidal rule.
* reltol 1e-4: 45 uV at a 0.45 V node, under a tenth of the 0.59 mV settling band.
* klu: the KLU sparse solver.
.options method=gear reltol=1e-4 klu
