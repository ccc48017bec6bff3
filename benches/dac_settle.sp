dac_settle: full-scale steps 0 -> 255 -> 0 of the whole DAC
.param cload=100p
.include cells/mapli_dac.sp
* integration and options of every whole-DAC transient
.include benches/tran_options.sp
* Supplies at {vdd}; references are ideal sources through 50 Ohm (their pin voltages are the
* ideal end points); logic inputs and the clock are PWL sources through 50 Ohm with 1 ns edges.
* Each edge is ten 0.1 ns steps of one ramp, so that ngspice steps through it in at most 0.1 ns.
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
* pad and wire capacitance at each reference pin
Crh VREFH 0 1p
Crl VREFL 0 1p
Vrst RST0 0 pwl(0 0 50n 0 0.0501u {1*vdd/10} 0.0502u {2*vdd/10} 0.0503u {3*vdd/10} 0.0504u {4*vdd/10} 0.0505u {5*vdd/10} 0.0506u {6*vdd/10} 0.0507u {7*vdd/10} 0.0508u {8*vdd/10} 0.0509u {9*vdd/10} 51n {vdd})
Rrst RST0 RST_N 50
Vclk CLK0 0 pwl(0 0 1u 0 1.0001u {1*vdd/10} 1.0002u {2*vdd/10} 1.0003u {3*vdd/10} 1.0004u {4*vdd/10} 1.0005u {5*vdd/10} 1.0006u {6*vdd/10} 1.0007u {7*vdd/10} 1.0008u {8*vdd/10} 1.0009u {9*vdd/10} 1.001u {vdd} 1.011u {vdd} 1.0111u {9*vdd/10} 1.0112u {8*vdd/10} 1.0113u {7*vdd/10} 1.0114u {6*vdd/10} 1.0115u {5*vdd/10} 1.0116u {4*vdd/10} 1.0117u {3*vdd/10} 1.0118u {2*vdd/10} 1.0119u {1*vdd/10} 1.012u 0 6u 0 6.0001u {1*vdd/10} 6.0002u {2*vdd/10} 6.0003u {3*vdd/10} 6.0004u {4*vdd/10} 6.0005u {5*vdd/10} 6.0006u {6*vdd/10} 6.0007u {7*vdd/10} 6.0008u {8*vdd/10} 6.0009u {9*vdd/10} 6.001u {vdd} 6.011u {vdd} 6.0111u {9*vdd/10} 6.0112u {8*vdd/10} 6.0113u {7*vdd/10} 6.0114u {6*vdd/10} 6.0115u {5*vdd/10} 6.0116u {4*vdd/10} 6.0117u {3*vdd/10} 6.0118u {2*vdd/10} 6.0119u {1*vdd/10} 6.012u 0)
Rclk CLK0 CLK 50
Vld LD0 0 pwl(0 0 0.95u 0 0.9501u {1*vdd/10} 0.9502u {2*vdd/10} 0.9503u {3*vdd/10} 0.9504u {4*vdd/10} 0.9505u {5*vdd/10} 0.9506u {6*vdd/10} 0.9507u {7*vdd/10} 0.9508u {8*vdd/10} 0.9509u {9*vdd/10} 0.951u {vdd} 1.1u {vdd} 1.1001u {9*vdd/10} 1.1002u {8*vdd/10} 1.1003u {7*vdd/10} 1.1004u {6*vdd/10} 1.1005u {5*vdd/10} 1.1006u {4*vdd/10} 1.1007u {3*vdd/10} 1.1008u {2*vdd/10} 1.1009u {1*vdd/10} 1.101u 0 5.95u 0 5.9501u {1*vdd/10} 5.9502u {2*vdd/10} 5.9503u {3*vdd/10} 5.9504u {4*vdd/10} 5.9505u {5*vdd/10} 5.9506u {6*vdd/10} 5.9507u {7*vdd/10} 5.9508u {8*vdd/10} 5.9509u {9*vdd/10} 5.951u {vdd} 6.1u {vdd} 6.1001u {9*vdd/10} 6.1002u {8*vdd/10} 6.1003u {7*vdd/10} 6.1004u {6*vdd/10} 6.1005u {5*vdd/10} 6.1006u {4*vdd/10} 6.1007u {3*vdd/10} 6.1008u {2*vdd/10} 6.1009u {1*vdd/10} 6.101u 0)
Rld LD0 LD 50
Vd DD0 0 pwl(0 0 0.9u 0 0.9001u {1*vdd/10} 0.9002u {2*vdd/10} 0.9003u {3*vdd/10} 0.9004u {4*vdd/10} 0.9005u {5*vdd/10} 0.9006u {6*vdd/10} 0.9007u {7*vdd/10} 0.9008u {8*vdd/10} 0.9009u {9*vdd/10} 0.901u {vdd} 5.9u {vdd} 5.9001u {9*vdd/10} 5.9002u {8*vdd/10} 5.9003u {7*vdd/10} 5.9004u {6*vdd/10} 5.9005u {5*vdd/10} 5.9006u {4*vdd/10} 5.9007u {3*vdd/10} 5.9008u {2*vdd/10} 5.9009u {1*vdd/10} 5.901u 0)
Rd0 DD0 D0 50
Rd1 DD0 D1 50
Rd2 DD0 D2 50
Rd3 DD0 D3 50
Rd4 DD0 D4 50
Rd5 DD0 D5 50
Rd6 DD0 D6 50
Rd7 DD0 D7 50
Xdut VDD VDDD 0 VREFH VREFL CLK RST_N LD D0 D1 D2 D3 D4 D5 D6 D7 OUT mapli_dac
CL OUT 0 {cload}
RL OUT 0 25k
.control
set num_threads=1
save v(OUT) v(VDD) v(xdut.xcore.xamp.v4)
tran 1n 11u 0 2n
wrdata settle.txt v(OUT)
wrdata v4.txt v(xdut.xcore.xamp.v4)
* V4's window, 0.35 .. 0.75 V at 1.08 V: M401, M402 and their cascodes saturated (R3)
let v4lo = 0.324*v(VDD)[0]
let v4hi = 0.694*v(VDD)[0]
echo "window $&v4lo $&v4hi" > v4_window.txt
echo "edge 1e-6 6e-6" > settle_edges.txt
echo "edge 6e-6 11e-6" >> settle_edges.txt
.endc
.end
