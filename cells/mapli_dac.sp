* mapli_dac: top level of Mapli

* the tap array (string, switches and reference decoupling): its own level so that dac_inl can
* drive it from the decoder alone
.subckt mapli_dac_path VSS VREFH VREFL
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ DACVA
Xtaps VSS VREFH VREFL
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ DACV mapli_taps
* DACV wire to the buffer input (estimated: ~300 um of Metal2)
RWdacv DACV DACVA 20
CWdacv DACVA VSS 40f
.ends mapli_dac_path

* the path and its buffer, mapli_amp in unity gain (INN = OUT at the amplifier), and the bias
.subckt mapli_dac_core VDD VSS VREFH VREFL
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ OUT
Xpath VSS VREFH VREFL
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ DACVA mapli_dac_path
Xbias VDD VSS VBP VBPC VBN VBNC mapli_bias
* bias lines (estimated: ~150 um each)
CWvbp VBP VSS 15f
CWvbpc VBPC VSS 15f
CWvbn VBN VSS 15f
CWvbnc VBNC VSS 15f
Xamp VDD VSS DACVA OUTA OUTA VBP VBPC VBN VBNC mapli_amp
* OUT wire to the pin (estimated: ~200 um of wide Metal); the feedback is taken before it
RWout OUTA OUT 5
CWout OUT VSS 60f
.ends mapli_dac_core

* the synthesised register and decoder (on VDDD) driving the core
.subckt mapli_dac VDD VDDD VSS VREFH VREFL CLK RST_N LD D0 D1 D2 D3 D4 D5 D6 D7 OUT
Xlogic VDDD VSS CLK RST_N LD D0 D1 D2 D3 D4 D5 D6 D7
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ mapli_logic
* logic input lines from the bus edge (estimated: ~200 um of Metal2 each). Every port node
* carries capacitance of its own: a node held only by a resistor and device charges stopped the
* transient when a logic edge cut the time step (doc/failures.rst 33).
CWclk CLK VSS 25f
CWrst RST_N VSS 25f
CWld LD VSS 25f
CWd0 D0 VSS 25f
CWd1 D1 VSS 25f
CWd2 D2 VSS 25f
CWd3 D3 VSS 25f
CWd4 D4 VSS 25f
CWd5 D5 VSS 25f
CWd6 D6 VSS 25f
CWd7 D7 VSS 25f
Xcore VDD VSS VREFH VREFL
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ OUT mapli_dac_core
.ends mapli_dac
