* Whole-DAC transient options
* Included by every deck that runs the whole DAC in a transient (dac_settle, dac_func, dac_idd,
* dac_prbs, dac_walk), so that all integrate alike (design review S13; doc/failures.rst 45w1).
* gear: second-order gear integration. With the trapezoidal rule, runs stopped with "Timestep
*   too small" in logic edges (doc/failures.rst 33, 36, 43).
* reltol 1e-4: 45 uV at a 0.45 V node, under a tenth of the 0.59 mV settling band.
* klu: the KLU sparse solver.
.options method=gear reltol=1e-4 klu
