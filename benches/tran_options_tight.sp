* Whole-DAC transient options, tightened
* For make settle-tight only: benches/tran_options.sp with reltol ten times smaller, to check
* that the settling figures do not move with the tolerance (doc/long_runs.rst).
.options method=gear reltol=1e-5 klu
