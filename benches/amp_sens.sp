amp_sens: offset of mapli_amp per +1 mV of each device's Vth (R2)
* Typed out by scripts/gen_amp_sens.tcl from cells/mapli_amp.sp; do not edit.
Vdd VDD 0 {vdd}
Xb VDD 0 VBP VBPC VBN VBNC mapli_bias
Vin INP0 0 0.3
Rin INP0 INP 1k
Xa VDD 0 INP OUT OUT VBP VBPC VBN VBNC mapli_amp
CL OUT 0 100p
RL OUT 0 25k
.control
set num_threads=1
op
let o0 = v(OUT) - v(INP)
set o0v = "$&o0"
alter @n.xa.xm101.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m101 = $&s"
alter @n.xa.xm101.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm102.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m102 = $&s"
alter @n.xa.xm102.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm103.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m103 = $&s"
alter @n.xa.xm103.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmsb.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_msb = $&s"
alter @n.xa.xmsb.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmsd.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_msd = $&s"
alter @n.xa.xmsd.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm104.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m104 = $&s"
alter @n.xa.xm104.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm105.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m105 = $&s"
alter @n.xa.xm105.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm106.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m106 = $&s"
alter @n.xa.xm106.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm107.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m107 = $&s"
alter @n.xa.xm107.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm108.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m108 = $&s"
alter @n.xa.xm108.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm109.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m109 = $&s"
alter @n.xa.xm109.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm110.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m110 = $&s"
alter @n.xa.xm110.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm111.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m111 = $&s"
alter @n.xa.xm111.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmrs.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mrs = $&s"
alter @n.xa.xmrs.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmcp.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcp = $&s"
alter @n.xa.xmcp.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmc1.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mc1 = $&s"
alter @n.xa.xmc1.nsg13_lv_pmos[delvto]=0
alter @n.xa.xma.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_ma = $&s"
alter @n.xa.xma.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmc2c.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mc2c = $&s"
alter @n.xa.xmc2c.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmc2.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mc2 = $&s"
alter @n.xa.xmc2.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmcb1.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcb1 = $&s"
alter @n.xa.xmcb1.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmab.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mab = $&s"
alter @n.xa.xmab.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmcb2c.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcb2c = $&s"
alter @n.xa.xmcb2c.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmcb2.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcb2 = $&s"
alter @n.xa.xmcb2.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm200.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m200 = $&s"
alter @n.xa.xm200.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm201.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m201 = $&s"
alter @n.xa.xm201.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm202.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m202 = $&s"
alter @n.xa.xm202.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm203.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m203 = $&s"
alter @n.xa.xm203.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm203c.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m203c = $&s"
alter @n.xa.xm203c.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm401.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m401 = $&s"
alter @n.xa.xm401.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm401c.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m401c = $&s"
alter @n.xa.xm401c.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm402a.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m402a = $&s"
alter @n.xa.xm402a.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm402b.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m402b = $&s"
alter @n.xa.xm402b.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm413.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m413 = $&s"
alter @n.xa.xm413.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm402c.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m402c = $&s"
alter @n.xa.xm402c.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm405.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m405 = $&s"
alter @n.xa.xm405.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm406.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m406 = $&s"
alter @n.xa.xm406.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm407.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m407 = $&s"
alter @n.xa.xm407.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm404.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m404 = $&s"
alter @n.xa.xm404.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm409.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m409 = $&s"
alter @n.xa.xm409.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm410.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m410 = $&s"
alter @n.xa.xm410.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm408.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m408 = $&s"
alter @n.xa.xm408.nsg13_lv_nmos[delvto]=0
alter @n.xa.xm501.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m501 = $&s"
alter @n.xa.xm501.nsg13_lv_pmos[delvto]=0
alter @n.xa.xm301.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_m301 = $&s"
alter @n.xa.xm301.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmg.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mg = $&s"
alter @n.xa.xmg.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmx1.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mx1 = $&s"
alter @n.xa.xmx1.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmx2.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mx2 = $&s"
alter @n.xa.xmx2.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmxs.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mxs = $&s"
alter @n.xa.xmxs.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmq1.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mq1 = $&s"
alter @n.xa.xmq1.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmq2.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mq2 = $&s"
alter @n.xa.xmq2.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmql1.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mql1 = $&s"
alter @n.xa.xmql1.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmql2.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mql2 = $&s"
alter @n.xa.xmql2.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmqt.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mqt = $&s"
alter @n.xa.xmqt.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmcfp.nsg13_lv_pmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcfp = $&s"
alter @n.xa.xmcfp.nsg13_lv_pmos[delvto]=0
alter @n.xa.xmcf1.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcf1 = $&s"
alter @n.xa.xmcf1.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmcf2.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcf2 = $&s"
alter @n.xa.xmcf2.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmcf3.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcf3 = $&s"
alter @n.xa.xmcf3.nsg13_lv_nmos[delvto]=0
alter @n.xa.xmcf4.nsg13_lv_nmos[delvto]=1e-3
op
let s = 1000*(v(OUT) - v(INP) - $o0v)
echo "sens_mcf4 = $&s"
alter @n.xa.xmcf4.nsg13_lv_nmos[delvto]=0
.endc
.end
