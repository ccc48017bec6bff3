dac_func: a clocked code sequence through the whole DAC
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
Vrst RST0 0 pwl(0 0 50n 0 51n {vdd})
Rrst RST0 RST_N 50
* CLK, LD and D below typed out by scripts/gen_func.tcl (codes 0 255 127 128 31 32)
Vclk CLK0 0 pwl(0 0 0.2u 0 0.2001u {1*vdd/10} 0.2002u {2*vdd/10} 0.2003u {3*vdd/10} 0.2004u {4*vdd/10} 0.2005u {5*vdd/10} 0.2006u {6*vdd/10} 0.2007u {7*vdd/10} 0.2008u {8*vdd/10} 0.2009u {9*vdd/10} 0.201u {vdd} 0.211u {vdd} 0.2111u {9*vdd/10} 0.2112u {8*vdd/10} 0.2113u {7*vdd/10} 0.2114u {6*vdd/10} 0.2115u {5*vdd/10} 0.2116u {4*vdd/10} 0.2117u {3*vdd/10} 0.2118u {2*vdd/10} 0.2119u {1*vdd/10} 0.212u 0 4.2u 0 4.2001u {1*vdd/10} 4.2002u {2*vdd/10} 4.2003u {3*vdd/10} 4.2004u {4*vdd/10} 4.2005u {5*vdd/10} 4.2006u {6*vdd/10} 4.2007u {7*vdd/10} 4.2008u {8*vdd/10} 4.2009u {9*vdd/10} 4.201u {vdd} 4.211u {vdd} 4.2111u {9*vdd/10} 4.2112u {8*vdd/10} 4.2113u {7*vdd/10} 4.2114u {6*vdd/10} 4.2115u {5*vdd/10} 4.2116u {4*vdd/10} 4.2117u {3*vdd/10} 4.2118u {2*vdd/10} 4.2119u {1*vdd/10} 4.212u 0 8.2u 0 8.2001u {1*vdd/10} 8.2002u {2*vdd/10} 8.2003u {3*vdd/10} 8.2004u {4*vdd/10} 8.2005u {5*vdd/10} 8.2006u {6*vdd/10} 8.2007u {7*vdd/10} 8.2008u {8*vdd/10} 8.2009u {9*vdd/10} 8.201u {vdd} 8.211u {vdd} 8.2111u {9*vdd/10} 8.2112u {8*vdd/10} 8.2113u {7*vdd/10} 8.2114u {6*vdd/10} 8.2115u {5*vdd/10} 8.2116u {4*vdd/10} 8.2117u {3*vdd/10} 8.2118u {2*vdd/10} 8.2119u {1*vdd/10} 8.212u 0 12.2u 0 12.2001u {1*vdd/10} 12.2002u {2*vdd/10} 12.2003u {3*vdd/10} 12.2004u {4*vdd/10} 12.2005u {5*vdd/10} 12.2006u {6*vdd/10} 12.2007u {7*vdd/10} 12.2008u {8*vdd/10} 12.2009u {9*vdd/10} 12.201u {vdd} 12.211u {vdd} 12.2111u {9*vdd/10} 12.2112u {8*vdd/10} 12.2113u {7*vdd/10} 12.2114u {6*vdd/10} 12.2115u {5*vdd/10} 12.2116u {4*vdd/10} 12.2117u {3*vdd/10} 12.2118u {2*vdd/10} 12.2119u {1*vdd/10} 12.212u 0 16.2u 0 16.2001u {1*vdd/10} 16.2002u {2*vdd/10} 16.2003u {3*vdd/10} 16.2004u {4*vdd/10} 16.2005u {5*vdd/10} 16.2006u {6*vdd/10} 16.2007u {7*vdd/10} 16.2008u {8*vdd/10} 16.2009u {9*vdd/10} 16.201u {vdd} 16.211u {vdd} 16.2111u {9*vdd/10} 16.2112u {8*vdd/10} 16.2113u {7*vdd/10} 16.2114u {6*vdd/10} 16.2115u {5*vdd/10} 16.2116u {4*vdd/10} 16.2117u {3*vdd/10} 16.2118u {2*vdd/10} 16.2119u {1*vdd/10} 16.212u 0 20.2u 0 20.2001u {1*vdd/10} 20.2002u {2*vdd/10} 20.2003u {3*vdd/10} 20.2004u {4*vdd/10} 20.2005u {5*vdd/10} 20.2006u {6*vdd/10} 20.2007u {7*vdd/10} 20.2008u {8*vdd/10} 20.2009u {9*vdd/10} 20.201u {vdd} 20.211u {vdd} 20.2111u {9*vdd/10} 20.2112u {8*vdd/10} 20.2113u {7*vdd/10} 20.2114u {6*vdd/10} 20.2115u {5*vdd/10} 20.2116u {4*vdd/10} 20.2117u {3*vdd/10} 20.2118u {2*vdd/10} 20.2119u {1*vdd/10} 20.212u 0)
Rclk CLK0 CLK 50
Vld LD0 0 pwl(0 0 0.15u 0 0.1501u {1*vdd/10} 0.1502u {2*vdd/10} 0.1503u {3*vdd/10} 0.1504u {4*vdd/10} 0.1505u {5*vdd/10} 0.1506u {6*vdd/10} 0.1507u {7*vdd/10} 0.1508u {8*vdd/10} 0.1509u {9*vdd/10} 0.151u {vdd} 0.3u {vdd} 0.3001u {9*vdd/10} 0.3002u {8*vdd/10} 0.3003u {7*vdd/10} 0.3004u {6*vdd/10} 0.3005u {5*vdd/10} 0.3006u {4*vdd/10} 0.3007u {3*vdd/10} 0.3008u {2*vdd/10} 0.3009u {1*vdd/10} 0.301u 0 4.15u 0 4.1501u {1*vdd/10} 4.1502u {2*vdd/10} 4.1503u {3*vdd/10} 4.1504u {4*vdd/10} 4.1505u {5*vdd/10} 4.1506u {6*vdd/10} 4.1507u {7*vdd/10} 4.1508u {8*vdd/10} 4.1509u {9*vdd/10} 4.151u {vdd} 4.3u {vdd} 4.3001u {9*vdd/10} 4.3002u {8*vdd/10} 4.3003u {7*vdd/10} 4.3004u {6*vdd/10} 4.3005u {5*vdd/10} 4.3006u {4*vdd/10} 4.3007u {3*vdd/10} 4.3008u {2*vdd/10} 4.3009u {1*vdd/10} 4.301u 0 8.15u 0 8.1501u {1*vdd/10} 8.1502u {2*vdd/10} 8.1503u {3*vdd/10} 8.1504u {4*vdd/10} 8.1505u {5*vdd/10} 8.1506u {6*vdd/10} 8.1507u {7*vdd/10} 8.1508u {8*vdd/10} 8.1509u {9*vdd/10} 8.151u {vdd} 8.3u {vdd} 8.3001u {9*vdd/10} 8.3002u {8*vdd/10} 8.3003u {7*vdd/10} 8.3004u {6*vdd/10} 8.3005u {5*vdd/10} 8.3006u {4*vdd/10} 8.3007u {3*vdd/10} 8.3008u {2*vdd/10} 8.3009u {1*vdd/10} 8.301u 0 12.15u 0 12.1501u {1*vdd/10} 12.1502u {2*vdd/10} 12.1503u {3*vdd/10} 12.1504u {4*vdd/10} 12.1505u {5*vdd/10} 12.1506u {6*vdd/10} 12.1507u {7*vdd/10} 12.1508u {8*vdd/10} 12.1509u {9*vdd/10} 12.151u {vdd} 12.3u {vdd} 12.3001u {9*vdd/10} 12.3002u {8*vdd/10} 12.3003u {7*vdd/10} 12.3004u {6*vdd/10} 12.3005u {5*vdd/10} 12.3006u {4*vdd/10} 12.3007u {3*vdd/10} 12.3008u {2*vdd/10} 12.3009u {1*vdd/10} 12.301u 0 16.15u 0 16.1501u {1*vdd/10} 16.1502u {2*vdd/10} 16.1503u {3*vdd/10} 16.1504u {4*vdd/10} 16.1505u {5*vdd/10} 16.1506u {6*vdd/10} 16.1507u {7*vdd/10} 16.1508u {8*vdd/10} 16.1509u {9*vdd/10} 16.151u {vdd} 16.3u {vdd} 16.3001u {9*vdd/10} 16.3002u {8*vdd/10} 16.3003u {7*vdd/10} 16.3004u {6*vdd/10} 16.3005u {5*vdd/10} 16.3006u {4*vdd/10} 16.3007u {3*vdd/10} 16.3008u {2*vdd/10} 16.3009u {1*vdd/10} 16.301u 0 20.15u 0 20.1501u {1*vdd/10} 20.1502u {2*vdd/10} 20.1503u {3*vdd/10} 20.1504u {4*vdd/10} 20.1505u {5*vdd/10} 20.1506u {6*vdd/10} 20.1507u {7*vdd/10} 20.1508u {8*vdd/10} 20.1509u {9*vdd/10} 20.151u {vdd} 20.3u {vdd} 20.3001u {9*vdd/10} 20.3002u {8*vdd/10} 20.3003u {7*vdd/10} 20.3004u {6*vdd/10} 20.3005u {5*vdd/10} 20.3006u {4*vdd/10} 20.3007u {3*vdd/10} 20.3008u {2*vdd/10} 20.3009u {1*vdd/10} 20.301u 0)
Rld LD0 LD 50
Vd0 DD0 0 pwl(0 0 4.1u 0 4.1001u {1*vdd/10} 4.1002u {2*vdd/10} 4.1003u {3*vdd/10} 4.1004u {4*vdd/10} 4.1005u {5*vdd/10} 4.1006u {6*vdd/10} 4.1007u {7*vdd/10} 4.1008u {8*vdd/10} 4.1009u {9*vdd/10} 4.101u {vdd} 12.1u {vdd} 12.1001u {9*vdd/10} 12.1002u {8*vdd/10} 12.1003u {7*vdd/10} 12.1004u {6*vdd/10} 12.1005u {5*vdd/10} 12.1006u {4*vdd/10} 12.1007u {3*vdd/10} 12.1008u {2*vdd/10} 12.1009u {1*vdd/10} 12.101u 0 16.1u 0 16.1001u {1*vdd/10} 16.1002u {2*vdd/10} 16.1003u {3*vdd/10} 16.1004u {4*vdd/10} 16.1005u {5*vdd/10} 16.1006u {6*vdd/10} 16.1007u {7*vdd/10} 16.1008u {8*vdd/10} 16.1009u {9*vdd/10} 16.101u {vdd} 20.1u {vdd} 20.1001u {9*vdd/10} 20.1002u {8*vdd/10} 20.1003u {7*vdd/10} 20.1004u {6*vdd/10} 20.1005u {5*vdd/10} 20.1006u {4*vdd/10} 20.1007u {3*vdd/10} 20.1008u {2*vdd/10} 20.1009u {1*vdd/10} 20.101u 0)
Rd0 DD0 D0 50
Vd1 DD1 0 pwl(0 0 4.1u 0 4.1001u {1*vdd/10} 4.1002u {2*vdd/10} 4.1003u {3*vdd/10} 4.1004u {4*vdd/10} 4.1005u {5*vdd/10} 4.1006u {6*vdd/10} 4.1007u {7*vdd/10} 4.1008u {8*vdd/10} 4.1009u {9*vdd/10} 4.101u {vdd} 12.1u {vdd} 12.1001u {9*vdd/10} 12.1002u {8*vdd/10} 12.1003u {7*vdd/10} 12.1004u {6*vdd/10} 12.1005u {5*vdd/10} 12.1006u {4*vdd/10} 12.1007u {3*vdd/10} 12.1008u {2*vdd/10} 12.1009u {1*vdd/10} 12.101u 0 16.1u 0 16.1001u {1*vdd/10} 16.1002u {2*vdd/10} 16.1003u {3*vdd/10} 16.1004u {4*vdd/10} 16.1005u {5*vdd/10} 16.1006u {6*vdd/10} 16.1007u {7*vdd/10} 16.1008u {8*vdd/10} 16.1009u {9*vdd/10} 16.101u {vdd} 20.1u {vdd} 20.1001u {9*vdd/10} 20.1002u {8*vdd/10} 20.1003u {7*vdd/10} 20.1004u {6*vdd/10} 20.1005u {5*vdd/10} 20.1006u {4*vdd/10} 20.1007u {3*vdd/10} 20.1008u {2*vdd/10} 20.1009u {1*vdd/10} 20.101u 0)
Rd1 DD1 D1 50
Vd2 DD2 0 pwl(0 0 4.1u 0 4.1001u {1*vdd/10} 4.1002u {2*vdd/10} 4.1003u {3*vdd/10} 4.1004u {4*vdd/10} 4.1005u {5*vdd/10} 4.1006u {6*vdd/10} 4.1007u {7*vdd/10} 4.1008u {8*vdd/10} 4.1009u {9*vdd/10} 4.101u {vdd} 12.1u {vdd} 12.1001u {9*vdd/10} 12.1002u {8*vdd/10} 12.1003u {7*vdd/10} 12.1004u {6*vdd/10} 12.1005u {5*vdd/10} 12.1006u {4*vdd/10} 12.1007u {3*vdd/10} 12.1008u {2*vdd/10} 12.1009u {1*vdd/10} 12.101u 0 16.1u 0 16.1001u {1*vdd/10} 16.1002u {2*vdd/10} 16.1003u {3*vdd/10} 16.1004u {4*vdd/10} 16.1005u {5*vdd/10} 16.1006u {6*vdd/10} 16.1007u {7*vdd/10} 16.1008u {8*vdd/10} 16.1009u {9*vdd/10} 16.101u {vdd} 20.1u {vdd} 20.1001u {9*vdd/10} 20.1002u {8*vdd/10} 20.1003u {7*vdd/10} 20.1004u {6*vdd/10} 20.1005u {5*vdd/10} 20.1006u {4*vdd/10} 20.1007u {3*vdd/10} 20.1008u {2*vdd/10} 20.1009u {1*vdd/10} 20.101u 0)
Rd2 DD2 D2 50
Vd3 DD3 0 pwl(0 0 4.1u 0 4.1001u {1*vdd/10} 4.1002u {2*vdd/10} 4.1003u {3*vdd/10} 4.1004u {4*vdd/10} 4.1005u {5*vdd/10} 4.1006u {6*vdd/10} 4.1007u {7*vdd/10} 4.1008u {8*vdd/10} 4.1009u {9*vdd/10} 4.101u {vdd} 12.1u {vdd} 12.1001u {9*vdd/10} 12.1002u {8*vdd/10} 12.1003u {7*vdd/10} 12.1004u {6*vdd/10} 12.1005u {5*vdd/10} 12.1006u {4*vdd/10} 12.1007u {3*vdd/10} 12.1008u {2*vdd/10} 12.1009u {1*vdd/10} 12.101u 0 16.1u 0 16.1001u {1*vdd/10} 16.1002u {2*vdd/10} 16.1003u {3*vdd/10} 16.1004u {4*vdd/10} 16.1005u {5*vdd/10} 16.1006u {6*vdd/10} 16.1007u {7*vdd/10} 16.1008u {8*vdd/10} 16.1009u {9*vdd/10} 16.101u {vdd} 20.1u {vdd} 20.1001u {9*vdd/10} 20.1002u {8*vdd/10} 20.1003u {7*vdd/10} 20.1004u {6*vdd/10} 20.1005u {5*vdd/10} 20.1006u {4*vdd/10} 20.1007u {3*vdd/10} 20.1008u {2*vdd/10} 20.1009u {1*vdd/10} 20.101u 0)
Rd3 DD3 D3 50
Vd4 DD4 0 pwl(0 0 4.1u 0 4.1001u {1*vdd/10} 4.1002u {2*vdd/10} 4.1003u {3*vdd/10} 4.1004u {4*vdd/10} 4.1005u {5*vdd/10} 4.1006u {6*vdd/10} 4.1007u {7*vdd/10} 4.1008u {8*vdd/10} 4.1009u {9*vdd/10} 4.101u {vdd} 12.1u {vdd} 12.1001u {9*vdd/10} 12.1002u {8*vdd/10} 12.1003u {7*vdd/10} 12.1004u {6*vdd/10} 12.1005u {5*vdd/10} 12.1006u {4*vdd/10} 12.1007u {3*vdd/10} 12.1008u {2*vdd/10} 12.1009u {1*vdd/10} 12.101u 0 16.1u 0 16.1001u {1*vdd/10} 16.1002u {2*vdd/10} 16.1003u {3*vdd/10} 16.1004u {4*vdd/10} 16.1005u {5*vdd/10} 16.1006u {6*vdd/10} 16.1007u {7*vdd/10} 16.1008u {8*vdd/10} 16.1009u {9*vdd/10} 16.101u {vdd} 20.1u {vdd} 20.1001u {9*vdd/10} 20.1002u {8*vdd/10} 20.1003u {7*vdd/10} 20.1004u {6*vdd/10} 20.1005u {5*vdd/10} 20.1006u {4*vdd/10} 20.1007u {3*vdd/10} 20.1008u {2*vdd/10} 20.1009u {1*vdd/10} 20.101u 0)
Rd4 DD4 D4 50
Vd5 DD5 0 pwl(0 0 4.1u 0 4.1001u {1*vdd/10} 4.1002u {2*vdd/10} 4.1003u {3*vdd/10} 4.1004u {4*vdd/10} 4.1005u {5*vdd/10} 4.1006u {6*vdd/10} 4.1007u {7*vdd/10} 4.1008u {8*vdd/10} 4.1009u {9*vdd/10} 4.101u {vdd} 12.1u {vdd} 12.1001u {9*vdd/10} 12.1002u {8*vdd/10} 12.1003u {7*vdd/10} 12.1004u {6*vdd/10} 12.1005u {5*vdd/10} 12.1006u {4*vdd/10} 12.1007u {3*vdd/10} 12.1008u {2*vdd/10} 12.1009u {1*vdd/10} 12.101u 0 20.1u 0 20.1001u {1*vdd/10} 20.1002u {2*vdd/10} 20.1003u {3*vdd/10} 20.1004u {4*vdd/10} 20.1005u {5*vdd/10} 20.1006u {6*vdd/10} 20.1007u {7*vdd/10} 20.1008u {8*vdd/10} 20.1009u {9*vdd/10} 20.101u {vdd})
Rd5 DD5 D5 50
Vd6 DD6 0 pwl(0 0 4.1u 0 4.1001u {1*vdd/10} 4.1002u {2*vdd/10} 4.1003u {3*vdd/10} 4.1004u {4*vdd/10} 4.1005u {5*vdd/10} 4.1006u {6*vdd/10} 4.1007u {7*vdd/10} 4.1008u {8*vdd/10} 4.1009u {9*vdd/10} 4.101u {vdd} 12.1u {vdd} 12.1001u {9*vdd/10} 12.1002u {8*vdd/10} 12.1003u {7*vdd/10} 12.1004u {6*vdd/10} 12.1005u {5*vdd/10} 12.1006u {4*vdd/10} 12.1007u {3*vdd/10} 12.1008u {2*vdd/10} 12.1009u {1*vdd/10} 12.101u 0)
Rd6 DD6 D6 50
Vd7 DD7 0 pwl(0 0 4.1u 0 4.1001u {1*vdd/10} 4.1002u {2*vdd/10} 4.1003u {3*vdd/10} 4.1004u {4*vdd/10} 4.1005u {5*vdd/10} 4.1006u {6*vdd/10} 4.1007u {7*vdd/10} 4.1008u {8*vdd/10} 4.1009u {9*vdd/10} 4.101u {vdd} 8.1u {vdd} 8.1001u {9*vdd/10} 8.1002u {8*vdd/10} 8.1003u {7*vdd/10} 8.1004u {6*vdd/10} 8.1005u {5*vdd/10} 8.1006u {4*vdd/10} 8.1007u {3*vdd/10} 8.1008u {2*vdd/10} 8.1009u {1*vdd/10} 8.101u 0 12.1u 0 12.1001u {1*vdd/10} 12.1002u {2*vdd/10} 12.1003u {3*vdd/10} 12.1004u {4*vdd/10} 12.1005u {5*vdd/10} 12.1006u {6*vdd/10} 12.1007u {7*vdd/10} 12.1008u {8*vdd/10} 12.1009u {9*vdd/10} 12.101u {vdd} 16.1u {vdd} 16.1001u {9*vdd/10} 16.1002u {8*vdd/10} 16.1003u {7*vdd/10} 16.1004u {6*vdd/10} 16.1005u {5*vdd/10} 16.1006u {4*vdd/10} 16.1007u {3*vdd/10} 16.1008u {2*vdd/10} 16.1009u {1*vdd/10} 16.101u 0)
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
