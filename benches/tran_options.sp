* Whole-DAC transient options
* Included by every deck that runs the whole DAC in a transient (dac_settle, dac_func, dac_idd,
* dac_prbs, dac_walk), so that all integrate alike (design review S13; doc/failures.rst 45w1-45w2).
* gear: second-order gear integration. With the trapezoidal rule, runs stopped with "Timestep
*   too small" in logic edges (doc/failures.rst 33, 36, 43).
* cshunt 1e-17: 0.01 fF from every node to ground, so that no node's row of the Newton matrix
*   falls to rshunt's 1e-10 S in a short time step (1e-5 S at 1 ps). Gear alone stopped dac_func
*   at ss_cold in an LD edge (45w1). 0.01 fF is under a hundredth of the smallest wire load that
*   the cells carry, and 1e-5 of the amplifier's compensation capacitances.
* reltol 1e-4: 45 uV at a 0.45 V node, under a tenth of the 0.59 mV settling band.
* klu: the KLU sparse solver.
.options method=gear cshunt=1e-17 reltol=1e-4 klu
