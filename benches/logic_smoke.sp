logic_smoke: the synthesised logic on transistors

.param dcode=0 vh=0.5
.param b0={floor(dcode/1)-2*floor(dcode/2)}
.param b1={floor(dcode/2)-2*floor(dcode/4)}
.param b2={floor(dcode/4)-2*floor(dcode/8)}
.param b3={floor(dcode/8)-2*floor(dcode/16)}
.param b4={floor(dcode/16)-2*floor(dcode/32)}
.param b5={floor(dcode/32)-2*floor(dcode/64)}
.param b6={floor(dcode/64)-2*floor(dcode/128)}
.param b7={floor(dcode/128)-2*floor(dcode/256)}

VDDD vddd 0 {vdd}

* ---- Part 1: decoder alone -----------------------------------------------
VA0 a0s 0 {b0*vdd}
VA1 a1s 0 {b1*vdd}
VA2 a2s 0 {b2*vdd}
VA3 a3s 0 {b3*vdd}
VA4 a4s 0 {b4*vdd}
VA5 a5s 0 {b5*vdd}
VA6 a6s 0 {b6*vdd}
VA7 a7s 0 {b7*vdd}
RA0 a0s a0 50
RA1 a1s a1 50
RA2 a2s a2 50
RA3 a3s a3 50
RA4 a4s a4 50
RA5 a5s a5 50
RA6 a6s a6 50
RA7 a7s a7 50
XDEC a0 a1 a2 a3 a4 a5 a6 a7
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ vddd 0 mapli_decoder

* ---- Part 2: register and decoder ----------------------------------------
* CLK rises at 30, 50, 70, 90, 110 ns.
VCLK clks 0 PULSE(0 {vdd} 29.5n 1n 1n 9n 20n)
RCLK clks clk 50
VRST rsts 0 PWL(0 0 15n 0 16n {vdd} 95n {vdd} 96n 0)
RRST rsts rst_n 50
* LD high around the edges at 30 ns and 70 ns only.
VLD lds 0 PWL(0 0 20n 0 21n {vdd} 38n {vdd} 39n 0 60n 0 61n {vdd} 78n {vdd} 79n 0)
RLD lds ld 50
* D: 30 until 44 ns, 255 from 45 to 59 ns, 195 from 60 ns on.
VD0 d0s 0 PWL(0 0 44n 0 45n {vdd} 59n {vdd} 60n {vdd})
VD1 d1s 0 PWL(0 {vdd} 44n {vdd} 45n {vdd} 59n {vdd} 60n {vdd})
VD2 d2s 0 PWL(0 {vdd} 44n {vdd} 45n {vdd} 59n {vdd} 60n 0)
VD3 d3s 0 PWL(0 {vdd} 44n {vdd} 45n {vdd} 59n {vdd} 60n 0)
VD4 d4s 0 PWL(0 {vdd} 44n {vdd} 45n {vdd} 59n {vdd} 60n 0)
VD5 d5s 0 PWL(0 0 44n 0 45n {vdd} 59n {vdd} 60n 0)
VD6 d6s 0 PWL(0 0 44n 0 45n {vdd} 59n {vdd} 60n {vdd})
VD7 d7s 0 PWL(0 0 44n 0 45n {vdd} 59n {vdd} 60n {vdd})
RD0 d0s d0 50
RD1 d1s d1 50
RD2 d2s d2 50
RD3 d3s d3 50
RD4 d4s d4 50
RD5 d5s d5 50
RD6 d6s d6 50
RD7 d7s d7 50
XLOG vddd 0 clk rst_n ld d0 d1 d2 d3 d4 d5 d6 d7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15
+ mapli_logic

* ---- loads: ~20 fF of switch gates and wire on each line --------------------
CR0 r0 0 20f
CR1 r1 0 20f
CR2 r2 0 20f
CR3 r3 0 20f
CR4 r4 0 20f
CR5 r5 0 20f
CR6 r6 0 20f
CR7 r7 0 20f
CR8 r8 0 20f
CR9 r9 0 20f
CR10 r10 0 20f
CR11 r11 0 20f
CR12 r12 0 20f
CR13 r13 0 20f
CR14 r14 0 20f
CR15 r15 0 20f
CC0 c0 0 20f
CC1 c1 0 20f
CC2 c2 0 20f
CC3 c3 0 20f
CC4 c4 0 20f
CC5 c5 0 20f
CC6 c6 0 20f
CC7 c7 0 20f
CC8 c8 0 20f
CC9 c9 0 20f
CC10 c10 0 20f
CC11 c11 0 20f
CC12 c12 0 20f
CC13 c13 0 20f
CC14 c14 0 20f
CC15 c15 0 20f
CQ0 q0 0 20f
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f
CQ4 q4 0 20f
CQ5 q5 0 20f
CQ6 q6 0 20f
CQ7 q7 0 20f
CQ8 q8 0 20f
CQ9 q9 0 20f
CQ10 q10 0 20f
CQ11 q11 0 20f
CQ12 q12 0 20f
CQ13 q13 0 20f
CQ14 q14 0 20f
CQ15 q15 0 20f
CK0 k0 0 20f
CK1 k1 0 20f
CK2 k2 0 20f
CK3 k3 0 20f
CK4 k4 0 20f
CK5 k5 0 20f
CK6 k6 0 20f
CK7 k7 0 20f
CK8 k8 0 20f
CK9 k9 0 20f
CK10 k10 0 20f
CK11 k11 0 20f
CK12 k12 0 20f
CK13 k13 0 20f
CK14 k14 0 20f
CK15 k15 0 20f

.control
set num_threads=1
option method=gear reltol=1e-4
set noaskquit

* ---- Part 1: DC codes, each op its own plot (shell variables carry counts) --
set dcfail = 0
set ndc = 0
foreach code 0 1 14 15 16 17 30 31 100 127 128 170 195 238 240 255
  alterparam dcode = $code
  reset
  op
  let rexp = floor($code / 16)
  let jj = $code - 16 * rexp
  let cexp = jj
  if rexp - 2 * floor(rexp / 2) gt 0.5
    let cexp = 15 - jj
  end
  let hi = 0.8 * v(vddd)
  let lo = 0.2 * v(vddd)
  set bad = 0
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = (rexp eq $i)
    let okr = ((want gt 0.5) & (v(r$i) gt hi)) | ((want lt 0.5) & (v(r$i) lt lo))
    if okr lt 0.5
      let nb = $bad + 1
      set bad = "$&nb"
    end
    let want = (cexp eq $i)
    let okc = ((want gt 0.5) & (v(c$i) gt hi)) | ((want lt 0.5) & (v(c$i) lt lo))
    if okc lt 0.5
      let nb = $bad + 1
      set bad = "$&nb"
    end
  end
  echo "dc code $code: expect row $&rexp column line $&cexp, $bad lines wrong"
  let nf = $dcfail + $bad
  set dcfail = "$&nf"
  let nn = $ndc + 1
  set ndc = "$&nn"
end
echo "smoke_dc_codes = $ndc"
echo "smoke_dc_failures = $dcfail"

* ---- Part 2: clocked register ----------------------------------------------
alterparam dcode = 0
reset
tran 0.1n 120n
let hi = 0.8 * v(vddd)[0]
let lo = 0.2 * v(vddd)[0]
set tfail = 0
* checks: sample time, expected row, expected column line
compose tchk values 25n 45n 65n 85n 105n
compose rchk values 0 1 1 12 0
compose cchk values 0 1 1 3 0
foreach n 0 1 2 3 4
  let tt = tchk[$n]
  let idx = floor(mean(time lt tt) * length(time))
  set ix = "$&idx"
  set bad = 0
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = (rchk[$n] eq $i)
    let got = v(q$i)[$ix]
    let okr = ((want gt 0.5) & (got gt hi)) | ((want lt 0.5) & (got lt lo))
    if okr lt 0.5
      let nb = $bad + 1
      set bad = "$&nb"
    end
    let want = (cchk[$n] eq $i)
    let got = v(k$i)[$ix]
    let okc = ((want gt 0.5) & (got gt hi)) | ((want lt 0.5) & (got lt lo))
    if okc lt 0.5
      let nb = $bad + 1
      set bad = "$&nb"
    end
  end
  let tns = time[$ix] * 1e9
  let re = rchk[$n]
  let ce = cchk[$n]
  echo "tran at $&tns ns: expect row $&re column line $&ce, $bad lines wrong"
  let nf = $tfail + $bad
  set tfail = "$&nf"
end
echo "smoke_tran_checks = 5"
echo "smoke_tran_failures = $tfail"
.endc
.end
