sisfeed_int_tb: gm-C integrators I2 (sisfeed_int2) and I3 (sisfeed_int) with their summers
* the bias follows rhigh and VDD, unlike sisfeed_bias's: corner figures scale with bias_port_ua
* at ss_cold the operating point comes from the transient fallback (see run.log)
.include $ROOT/build/netlists/sisfeed_sum.spice
.include $ROOT/build/netlists/sisfeed_sum2.spice
.include $ROOT/build/netlists/sisfeed_gmc.spice
.include $ROOT/spice/sisfeed_int.spice

* C_k of 20 pF (cside 116 um), the smallest of 20-70 pF: the worst own pole
.param cs=116
.param ck={1.5e-15*cs*cs + 4e-17*4*cs}

VDD vdd 0 {vdd}
* One ammeter per block supply.
VI2 vdd vdd2 0
VI3 vdd vdd3 0
VIL vdd vddl 0
VS2 vdd vdds2 0
VG2 vdd vddg2 0
VS3 vdd vdds3 0
VG3 vdd vddg3 0

* Bias: 5 uA reference (rhigh 500 kOhm from VDD into an NMOS diode), 5 uA mirrored to each port.
XRB vdd nbr 0 rhigh w=0.5e-6 l=152e-6 m=1 b=0
XMBR nbr nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB1 ibt2 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB2 ibb2 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB3 ibg2 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB4 ibt3 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB5 ibb3 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB6 ibg3 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB7 ibtl nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB8 ibbl nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB9 ibtc2 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB10 ibbc2 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB11 ibgc2 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB12 ibtc3 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB13 ibbc3 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XB14 ibgc3 nbr 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* VCM: 1.5 V through 10 kOhm.
VVCM vcms 0 1.5
XRV vcms vcm 0 rhigh w=1e-6 l=7e-6 m=1 b=0

* e = EP-EN: source common mode VDD/2, differential part vd, 0.1 kOhm a side.
Vcmi cmi 0 {vdd/2}
Vd dsrc 0 dc 0 ac 1 pwl(0 0 400u 0 500u -0.03)
EEP eps cmi dsrc 0 0.5
EEN ens cmi dsrc 0 -0.5
XREP eps ep 0 rsil w=2e-6 l=28e-6 m=1 b=0
XREN ens en 0 rsil w=2e-6 l=28e-6 m=1 b=0

* I1 stand-in at I2's bypass inputs: VCM plus differential vb, 10 kOhm a side.
Vcmb cmb 0 1.5
Vb dsb 0 dc 0 ac 0 pwl(0 0 10u 0 11u 1 40u 1 41u -1 70u -1 71u 0 100u 0 101u -1.5 400u 1.5 401u 1 500u 1)
EBP bps cmb dsb 0 0.5
EBN bns cmb dsb 0 -0.5
XRBP bps b2p 0 rhigh w=1e-6 l=7e-6 m=1 b=0
XRBN bns b2n 0 rhigh w=1e-6 l=7e-6 m=1 b=0

* the chain's own e and I1 stand-in: the copies' DC sweeps leave it (140 dB from e to y3) at rest
Vdc dsrcc 0 dc 0 ac 1
EEPC epsc cmi dsrcc 0 0.5
EENC ensc cmi dsrcc 0 -0.5
XREPC epsc epc 0 rsil w=2e-6 l=28e-6 m=1 b=0
XRENC ensc enc 0 rsil w=2e-6 l=28e-6 m=1 b=0
Vbc dsbc 0 dc 0 ac 0 pwl(0 0 10u 0 11u 1 40u 1 41u -1 70u -1 71u 0)
EBPC bpsc cmb dsbc 0 0.5
EBNC bnsc cmb dsbc 0 -0.5
XRBPC bpsc b2pc 0 rhigh w=1e-6 l=7e-6 m=1 b=0
XRBNC bnsc b2nc 0 rhigh w=1e-6 l=7e-6 m=1 b=0

* The chain: I2, I3, and the S4 stand-in loading I3.
XI2 vdd2 0 epc enc b2pc b2nc y2p y2n ibt2 ibb2 ibg2 vcm sisfeed_int2 cside={cs}
XI3 vdd3 0 epc enc y2p y2n y3p y3n ibt3 ibb3 ibg3 vcm sisfeed_int cside={cs}
XL vddl 0 epc enc y3p y3n lop lon ibtl ibbl sisfeed_sum
XLDP lop lop 0 0 sg13_hv_nmos w=16u l=2u ng=2 m=1
XLDN lon lon 0 0 sg13_hv_nmos w=16u l=2u ng=2 m=1

* Copy of I2 with ammeters, bypass from the same I1 stand-in.
XS2C vdds2 0 ep en b2p b2n a2p a2n ibtc2 ibbc2 sisfeed_sum2
VA2P a2p f2p 0
VA2N a2n f2n 0
XG2C vddg2 0 f2p f2n o2p o2n ibgc2 vcm sisfeed_gmc
XC2C o2p o2n cap_cmim w={cs*1e-6} l={cs*1e-6}

* Copy of I3 with ammeters, bypass from its own source (VCM plus vb3, 10 kOhm a side).
Vb3 dsb3 0 dc 0 ac 0 pwl(0 0 10u 0 11u 0.6 40u 0.6 41u -0.6 70u -0.6 71u 0 100u 0 101u -0.8 400u 0.8 401u 0.6 500u 0.6)
EB3P b3ps cmb dsb3 0 0.5
EB3N b3ns cmb dsb3 0 -0.5
XRB3P b3ps b3p 0 rhigh w=1e-6 l=7e-6 m=1 b=0
XRB3N b3ns b3n 0 rhigh w=1e-6 l=7e-6 m=1 b=0
XS3C vdds3 0 ep en b3p b3n a3p a3n ibtc3 ibbc3 sisfeed_sum
VA3P a3p f3p 0
VA3N a3n f3n 0
XG3C vddg3 0 f3p f3n o3p o3n ibgc3 vcm sisfeed_gmc
XC3C o3p o3n cap_cmim w={cs*1e-6} l={cs*1e-6}

.options method=gear reltol=1e-4
.nodeset v(y2p)=1.5 v(y2n)=1.5 v(y3p)=1.5 v(y3n)=1.5 v(o2p)=1.5 v(o2n)=1.5 v(o3p)=1.5 v(o3n)=1.5
.nodeset v(f2p)=0.5 v(f2n)=0.5 v(f3p)=0.5 v(f3n)=0.5
.save all @n.xg2c.xmcl1.nsg13_hv_nmos[ids] @n.xg2c.xpcl1.nsg13_hv_pmos[ids]
.save @n.xg3c.xmcl1.nsg13_hv_nmos[ids] @n.xg3c.xpcl1.nsg13_hv_pmos[ids] @n.xb1.nsg13_hv_nmos[ids]
.control
set noaskquit
* C_k of the bench (cap_cmim: 1.5 fF/um2 and 40 aF/um of edge)
let ck = 1.5e-15*116*116 + 4e-17*4*116
set ckv = $&ck
echo "ck_pf = $&ck"
* ---- operating point: abstol 0.1 nA, since at 1 pA Newton does not converge through 140 dB
option reltol=1e-3 abstol=1e-10 itl1=300 gminsteps=50
op
let ycm2 = (v(y2p)+v(y2n))/2
let ycm3 = (v(y3p)+v(y3n))/2
let yd2 = v(y2p)-v(y2n)
let yd3 = v(y3p)-v(y3n)
let ocm2 = (v(o2p)+v(o2n))/2
let ocm3 = (v(o3p)+v(o3n))/2
let fold2 = v(f2p)
let fold3 = v(f3p)
let i_int2 = i(VI2)*1e6
let i_int3 = i(VI3)*1e6
let i_sum2 = i(VS2)*1e6
let i_gmc2 = i(VG2)*1e6
let i_sum3 = i(VS3)*1e6
let i_gmc3 = i(VG3)*1e6
let iop2 = i(VA2P)*1e6
let iop3 = i(VA3P)*1e6
let iport = @n.xb1.nsg13_hv_nmos[ids]*1e6
echo "bias_port_ua = $&iport"
echo "outcm_chain_i2_v = $&ycm2"
echo "outcm_chain_i3_v = $&ycm3"
echo "outcm_copy_i2_v = $&ocm2"
echo "outcm_copy_i3_v = $&ocm3"
echo "outdiff_chain_i2_v = $&yd2"
echo "outdiff_chain_i3_v = $&yd3"
echo "fold_i2_v = $&fold2"
echo "fold_i3_v = $&fold3"
echo "supply_int2_ua = $&i_int2"
echo "supply_int3_ua = $&i_int3"
echo "supply_sum2_ua = $&i_sum2"
echo "supply_gmc_i2_ua = $&i_gmc2"
echo "supply_sum3_ua = $&i_sum3"
echo "supply_gmc_i3_ua = $&i_gmc3"
echo "sum2_iop_ua = $&iop2"
echo "sum3_iop_ua = $&iop3"
* ---- small-signal: gt = |I_OP - I_ON|/|EP - EN| at 1 kHz (ammeters of the copies); own pole,
* DC gain and unity frequency of the copies and of the chain's I2
ac dec 20 0.01 100meg
let h2db = db(v(o2p)-v(o2n))
let h3db = db(v(o3p)-v(o3n))
let hy2db = db(v(y2p)-v(y2n))
let gtv2 = mag(i(VA2P)-i(VA2N))
let gtv3 = mag(i(VA3P)-i(VA3N))
meas ac gt2 find gtv2 at=1k
meas ac gt3 find gtv3 at=1k
meas ac a0_i2_db find h2db at=0.01
meas ac a0_i3_db find h3db at=0.01
let t2 = a0_i2_db - 3
let t3 = a0_i3_db - 3
meas ac pole_i2_hz when h2db=t2 fall=1
meas ac pole_i3_hz when h3db=t3 fall=1
meas ac fu_i2_hz when h2db=0 fall=1
meas ac fu_i3_hz when h3db=0 fall=1
meas ac fu_chain_i2_hz when hy2db=0 fall=1
set gt2v = $&gt2
set gt3v = $&gt3
let gt2us = gt2*1e6
let gt3us = gt3*1e6
echo "gt_sum2_us = $&gt2us"
echo "gt_sum3_us = $&gt3us"
let fc2 = gt2/(4*3.14159265*ck)
let fc3 = gt3/(4*3.14159265*ck)
echo "fu_calc_gt_over_4pi_ck_i2_hz = $&fc2"
echo "fu_calc_gt_over_4pi_ck_i3_hz = $&fc3"
* bypass transconductance gb at 1 kHz
alter Vd ac = 0
alter Vdc ac = 0
alter Vb ac = 1
alter Vb3 ac = 1
ac dec 1 100 10k
let gbv2 = mag(i(VA2P)-i(VA2N))
let gbv3 = mag(i(VA3P)-i(VA3N))
meas ac gb2 find gbv2 at=1k
meas ac gb3 find gbv3 at=1k
set gb2v = $&gb2
set gb3v = $&gb3
let gb2us = gb2*1e6
let gb3us = gb3*1e6
let ratio2 = gb2/$gt2v
let ratio3 = gb3/$gt3v
let inv2 = $gt2v/gb2
let inv3 = $gt3v/gb3
echo "gb_sum2_us = $&gb2us"
echo "gb_sum3_us = $&gb3us"
echo "gb_over_gt_sum2 = $&ratio2"
echo "gb_over_gt_sum3 = $&ratio3"
echo "gt_over_gb_sum2 = $&inv2"
echo "gt_over_gb_sum3 = $&inv3"
* ---- transient: bypass overdriven (0-100 us), bypass ramps (100-400 us), e ramps (400-500 us)
tran 0.1u 500u
let idt2 = (i(VA2P)-i(VA2N))*1e6
let idt3 = (i(VA3P)-i(VA3N))*1e6
let ot2 = v(o2p)-v(o2n)
let ot3 = v(o3p)-v(o3n)
let yt2 = v(y2p)-v(y2n)
let yt3 = v(y3p)-v(y3n)
let icl2 = @n.xg2c.xmcl1.nsg13_hv_nmos[ids] + @n.xg2c.xpcl1.nsg13_hv_pmos[ids]
let icl3 = @n.xg3c.xmcl1.nsg13_hv_nmos[ids] + @n.xg3c.xpcl1.nsg13_hv_pmos[ids]
meas tran ib_sat_sum2_pos_ua max idt2 from=12u to=40u
meas tran ib_sat_sum2_neg_ua min idt2 from=42u to=70u
meas tran ib_sat_sum3_pos_ua max idt3 from=12u to=40u
meas tran ib_sat_sum3_neg_ua min idt3 from=42u to=70u
meas tran clamp_i2_pos_v find ot2 at=39u
meas tran clamp_i2_neg_v find ot2 at=69u
meas tran clamp_i3_pos_v find ot3 at=39u
meas tran clamp_i3_neg_v find ot3 at=69u
meas tran clamp_chain_y2_pos_v find yt2 at=39u
meas tran clamp_chain_y2_neg_v find yt2 at=69u
meas tran clamp_chain_y3_pos_v find yt3 at=39u
meas tran clamp_chain_y3_neg_v find yt3 at=69u
meas tran tr_ramp_i2_t1 when ot2=0.05 rise=1
meas tran tr_ramp_i2_t2 when ot2=0.15 rise=1
meas tran clamp_current_at_0v1_i2 find icl2 when ot2=0.1 rise=1
meas tran clamp_current_at_0v1_i3 find icl3 when ot3=0.1 rise=1
let lk2 = clamp_current_at_0v1_i2*1e9
let lk3 = clamp_current_at_0v1_i3*1e9
echo "clamp_current_at_0v1_i2_na = $&lk2"
echo "clamp_current_at_0v1_i3_na = $&lk3"
let slew2 = 0.1/(tr_ramp_i2_t2 - tr_ramp_i2_t1)/1e6
let slewc2 = ib_sat_sum2_pos_ua*1e-6/(2*ck)/1e6
echo "ramp_i2_v_per_us = $&slew2"
echo "ramp_calc_ib_over_2ck_v_per_us = $&slewc2"
* linear range: largest |vb| up to which I_OP - I_ON stays within 10 % of gb x vb
let vbt = v(dsb)
let vbt3 = v(dsb3)
let tt = time
let n = length(tt)
let k = 0
let lin2p = 0
let lin2n = 0
let lin3p = 0
let lin3n = 0
let ok2p = 1
let ok2n = 1
let ok3p = 1
let ok3n = 1
while k < n
  if (tt[k] > 101u) & (tt[k] < 400u)
    let er2 = abs(idt2[k]*1e-6 - $gb2v*vbt[k]) - 0.1*abs($gb2v*vbt[k])
    let er3 = abs(idt3[k]*1e-6 - $gb3v*vbt3[k]) - 0.1*abs($gb3v*vbt3[k])
    if (vbt[k] < 0) & (er2 < 0) & (lin2n = 0)
      let lin2n = vbt[k]
    end
    if (vbt[k] > 0) & (er2 < 0) & (ok2p = 1)
      let lin2p = vbt[k]
    end
    if (vbt[k] > 0.02) & (er2 > 0)
      let ok2p = 0
    end
    if (vbt3[k] < 0) & (er3 < 0) & (lin3n = 0)
      let lin3n = vbt3[k]
    end
    if (vbt3[k] > 0) & (er3 < 0) & (ok3p = 1)
      let lin3p = vbt3[k]
    end
    if (vbt3[k] > 0.02) & (er3 > 0)
      let ok3p = 0
    end
  end
  let k = k + 1
end
echo "bypass_linear_10pct_sum2_pos_v = $&lin2p"
echo "bypass_linear_10pct_sum2_neg_v = $&lin2n"
echo "bypass_linear_10pct_sum3_pos_v = $&lin3p"
echo "bypass_linear_10pct_sum3_neg_v = $&lin3n"
* e that cancels the saturated bypass pair (current through zero)
meas tran e_cancel2 find v(dsrc) when idt2=0 cross=1 from=401u to=500u
meas tran e_cancel3 find v(dsrc) when idt3=0 cross=1 from=401u to=500u
let ec2mv = e_cancel2*1e3
let ec3mv = e_cancel3*1e3
echo "e_cancel_saturated_bypass_sum2_mv = $&ec2mv"
echo "e_cancel_saturated_bypass_sum3_mv = $&ec3mv"
.endc
.end
