model sine on the model
.control
pre_osdi mapli_dac.osdi
.endc
* the fitted .model card and the code bits as PWL sources, written by the runner
.include model.inc
.include bits.inc
Vddd VDDD 0 {vdd}
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
Crh VREFH 0 1p
Crl VREFL 0 1p
Ndut VDDD 0 VREFH VREFL D0 D1 D2 D3 D4 D5 D6 D7 OUT mapli_dac_fit
CL OUT 0 100p
RL OUT 0 25k
.tran {tstep} {tstop} 0 {tstep}
.control
set num_threads=1
run
wrdata sine.txt v(OUT)
.endc
.end
