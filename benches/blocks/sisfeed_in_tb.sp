sisfeed_in block bench
* nodesets: a settled state at ss_cold, CLK high; Newton converges from them at every corner
* step bounded by the clock edges and reltol 1e-4: a 5 ns cap gave the same figures
.include $ROOT/build/netlists/sisfeed_in.spice
.include $ROOT/build/netlists/sisfeed_bias.spice
vdd vdda 0 {vdd}
vmeas vdda vddi 0
vss vss 0 0
* input: common mode VDD/2, 10 Ohm a side
vcmi cmi 0 {vdd/2}
vdp ipx cmi dc 0 ac 1 pwl(0 0 0.5u 0 0.52u 1m 20u 1m)
rsp ipx inp 10
rsn cmi inn 10
* clock: high at t = 0 and in .op, .ac and .noise; first edge at 0.2 us
vclk cks 0 dc {vdd} pulse({vdd} 0 0.2u 5n 5n 0.97156u 1.953125u)
rclk cks clk 1k
* four more corners in each CLK edge: short steps where the clock logic switches (doc/failures.md)
vedge1 edge1 0 pulse(0 1 0.201u 1n 1n 0.97556u 1.953125u)
vedge2 edge2 0 pulse(0 1 0.203u 1n 1n 0.97556u 1.953125u)
* bias cell: IBIN feeds I1, every other output sinks 5 uA from VDD
xb vdda vss ibias ibx vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vcmb sisfeed_bias
vibx vdda ibx 0
vrcm vcmb vcm dc 0 ac 0
x1 vddi vss inp inn clk outp outn ibias vcm sisfeed_in
* load: C1 and S2's bypass-pair gates
xc1 outp outn cap_cmim w=200u l=200u
xl1 vss outp ns ns sg13_hv_pmos w=10u l=2u ng=1
xl2 vss outn ns ns sg13_hv_pmos w=10u l=2u ng=1
xlr vdda ns vss rhigh w=0.5u l=60u
* C1 on its own, to read its value
vcx cx 0 dc 0 ac 1
xcx cx 0 cap_cmim w=200u l=200u
.nodeset v(clk)=3 v(ibias)=2.051758 v(inn)=1.5 v(inp)=1.5 v(ns)=2.44983 v(outn)=1.596763
+ v(outp)=1.596894 v(vcm)=1.586592 v(vcmb)=1.586592 v(x1.ck0b)=1.107091e-10 v(x1.ck1)=3 v(x1.cmx)=0.8948673
+ v(x1.csa)=2.408091 v(x1.csb)=2.400274 v(x1.csc)=2.407976 v(x1.csd)=2.400259 v(x1.e1)=2.95181 v(x1.e2)=2.951802
+ v(x1.f1)=0.0001227162 v(x1.f2)=0.0001227143 v(x1.fa)=0.6450256 v(x1.fb)=0.6450256 v(x1.g1)=1.5 v(x1.g2)=1.5
+ v(x1.ga)=1.539981 v(x1.gb)=1.53998 v(x1.gnn)=1.539981 v(x1.gnp)=1.53998 v(x1.gpn)=0.952461 v(x1.gpp)=0.9524608
+ v(x1.kd1)=2.033282 v(x1.kd2)=2.033303 v(x1.ko)=2.76212 v(x1.kp)=2.017567 v(x1.kr)=1.583477 v(x1.ks1)=0.7212714
+ v(x1.ks2)=0.72117 v(x1.kt)=0.6757019 v(x1.kx)=2.115181 v(x1.ma)=3 v(x1.ma1)=-0.168897 v(x1.mb)=7.682694e-12
+ v(x1.mb1)=3.842631e-12 v(x1.na)=3 v(x1.na1)=3 v(x1.nb)=2.004429e-12 v(x1.nb1)=2.993313 v(x1.nsn)=0.6479148
+ v(x1.nsp)=0.6479148 v(x1.pd1)=3 v(x1.pd1b)=-5.32185e-11 v(x1.pd1d)=2.999999 v(x1.pd2)=5.211885e-11 v(x1.pd2b)=3
+ v(x1.pd2d)=2.849246e-09 v(x1.pi1)=3 v(x1.pi1b)=1.958204e-12 v(x1.pi2)=1.958027e-12 v(x1.pi2b)=3 v(x1.psn)=2.116376
+ v(x1.psp)=2.116376 v(x1.ta)=2.135443 v(x1.tail)=2.223963 v(x1.tb)=2.135443 v(x1.tc)=2.811989 v(x1.vbc)=1.884408
+ v(x1.vbk)=0.9383022 v(x1.vbn)=0.8986135 v(x1.vcmfb)=0.9031686 v(xb.c6)=0.2965636 v(xb.cn)=1.116547 v(xb.dp)=1.893719
+ v(xb.gn)=0.7652067 v(xb.n1)=0.2937606 v(xb.n2)=0.3435278 v(xb.o1)=0.3025573 v(xb.o10)=0.3080293 v(xb.o11)=0.3080293
+ v(xb.o12)=0.3080293 v(xb.o13)=0.3080293 v(xb.o2)=0.3080293 v(xb.o3)=0.3080293 v(xb.o4)=0.3080293 v(xb.o5)=0.3080293
+ v(xb.o6)=0.3080293 v(xb.o7)=0.3080293 v(xb.o8)=0.3080293 v(xb.o9)=0.3080293 v(xb.sr)=0.05529245 v(xb.vc0)=1.596564
+ v(xb.vc1)=0.733403 v(xb.x)=0.011049
.save all @n.x1.xmk13.nsg13_hv_pmos[ids] @n.x1.xmk14.nsg13_hv_pmos[ids] @n.x1.xmk19.nsg13_hv_nmos[ids] @n.x1.xmk20.nsg13_hv_nmos[ids]
.options method=gear reltol=1e-4 itl1=1000
.control
set wr_singlescale
op
let vddv = v(vdda)
set vddval = "$&vddv"
let idd_ua = i(vmeas)*1e6
let vocm = (v(outp)+v(outn))/2
let y1_op = v(outp)-v(outn)
print idd_ua vocm y1_op v(x1.tail) v(x1.tc) v(x1.fa) v(x1.nsp) v(x1.psp) v(x1.gnp) v(x1.gpp) v(x1.vcmfb) v(x1.vbc)
let vcmref = v(vcm)
let ibk = i(vibx)*1e6
echo "idd_ua = $&idd_ua"
echo "vocm = $&vocm"
echo "vcm_ref = $&vcmref"
echo "bias_out_ua = $&ibk"
* --- C1 on its own
ac lin 1 10k 10k
let c1f = mag(i(vcx))/(2*pi*10e3)
let c1_pf = c1f*1e12
echo "c1_pf = $&c1_pf"
set c1s = "$&c1f"
* --- CLK static high; low is its mirror image, and the nodesets are CLK high's
  set st = high
  op
  let y1 = v(outp)-v(outn)
  let clkst = v(clk)
  let ph1 = v(x1.pd1)
  let ph2 = v(x1.pd2)
  let vocm = (v(outp)+v(outn))/2
  echo "clk_$st = $&clkst"
  echo "phase1_$st = $&ph1"
  echo "phase2_$st = $&ph2"
  echo "y1_op_$st = $&y1"
  echo "vocm_$st = $&vocm"
  ac dec 10 1m 100Meg
  let hdb = db(v(outp)-v(outn))
  let hm = mag(v(outp)-v(outn))
  let a01 = hdb[0]
  let a3 = a01-3
  meas ac fpole when hdb=a3 fall=1
  meas ac hm10k find hm at=10e3
  meas ac fu when hdb=0 fall=1
  let ph = 180/pi*cph(v(outp)-v(outn))
  meas ac ph10k find ph at=10e3
  let g1_ms = hm10k*2*3.14159265*10e3*$c1s*1e3
  echo "a01_db_$st = $&a01"
  echo "fpole_hz_$st = $&fpole"
  echo "g1_ms_$st = $&g1_ms"
  echo "phase10k_deg_$st = $&ph10k"
  echo "fu_hz_$st = $&fu"
  set g1s = "$&g1_ms"
* input-referred noise, CLK frozen: total, chopped devices, the rest
  noise v(outp,outn) vdp lin 1 500k 500k 1
  let h2 = (onoise_spectrum/inoise_spectrum)^2
  let pch = 0*h2
  let pch = pch + onoise_n.x1.xm1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xm2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xmn1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn4.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmp1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xmp2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi1n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi1p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi2n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi2p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi3n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi3p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi4n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi4p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsf1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf4.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xst1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst3.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst4.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xma1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xma2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xma3.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xma4.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsg1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg4.nsg13_hv_nmos^2
  let psrc = onoise_rsp^2 + onoise_rsn^2
  let ptot = onoise_spectrum^2
  let en_tot = inoise_spectrum*1e9
  let en_chop = sqrt(pch/h2)*1e9
  let en_src = sqrt(psrc/h2)*1e9
  let en_rest = sqrt(abs(ptot-pch-psrc)/h2)*1e9
  echo "en_total_500k_nv_$st = $&en_tot"
  echo "en_chopped_500k_nv_$st = $&en_chop"
  echo "en_unchopped_500k_nv_$st = $&en_rest"
  echo "en_source_500k_nv_$st = $&en_src"
  noise v(outp,outn) vdp lin 1 1k 1k 1
  let h2 = (onoise_spectrum/inoise_spectrum)^2
  let pch = 0*h2
  let pch = pch + onoise_n.x1.xm1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xm2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xmn1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn4.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmp1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xmp2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi1n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi1p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi2n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi2p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi3n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi3p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi4n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi4p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsf1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf4.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xst1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst3.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst4.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xma1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xma2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xma3.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xma4.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsg1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg4.nsg13_hv_nmos^2
  let psrc = onoise_rsp^2 + onoise_rsn^2
  let ptot = onoise_spectrum^2
  let en_tot = inoise_spectrum*1e9
  let en_chop = sqrt(pch/h2)*1e9
  let en_src = sqrt(psrc/h2)*1e9
  let en_rest = sqrt(abs(ptot-pch-psrc)/h2)*1e9
  echo "en_total_1k_nv_$st = $&en_tot"
  echo "en_chopped_1k_nv_$st = $&en_chop"
  echo "en_unchopped_1k_nv_$st = $&en_rest"
  echo "en_source_1k_nv_$st = $&en_src"
  noise v(outp,outn) vdp lin 1 1 1 1
  let h2 = (onoise_spectrum/inoise_spectrum)^2
  let pch = 0*h2
  let pch = pch + onoise_n.x1.xm1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xm2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xmn1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmn4.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xmp1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xmp2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi1n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi1p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi2n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi2p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi3n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi3p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsi4n.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsi4p.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsf1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsf4.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xst1.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst2.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst3.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xst4.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xma1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xma2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xma3.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xma4.nsg13_hv_pmos^2
  let pch = pch + onoise_n.x1.xsg1.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg2.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg3.nsg13_hv_nmos^2
  let pch = pch + onoise_n.x1.xsg4.nsg13_hv_nmos^2
  let psrc = onoise_rsp^2 + onoise_rsn^2
  let ptot = onoise_spectrum^2
  let en_tot = inoise_spectrum*1e9
  let en_chop = sqrt(pch/h2)*1e9
  let en_src = sqrt(psrc/h2)*1e9
  let en_rest = sqrt(abs(ptot-pch-psrc)/h2)*1e9
  echo "en_total_1hz_nv_$st = $&en_tot"
  echo "en_chopped_1hz_nv_$st = $&en_chop"
  echo "en_unchopped_1hz_nv_$st = $&en_rest"
  echo "en_source_1hz_nv_$st = $&en_src"
* CMFB loop, T = H/(1-H): vrcm's + node is the bias side, so H is minus the output common mode
  alter @vdp[acmag] = 0
  alter @vrcm[acmag] = 1
  ac dec 50 1k 1g
  let hcm = -(v(outp)+v(outn))/2
  let tcm = hcm/(1-hcm)
  let tcmdb = db(tcm)
  let tcmph = 180/pi*cph(tcm)
  meas ac fccm when tcmdb=0 fall=last
  set fcs = "$&fccm"
  meas ac phcm find tcmph at=$fcs
  let pmcm = 180+phcm
  let tcm0 = tcmdb[0]
  let hcm0 = mag(hcm[0])
  echo "cmfb_h_1khz_$st = $&hcm0"
  echo "cmfb_t_1khz_db_$st = $&tcm0"
  echo "fc_cmfb_hz_$st = $&fccm"
  echo "pm_cmfb_deg_$st = $&pmcm"
  alter @vrcm[acmag] = 0
  alter @vdp[acmag] = 1
* --- y1 clamp by a transient (a DC sweep needs an operating point on the clamp); +-2 mV: the knee
alter @vclk[pulse] = [ $vddval $vddval 0.2u 5n 5n 0.97156u 1.953125u ]
alter @vdp[pwl] = [ 0 0 1u 2m 60u 2m 61u 20m 80u 20m 81u -2m 160u -2m 161u -20m 180u -20m ]
tran 100n 180u 0 1u
let y1 = v(outp)-v(outn)
let ik = abs(@n.x1.xmk13.nsg13_hv_pmos[ids])+abs(@n.x1.xmk14.nsg13_hv_pmos[ids])+abs(@n.x1.xmk19.nsg13_hv_nmos[ids])+abs(@n.x1.xmk20.nsg13_hv_nmos[ids])
meas tran y1_p2m find y1 at=59.9u
meas tran y1_p20m find y1 at=79.9u
meas tran y1_m2m find y1 at=159.9u
meas tran y1_m20m find y1 at=179.9u
meas tran y1_p2m_early find y1 at=50u
meas tran ik06 find ik when y1=0.6 rise=1
let knee_drift_mv = (y1_p2m-y1_p2m_early)*1e3
let ik06_na = ik06*1e9
echo "knee_v = $&y1_p2m"
echo "knee_neg_v = $&y1_m2m"
echo "knee_drift_last10us_mv = $&knee_drift_mv"
echo "clamp_y1_at_20mv = $&y1_p20m"
echo "clamp_y1_at_m20mv = $&y1_m20m"
echo "clamp_leak_at_0v6_na = $&ik06_na"
alter @vclk[pulse] = [ $vddval 0 0.2u 5n 5n 0.97156u 1.953125u ]
alter @vdp[pwl] = [ 0 0 0.5u 0 0.52u 1m 20u 1m ]
* --- chopping transient: +1 mV from 0.5 us; overlap and non-overlap at the third CLK edges
tran 2n 8.2u 0 1u
let vcmt = (v(outp)+v(outn))/2
meas tran cm_max max vcmt from=4.0u to=8.0u
meas tran cm_min min vcmt from=4.0u to=8.0u
meas tran fa_max max v(x1.fa) from=4.0u to=8.0u
meas tran fa_min min v(x1.fa) from=4.0u to=8.0u
set cmmax = "$&cm_max"
set cmmin = "$&cm_min"
set famax = "$&fa_max"
set famin = "$&fa_min"
* means on a 2 ns grid, not on the simulator's steps (hundreds of ns between edges)
set tranplot = "$curplot"
linearize v(outp) v(outn) v(inp) v(inn) v(x1.fa)
let y1 = v(outp)-v(outn)
let vcml = (v(outp)+v(outn))/2
let vind = v(inp)-v(inn)
meas tran y1a avg y1 from=1.0u to=2.953125u
meas tran y1b avg y1 from=6.0u to=7.953125u
meas tran cm_mean avg vcml from=4.0u to=8.0u
meas tran fa_mean avg v(x1.fa) from=4.0u to=8.0u
meas tran vin_mean avg vind from=1.0u to=7.953125u
let cm_up = $cmmax - cm_mean
let cm_dn = cm_mean - $cmmin
compose cmv values $&cm_up $&cm_dn
let cm_exc_mv = 1e3*vecmax(cmv)
let fa_up = $famax - fa_mean
let fa_dn = fa_mean - $famin
compose fav values $&fa_up $&fa_dn
let fa_exc_mv = 1e3*vecmax(fav)
let slope_v_per_us = (y1b-y1a)/5
let slope_expected = $g1s*1e-3*vin_mean/$c1s*1e-6
let slope_ratio = slope_v_per_us/slope_expected
echo "y1_mean_1us = $&y1a"
echo "y1_mean_7us = $&y1b"
echo "tran_slope_v_per_us = $&slope_v_per_us"
echo "tran_slope_expected_v_per_us = $&slope_expected"
echo "tran_slope_ratio = $&slope_ratio"
echo "tran_vocm = $&cm_mean"
echo "cm_excursion_mv = $&cm_exc_mv"
echo "fold_excursion_mv = $&fa_exc_mv"
setplot $tranplot
let vh = $vddval/2
set vhs = "$&vh"
meas tran dr1 when v(x1.pd1)=$vhs rise=3
meas tran df2 when v(x1.pd2)=$vhs fall=3
meas tran dr2 when v(x1.pd2)=$vhs rise=3
meas tran df1 when v(x1.pd1)=$vhs fall=3
meas tran br1 when v(x1.pd1b)=$vhs rise=3
meas tran bf2 when v(x1.pd2b)=$vhs fall=3
meas tran br2 when v(x1.pd2b)=$vhs rise=3
meas tran bf1 when v(x1.pd1b)=$vhs fall=3
let ov_n_rise = (df2-dr1)*1e9
let ov_n_fall = (df1-dr2)*1e9
let ov_p_rise = (br2-bf1)*1e9
let ov_p_fall = (br1-bf2)*1e9
compose ovv values $&ov_n_rise $&ov_n_fall $&ov_p_rise $&ov_p_fall
let ov_min = vecmin(ovv)
let ov_max = vecmax(ovv)
meas tran ir1 when v(x1.pi1)=$vhs rise=3
meas tran if2 when v(x1.pi2)=$vhs fall=3
meas tran ir2 when v(x1.pi2)=$vhs rise=3
meas tran if1 when v(x1.pi1)=$vhs fall=3
meas tran jr1 when v(x1.pi1b)=$vhs rise=3
meas tran jf2 when v(x1.pi2b)=$vhs fall=3
meas tran jr2 when v(x1.pi2b)=$vhs rise=3
meas tran jf1 when v(x1.pi1b)=$vhs fall=3
let no_n_rise = (ir1-if2)*1e9
let no_n_fall = (ir2-if1)*1e9
let no_p_rise = (jf1-jr2)*1e9
let no_p_fall = (jf2-jr1)*1e9
compose nov values $&no_n_rise $&no_n_fall $&no_p_rise $&no_p_fall
let no_min = vecmin(nov)
let no_max = vecmax(nov)
echo "overlap_ns: nmos rise $&ov_n_rise fall $&ov_n_fall, pmos rise $&ov_p_rise fall $&ov_p_fall"
echo "overlap_min_ns = $&ov_min"
echo "overlap_max_ns = $&ov_max"
echo "nonoverlap_ns: nmos rise $&no_n_rise fall $&no_n_fall, pmos rise $&no_p_rise fall $&no_p_fall"
echo "nonoverlap_min_ns = $&no_min"
echo "nonoverlap_max_ns = $&no_max"
.endc
.end
