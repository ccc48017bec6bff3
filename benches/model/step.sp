model step: one full-scale step of the whole DAC
.include cells/mapli_dac.sp
* integration and options of every whole-DAC transient
.include benches/tran_options.sp
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
Crh VREFH 0 1p
Crl VREFL 0 1p
* logic inputs and the clock through 50 Ohm; each 1 ns edge is ten 0.1 ns steps of one ramp, so
* that ngspice steps through it in at most 0.1 ns (doc/failures.rst 53)
Vrst RST0 0 pwl(0 0 50n 0 0.0501u {1*vdd/10} 0.0502u {2*vdd/10} 0.0503u {3*vdd/10} 0.0504u {4*vdd/10} 0.0505u {5*vdd/10} 0.0506u {6*vdd/10} 0.0507u {7*vdd/10} 0.0508u {8*vdd/10} 0.0509u {9*vdd/10} 51n {vdd})
Rrst RST0 RST_N 50
* code 255 loaded by the CLK edge at 1 us (dac_settle's first edge and stimulus)
Vclk CLK0 0 pwl(0 0 1u 0 1.0001u {1*vdd/10} 1.0002u {2*vdd/10} 1.0003u {3*vdd/10} 1.0004u {4*vdd/10} 1.0005u {5*vdd/10} 1.0006u {6*vdd/10} 1.0007u {7*vdd/10} 1.0008u {8*vdd/10} 1.0009u {9*vdd/10} 1.001u {vdd} 1.011u {vdd} 1.0111u {9*vdd/10} 1.0112u {8*vdd/10} 1.0113u {7*vdd/10} 1.0114u {6*vdd/10} 1.0115u {5*vdd/10} 1.0116u {4*vdd/10} 1.0117u {3*vdd/10} 1.0118u {2*vdd/10} 1.0119u {1*vdd/10} 1.012u 0)
Rclk CLK0 CLK 50
Vld LD0 0 pwl(0 0 0.95u 0 0.9501u {1*vdd/10} 0.9502u {2*vdd/10} 0.9503u {3*vdd/10} 0.9504u {4*vdd/10} 0.9505u {5*vdd/10} 0.9506u {6*vdd/10} 0.9507u {7*vdd/10} 0.9508u {8*vdd/10} 0.9509u {9*vdd/10} 0.951u {vdd} 1.1u {vdd} 1.1001u {9*vdd/10} 1.1002u {8*vdd/10} 1.1003u {7*vdd/10} 1.1004u {6*vdd/10} 1.1005u {5*vdd/10} 1.1006u {4*vdd/10} 1.1007u {3*vdd/10} 1.1008u {2*vdd/10} 1.1009u {1*vdd/10} 1.101u 0)
Rld LD0 LD 50
Vd DD0 0 pwl(0 0 0.9u 0 0.9001u {1*vdd/10} 0.9002u {2*vdd/10} 0.9003u {3*vdd/10} 0.9004u {4*vdd/10} 0.9005u {5*vdd/10} 0.9006u {6*vdd/10} 0.9007u {7*vdd/10} 0.9008u {8*vdd/10} 0.9009u {9*vdd/10} 0.901u {vdd})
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
save v(OUT)
tran 1n 6u 0 2n
wrdata settle.txt v(OUT)
echo "edge 1e-6 6e-6" > settle_edges.txt
.endc
.end
