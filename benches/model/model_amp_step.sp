model amplifier step on the model
.control
pre_osdi mapli_dac.osdi
.endc
* the fitted .model card, written by the runner
.include model.inc
Vddd VDDD 0 {vdd}
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
Crh VREFH 0 1p
Crl VREFL 0 1p
* code bits: 0 -> 255 at 1 us, back at 4 us
Vd DD0 0 pwl(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
Rd0 DD0 D0 50
Rd1 DD0 D1 50
Rd2 DD0 D2 50
Rd3 DD0 D3 50
Rd4 DD0 D4 50
Rd5 DD0 D5 50
Rd6 DD0 D6 50
Rd7 DD0 D7 50
Ndut VDDD 0 VREFH VREFL D0 D1 D2 D3 D4 D5 D6 D7 OUT mapli_dac_fit
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
tran 1n 7u 0 2n
wrdata settle.txt v(OUT)
echo "edge 1e-6 4e-6" > settle_edges.txt
echo "edge 4e-6 7e-6" >> settle_edges.txt
.endc
.end
