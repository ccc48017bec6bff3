* mapli_dac: top level of Mapli

* string and switch matrix: its own level so that dac_inl can drive it from the decoder alone
.subckt mapli_dac_path VSS VREFH VREFL
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ DACVA
Xstr VREFH VREFL VSS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127
+ T128 T129 T130 T131 T132 T133 T134 T135 T136 T137 T138 T139 T140 T141 T142 T143
+ T144 T145 T146 T147 T148 T149 T150 T151 T152 T153 T154 T155 T156 T157 T158 T159
+ T160 T161 T162 T163 T164 T165 T166 T167 T168 T169 T170 T171 T172 T173 T174 T175
+ T176 T177 T178 T179 T180 T181 T182 T183 T184 T185 T186 T187 T188 T189 T190 T191
+ T192 T193 T194 T195 T196 T197 T198 T199 T200 T201 T202 T203 T204 T205 T206 T207
+ T208 T209 T210 T211 T212 T213 T214 T215 T216 T217 T218 T219 T220 T221 T222 T223
+ T224 T225 T226 T227 T228 T229 T230 T231 T232 T233 T234 T235 T236 T237 T238 T239
+ T240 T241 T242 T243 T244 T245 T246 T247 T248 T249 T250 T251 T252 T253 T254 T255
+ mapli_rstring
Xsw VSS
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
+ T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63
+ T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95
+ T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111
+ T112 T113 T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127
+ T128 T129 T130 T131 T132 T133 T134 T135 T136 T137 T138 T139 T140 T141 T142 T143
+ T144 T145 T146 T147 T148 T149 T150 T151 T152 T153 T154 T155 T156 T157 T158 T159
+ T160 T161 T162 T163 T164 T165 T166 T167 T168 T169 T170 T171 T172 T173 T174 T175
+ T176 T177 T178 T179 T180 T181 T182 T183 T184 T185 T186 T187 T188 T189 T190 T191
+ T192 T193 T194 T195 T196 T197 T198 T199 T200 T201 T202 T203 T204 T205 T206 T207
+ T208 T209 T210 T211 T212 T213 T214 T215 T216 T217 T218 T219 T220 T221 T222 T223
+ T224 T225 T226 T227 T228 T229 T230 T231 T232 T233 T234 T235 T236 T237 T238 T239
+ T240 T241 T242 T243 T244 T245 T246 T247 T248 T249 T250 T251 T252 T253 T254 T255
+ ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7 COL8 COL9 COL10 COL11 COL12 COL13 COL14 COL15
+ DACV mapli_switches
* DACV wire to the buffer input (estimated: ~300 um of Metal2)
RWdacv DACV DACVA 20
CWdacv DACVA VSS 40f
* Reference decoupling at the string's ends, MIM, 2.0 pF each (37 x 37 um, 1.5 fF/um2): holds
* VREFH and VREFL against the tap switches' charge kicks, which reach the ends through at most
* 128 units of the string; with 50 Ohm of source a kick decays in 0.1 ns.
XCrh VREFH VSS cap_cmim w=36.5u l=36.5u
XCrl VREFL VSS cap_cmim w=36.5u l=36.5u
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
