bias_startup: start-up of mapli_bias loaded by mapli_amp

.param tramp=1u
* run on after the ramp: 30 us, three times the 10 us limit
.param tsettle=30u
* fixed maximum step: 20 ns resolves start_us far below the 10 us limit
.param tmaxstep=20n
* design supply current of mapli_bias at 27 C: four IU branches of 2.5 uA plus the
* start-up detector's pull-up (about 0.3 uA)
.param ides27=10.3u

* supply: DC value at {vdd} for the reference operating point, PWL ramp for the transient
Vsup VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
* 0 V source: the bias cell's whole supply current
VIB VDD VDDB 0

Xbias VDDB 0 VBP VBPC VBN VBNC mapli_bias
Xamp VDD 0 INP OUT OUT VBP VBPC VBN VBNC mapli_amp

* amplifier input: 0.3 V through 1 kOhm; output load 100 pF || 25 kOhm
VIN VIN0 0 0.3
RIN VIN0 INP 1k
CL OUT 0 100p
RL OUT 0 25k

* constants for the control section: ramp time and circuit temperature
Vtr NTR 0 {tramp}
Vts NTS 0 {tsettle}
Vtm NTM 0 {tmaxstep}
Vid NID 0 {ides27}
BT NTEMP 0 V=temper

* seed for the reference operating point: the live state near its working values
.nodeset v(VBN)=0.35 v(VBNC)=0.55 v(VBP)={vdd-0.5} v(VBPC)={vdd-0.7}

.control
set num_threads=1
option method=gear reltol=1e-4

* ---- 1. reference operating point ----
op
let iref = i(VIB)
let tramp = v(NTR)
let tsettle = v(NTS)
let tmaxstep = v(NTM)
let tc = v(NTEMP)
* Near weak inversion the cell's current is close to PTAT (IU ~ n VT ln K / R), so the
* design value at the run's temperature is ides27 * T / 300.15 K. Window 0.5x to 2x:
* the four corners and the supply and temperature crossings run so far give 0.93x to 1.15x
* of that value (process and rppd corner), while a loop left at zero draws nA and a wrong
* operating point lands far outside.
let ides = v(NID) * (tc + 273.15) / 300.15
let ratio = iref / ides
echo "bias_startup: Iref $&iref A against design $&ides A (ratio $&ratio)"
if (ratio < 0.5) | (ratio > 2)
  echo "ERROR: bias_startup reference current outside 0.5x-2x of the design value"
  quit 1
end
echo "$&iref" > startup_ref.txt

* ---- 2. supply ramp from zero ----
let tstop = tramp + tsettle
echo "$&tramp" > startup_ramp.txt
tran $&tmaxstep $&tstop 0 $&tmaxstep uic
let ib = i(VIB)
wrdata startup.txt ib
quit 0
.endc

.end
