* ripple: disturbance of sisfeed_in's differential output y1 by supply ripple (stretch row ripple)
* rs 61 Ohm, the network's 63.2 Ohm || 2 kOhm: with 0.1 Ohm the run stopped (timestep too small)
.param fchop=512k rs=61 tclk=5n c1side=265
* VDD: dc {vdd} for the operating point; the pulse has no swing in the reference run
Vdd vdd 0 dc {vdd} pulse({vdd} {vdd} 0 1n 1n 49n 100n)
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
Vclk clks 0 pulse({vdd} 0 0.2u {tclk} {tclk} {0.5/fchop-tclk} {1/fchop})
Rclk clks clk 1k
xb vdd 0 ibias ibx vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vcm sisfeed_bias
vibx vdd ibx 0
x1 vdd 0 vip vin clk y1p y1n ibias vcm sisfeed_in
xc1 y1p y1n cap_cmim w={c1side*1e-6} l={c1side*1e-6}
xlp 0 y1p ls ls sg13_hv_pmos w=2u l=4u ng=1
xln 0 y1n ls ls sg13_hv_pmos w=2u l=4u ng=1
xlr vdd ls 0 rhigh w=0.5u l=60u
.nodeset v(clk)=3 v(ibias)=2.051758 v(vin)=1.5 v(vip)=1.5 v(ls)=2.44983 v(y1n)=1.596763
+ v(y1p)=1.596894 v(vcm)=1.586592 v(x1.ck0b)=1.107091e-10 v(x1.ck1)=3 v(x1.cmx)=0.8948673 v(x1.csa)=2.408091
+ v(x1.csb)=2.400274 v(x1.csc)=2.407976 v(x1.csd)=2.400259 v(x1.e1)=2.95181 v(x1.e2)=2.951802 v(x1.f1)=0.0001227162
+ v(x1.f2)=0.0001227143 v(x1.fa)=0.6450256 v(x1.fb)=0.6450256 v(x1.g1)=1.5 v(x1.g2)=1.5 v(x1.ga)=1.539981
+ v(x1.gb)=1.53998 v(x1.gnn)=1.539981 v(x1.gnp)=1.53998 v(x1.gpn)=0.952461 v(x1.gpp)=0.9524608 v(x1.kd1)=2.033282
+ v(x1.kd2)=2.033303 v(x1.ko)=2.76212 v(x1.kp)=2.017567 v(x1.kr)=1.583477 v(x1.ks1)=0.7212714 v(x1.ks2)=0.72117
+ v(x1.kt)=0.6757019 v(x1.kx)=2.115181 v(x1.ma)=3 v(x1.ma1)=-0.168897 v(x1.mb)=7.682694e-12 v(x1.mb1)=3.842631e-12
+ v(x1.na)=3 v(x1.na1)=3 v(x1.nb)=2.004429e-12 v(x1.nb1)=2.993313 v(x1.nsn)=0.6479148 v(x1.nsp)=0.6479148
+ v(x1.pd1)=3 v(x1.pd1b)=-5.32185e-11 v(x1.pd1d)=2.999999 v(x1.pd2)=5.211885e-11 v(x1.pd2b)=3 v(x1.pd2d)=2.849246e-09
+ v(x1.pi1)=3 v(x1.pi1b)=1.958204e-12 v(x1.pi2)=1.958027e-12 v(x1.pi2b)=3 v(x1.psn)=2.116376 v(x1.psp)=2.116376
+ v(x1.ta)=2.135443 v(x1.tail)=2.223963 v(x1.tb)=2.135443 v(x1.tc)=2.811989 v(x1.vbc)=1.884408 v(x1.vbk)=0.9383022
+ v(x1.vbn)=0.8986135 v(x1.vcmfb)=0.9031686 v(xb.c6)=0.2965636 v(xb.cn)=1.116547 v(xb.dp)=1.893719 v(xb.gn)=0.7652067
+ v(xb.n1)=0.2937606 v(xb.n2)=0.3435278 v(xb.o1)=0.3025573 v(xb.o10)=0.3080293 v(xb.o11)=0.3080293 v(xb.o12)=0.3080293
+ v(xb.o13)=0.3080293 v(xb.o2)=0.3080293 v(xb.o3)=0.3080293 v(xb.o4)=0.3080293 v(xb.o5)=0.3080293 v(xb.o6)=0.3080293
+ v(xb.o7)=0.3080293 v(xb.o8)=0.3080293 v(xb.o9)=0.3080293 v(xb.sr)=0.05529245 v(xb.vc0)=1.596564 v(xb.vc1)=0.733403
+ v(xb.x)=0.011049
.options method=gear reltol=1e-4 itl1=1000
.save y1p y1n vdd v(x1.pd1) v(x1.pd2) v(x1.pd1b) v(x1.pd2b) v(x1.pi1) v(x1.pi2) v(x1.pi1b) v(x1.pi2b)
.control
set wr_singlescale
tran 2n 60u 0 1u
* the demodulators' overlap and the input chopper's non-overlap at the third CLK edges
let vh = v(vdd)[0]/2
set vhs = "$&vh"
meas tran dr1 when v(x1.pd1)=$vhs rise=3
meas tran df2 when v(x1.pd2)=$vhs fall=3
meas tran dr2 when v(x1.pd2)=$vhs rise=3
meas tran df1 when v(x1.pd1)=$vhs fall=3
meas tran br1 when v(x1.pd1b)=$vhs rise=3
meas tran bf2 when v(x1.pd2b)=$vhs fall=3
meas tran br2 when v(x1.pd2b)=$vhs rise=3
meas tran bf1 when v(x1.pd1b)=$vhs fall=3
meas tran ir1 when v(x1.pi1)=$vhs rise=3
meas tran if2 when v(x1.pi2)=$vhs fall=3
meas tran ir2 when v(x1.pi2)=$vhs rise=3
meas tran if1 when v(x1.pi1)=$vhs fall=3
meas tran jr1 when v(x1.pi1b)=$vhs rise=3
meas tran jf2 when v(x1.pi2b)=$vhs fall=3
meas tran jr2 when v(x1.pi2b)=$vhs rise=3
meas tran jf1 when v(x1.pi1b)=$vhs fall=3
let ov1 = df2-dr1
let ov2 = df1-dr2
let ov3 = br2-bf1
let ov4 = br1-bf2
let no1 = ir1-if2
let no2 = ir2-if1
let no3 = jf1-jr2
let no4 = jf2-jr1
compose ovv values $&ov1 $&ov2 $&ov3 $&ov4
compose nov values $&no1 $&no2 $&no3 $&no4
let overlap_min = 1e9*vecmin(ovv)
let nonoverlap_min = 1e9*vecmin(nov)
echo "overlap_min_ns = $&overlap_min"
echo "nonoverlap_min_ns = $&nonoverlap_min"
let vlo = v(vdd)[0] - 0.025
let vhi = v(vdd)[0] + 0.025
set vlos = "$&vlo"
set vhis = "$&vhi"
linearize v(y1p) v(y1n)
let y1ref = v(y1p)-v(y1n)
set refplot = "$curplot"
alter @vdd[pulse] = [ $vlos $vhis 0 1n 1n 49n 100n ]
tran 2n 60u 0 1u
meas tran vdd_pp pp v(vdd) from=40u to=41u
let rpp = vdd_pp*1e3
echo "ripple_pp_mv = $&rpp"
linearize v(y1p) v(y1n)
* less the difference at t = 0: the runs' operating points agree on y1 only to Newton's tolerance
let d0 = (v(y1p)-v(y1n)) - {$refplot}.y1ref
let d = d0 - d0[0]
meas tran dmax max d from=40u to=60u
meas tran dmin min d from=40u to=60u
let vout = 1e6*vecmax(abs(d[20000,29999]))
let dstart_uv = 1e6*d0[0]
echo "start_difference_uv = $&dstart_uv"
echo "vout_uv = $&vout"
.endc
.end
