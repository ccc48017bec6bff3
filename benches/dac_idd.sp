dac_idd: supply current of the whole DAC at code 128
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
Vclk CLK0 0 pwl(0 0 0.2u 0 0.2001u {1*vdd/10} 0.2002u {2*vdd/10} 0.2003u {3*vdd/10} 0.2004u {4*vdd/10} 0.2005u {5*vdd/10} 0.2006u {6*vdd/10} 0.2007u {7*vdd/10} 0.2008u {8*vdd/10} 0.2009u {9*vdd/10} 0.201u {vdd} 0.211u {vdd} 0.2111u {9*vdd/10} 0.2112u {8*vdd/10} 0.2113u {7*vdd/10} 0.2114u {6*vdd/10} 0.2115u {5*vdd/10} 0.2116u {4*vdd/10} 0.2117u {3*vdd/10} 0.2118u {2*vdd/10} 0.2119u {1*vdd/10} 0.212u 0)
Rclk CLK0 CLK 50
Vld LD0 0 pwl(0 0 0.15u 0 0.1501u {1*vdd/10} 0.1502u {2*vdd/10} 0.1503u {3*vdd/10} 0.1504u {4*vdd/10} 0.1505u {5*vdd/10} 0.1506u {6*vdd/10} 0.1507u {7*vdd/10} 0.1508u {8*vdd/10} 0.1509u {9*vdd/10} 0.151u {vdd} 0.3u {vdd} 0.3001u {9*vdd/10} 0.3002u {8*vdd/10} 0.3003u {7*vdd/10} 0.3004u {6*vdd/10} 0.3005u {5*vdd/10} 0.3006u {4*vdd/10} 0.3007u {3*vdd/10} 0.3008u {2*vdd/10} 0.3009u {1*vdd/10} 0.301u 0)
Rld LD0 LD 50
Vd0 DD0 0 pwl(0 0)
Rd0 DD0 D0 50
Vd1 DD1 0 pwl(0 0)
Rd1 DD1 D1 50
Vd2 DD2 0 pwl(0 0)
Rd2 DD2 D2 50
Vd3 DD3 0 pwl(0 0)
Rd3 DD3 D3 50
Vd4 DD4 0 pwl(0 0)
Rd4 DD4 D4 50
Vd5 DD5 0 pwl(0 0)
Rd5 DD5 D5 50
Vd6 DD6 0 pwl(0 0)
Rd6 DD6 D6 50
Vd7 DD7 0 pwl(0 0 0.1u 0 0.1001u {1*vdd/10} 0.1002u {2*vdd/10} 0.1003u {3*vdd/10} 0.1004u {4*vdd/10} 0.1005u {5*vdd/10} 0.1006u {6*vdd/10} 0.1007u {7*vdd/10} 0.1008u {8*vdd/10} 0.1009u {9*vdd/10} 0.101u {vdd})
Rd7 DD7 D7 50
Xdut VDD VDDD 0 VREFH VREFL CLK RST_N LD D0 D1 D2 D3 D4 D5 D6 D7 OUT mapli_dac
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
save v(OUT) v(VREFH) v(VREFL) i(Vdd) i(Vddd)
tran 1n 7u 0 10n
wrdata idd.txt i(Vdd) i(Vddd) v(OUT)
meas tran vo128 find v(OUT) at=7u
meas tran vh find v(VREFH) at=7u
meas tran vl find v(VREFL) at=7u
* a register that did not load (still code 0) must not pass (R4): OUT within 2 LSB of code 128
let err = abs(vo128 - (vl + 128/256*(vh - vl)))
if err gt 2.34e-3
  echo "dac_idd: error: OUT = $&vo128 V at 7 us is not code 128's level"
  quit 1
end
.endc
.end
