dac_settle: full-scale steps 0 -> 255 -> 0 of the whole DAC
.param cload=100p
.include cells/mapli_dac.sp
* integration and options of every whole-DAC transient
.include benches/tran_options.sp
* Supplies at {vdd}; references are ideal sources through 50 Ohm (their pin voltages are the
* ideal end points); logic inputs and the clock are PWL sources through 50 Ohm with 1 ns edges.
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vdd}
Vrh VRH0 0 0.45
Rrh VRH0 VREFH 50
Vrl VRL0 0 0.15
Rrl VRL0 VREFL 50
* pad and wire capacitance at each reference pin
Crh VREFH 0 1p
Crl VREFL 0 1p
Vrst RST0 0 pwl(0 0 50n 0 51n {vdd})
Rrst RST0 RST_N 50
Vclk CLK0 0 pwl(0 0 1u 0 1.001u {vdd} 1.011u {vdd} 1.012u 0 6u 0 6.001u {vdd} 6.011u {vdd} 6.012u 0)
Rclk CLK0 CLK 50
Vld LD0 0 pwl(0 0 0.95u 0 0.951u {vdd} 1.1u {vdd} 1.101u 0 5.95u 0 5.951u {vdd} 6.1u {vdd} 6.101u 0)
Rld LD0 LD 50
Vd DD0 0 pwl(0 0 0.9u 0 0.901u {vdd} 5.9u {vdd} 5.901u 0)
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
