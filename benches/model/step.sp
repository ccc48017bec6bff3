model step: one full-scale step of the whole DAC
.include cells/mapli_dac.sp
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
Crh VREFH 0 1p
Crl VREFL 0 1p
Vrst RST0 0 pwl(0 0 50n 0 51n {vdd})
Rrst RST0 RST_N 50
* code 255 loaded by the CLK edge at 1 us (dac_settle's first edge and stimulus)
Vclk CLK0 0 pwl(0 0 1u 0 1.001u {vdd} 1.011u {vdd} 1.012u 0)
Rclk CLK0 CLK 50
Vld LD0 0 pwl(0 0 0.95u 0 0.951u {vdd} 1.1u {vdd} 1.101u 0)
Rld LD0 LD 50
Vd DD0 0 pwl(0 0 0.9u 0 0.901u {vdd})
Rd0 DD0 D0 50
Rd1 DD0 D1 50
Rd2 DD0 D2 50
Rd3 DD0 D3 50
Rd4 DD0 D4 50
Rd5 DD0 D5 50
Rd6 DD0 D6 50
Rd7 DD0 D7 50
Xdut VDD VDDD 0 VREFH VREFL CLK RST_N LD D0 D1 D2 D3 D4 D5 D6 D7 OUT mapli_dac
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
* trapezoidal; dac_settle integrates with gear (doc/failures.rst 43), 1.18995 against 1.1895 us
* here at tt, 100 pF (CI run of 8cac5ad)
option reltol=1e-4 klu
save v(OUT)
tran 1n 6u 0 2n
wrdata settle.txt v(OUT)
echo "edge 1e-6 6e-6" > settle_edges.txt
.endc
.end
