dac_func: a clocked code sequence through the whole DAC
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
* CLK, LD and D below typed out by scripts/gen_func.tcl (codes 0 255 127 128 31 32)
Vclk CLK0 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.211u {vdd} 0.212u 0 4.2u 0 4.201u {vdd} 4.211u {vdd} 4.212u 0 8.2u 0 8.201u {vdd} 8.211u {vdd} 8.212u 0 12.2u 0 12.201u {vdd} 12.211u {vdd} 12.212u 0 16.2u 0 16.201u {vdd} 16.211u {vdd} 16.212u 0 20.2u 0 20.201u {vdd} 20.211u {vdd} 20.212u 0)
Rclk CLK0 CLK 50
Vld LD0 0 pwl(0 0 0.15u 0 0.151u {vdd} 0.3u {vdd} 0.301u 0 4.15u 0 4.151u {vdd} 4.3u {vdd} 4.301u 0 8.15u 0 8.151u {vdd} 8.3u {vdd} 8.301u 0 12.15u 0 12.151u {vdd} 12.3u {vdd} 12.301u 0 16.15u 0 16.151u {vdd} 16.3u {vdd} 16.301u 0 20.15u 0 20.151u {vdd} 20.3u {vdd} 20.301u 0)
Rld LD0 LD 50
Vd0 DD0 0 pwl(0 0 4.1u 0 4.101u {vdd} 12.1u {vdd} 12.101u 0 16.1u 0 16.101u {vdd} 20.1u {vdd} 20.101u 0)
Rd0 DD0 D0 50
Vd1 DD1 0 pwl(0 0 4.1u 0 4.101u {vdd} 12.1u {vdd} 12.101u 0 16.1u 0 16.101u {vdd} 20.1u {vdd} 20.101u 0)
Rd1 DD1 D1 50
Vd2 DD2 0 pwl(0 0 4.1u 0 4.101u {vdd} 12.1u {vdd} 12.101u 0 16.1u 0 16.101u {vdd} 20.1u {vdd} 20.101u 0)
Rd2 DD2 D2 50
Vd3 DD3 0 pwl(0 0 4.1u 0 4.101u {vdd} 12.1u {vdd} 12.101u 0 16.1u 0 16.101u {vdd} 20.1u {vdd} 20.101u 0)
Rd3 DD3 D3 50
Vd4 DD4 0 pwl(0 0 4.1u 0 4.101u {vdd} 12.1u {vdd} 12.101u 0 16.1u 0 16.101u {vdd} 20.1u {vdd} 20.101u 0)
Rd4 DD4 D4 50
Vd5 DD5 0 pwl(0 0 4.1u 0 4.101u {vdd} 12.1u {vdd} 12.101u 0 20.1u 0 20.101u {vdd})
Rd5 DD5 D5 50
Vd6 DD6 0 pwl(0 0 4.1u 0 4.101u {vdd} 12.1u {vdd} 12.101u 0)
Rd6 DD6 D6 50
Vd7 DD7 0 pwl(0 0 4.1u 0 4.101u {vdd} 8.1u {vdd} 8.101u 0 12.1u 0 12.101u {vdd} 16.1u {vdd} 16.101u 0)
Rd7 DD7 D7 50
Xdut VDD VDDD 0 VREFH VREFL CLK RST_N LD D0 D1 D2 D3 D4 D5 D6 D7 OUT mapli_dac
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
save v(OUT) v(VREFH) v(VREFL)
tran 1n 24.2u 0 4n
meas tran vo0 find v(OUT) at=4.1u
meas tran vh0 find v(VREFH) at=4.1u
meas tran vl0 find v(VREFL) at=4.1u
echo "0 $&vo0 $&vh0 $&vl0" > func.txt
meas tran vo1 find v(OUT) at=8.1u
meas tran vh1 find v(VREFH) at=8.1u
meas tran vl1 find v(VREFL) at=8.1u
echo "255 $&vo1 $&vh1 $&vl1" >> func.txt
meas tran vo2 find v(OUT) at=12.1u
meas tran vh2 find v(VREFH) at=12.1u
meas tran vl2 find v(VREFL) at=12.1u
echo "127 $&vo2 $&vh2 $&vl2" >> func.txt
meas tran vo3 find v(OUT) at=16.1u
meas tran vh3 find v(VREFH) at=16.1u
meas tran vl3 find v(VREFL) at=16.1u
echo "128 $&vo3 $&vh3 $&vl3" >> func.txt
meas tran vo4 find v(OUT) at=20.1u
meas tran vh4 find v(VREFH) at=20.1u
meas tran vl4 find v(VREFL) at=20.1u
echo "31 $&vo4 $&vh4 $&vl4" >> func.txt
meas tran vo5 find v(OUT) at=24.1u
meas tran vh5 find v(VREFH) at=24.1u
meas tran vl5 find v(VREFL) at=24.1u
echo "32 $&vo5 $&vh5 $&vl5" >> func.txt
.endc
.end
