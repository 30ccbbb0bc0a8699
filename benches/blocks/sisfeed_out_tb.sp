sisfeed_out block bench
* each output: the ADC's filter, and 2 kOhm to a virtual-ground stand-in behind 63.2 Ohm
.include $ROOT/build/netlists/sisfeed_bias.spice
.include $ROOT/build/netlists/sisfeed_sum.spice
.include $ROOT/build/netlists/sisfeed_out.spice
.param vstep=0.3
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vss vss 0 0
xb vdd vss ibin ibias ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcmb sisfeed_bias
* unused bias ports: diode-connected PMOS loads as their receivers
.subckt rx port vdd
xp port port vdd vdd sg13_hv_pmos w=10u l=2u ng=2
.ends
xl1 ibin vdd rx
xl3 ibt2 vdd rx
xl4 ibb2 vdd rx
xl5 ibg2 vdd rx
xl6 ibt3 vdd rx
xl7 ibb3 vdd rx
xl8 ibg3 vdd rx
xl9 ibt4 vdd rx
xl10 ibb4 vdd rx
xl11 ibg4 vdd rx
* VCM reaches I5 through a 0 V source that carries the AC stimulus of the CMFB measurement
vcmac vcmb vcm dc 0 ac 0
* --- S5: cells/sisfeed_sum, tails from IBT5 / IBB5 of sisfeed_bias
xs vdd vss tp tn bp bn ip in ibt5 ibb5 sisfeed_sum
vtp tps 0 dc {vdd/2} ac 0.5 pwl(0 {vdd/2} 2u {vdd/2} 2.02u {vdd/2+vstep/2} 22u {vdd/2+vstep/2} 22.02u {vdd/2-vstep/2})
vtn tns 0 dc {vdd/2} ac -0.5 pwl(0 {vdd/2} 2u {vdd/2} 2.02u {vdd/2-vstep/2} 22u {vdd/2-vstep/2} 22.02u {vdd/2+vstep/2})
xrtp tps tp vss rsil w=10e-6 l=14e-6
xrtn tns tn vss rsil w=10e-6 l=14e-6
vbb bbs 0 {vdd/2}
xrbp bbs bp vss rsil w=10e-6 l=14e-6
xrbn bbs bn vss rsil w=10e-6 l=14e-6
* --- I5
xo vddo vss ip in outp outn ibias vcm sisfeed_out
* --- loads, through 0 V ammeters
vmp outp lp 0
vmn outn ln 0
* the ADC's own filter, 500 Ohm + 20 nF a side, not rsil (670 Ohm at ss_hot)
Rlp lp cp 500
Clp cp vss 20n
Rln ln cn 500
Cln cn vss 20n
xrfp lp vgp vss rsil w=10e-6 l=2840e-6
xrfn ln vgn vss rsil w=10e-6 l=2840e-6
vvg vgs 0 {vdd/2}
xrgp vgs vgp vss rsil w=10e-6 l=90e-6
xrgn vgs vgn vss rsil w=10e-6 l=90e-6
.nodeset v(xo.gpa)=2.4 v(xo.gpb)=2.4 v(xo.gna)=0.75 v(xo.gnb)=0.75 v(ip)=0.3 v(in)=0.3 v(outp)=1.5 v(outn)=1.5
.options method=gear reltol=1e-4
.control
op
let iq_ua = -i(vddo)*1e6
let vcm_out = (v(outp)+v(outn))/2
let vcm_in = v(vcm)
let vdiff_mv = (v(outp)-v(outn))*1000
let v_ip = v(ip)
print iq_ua vcm_out vcm_in vdiff_mv v_ip
let ipout_p_ua = @n.xo.xmpob.nsg13_hv_pmos[ids]*1e6
let inout_p_ua = @n.xo.xmnob.nsg13_hv_nmos[ids]*1e6
let ipout_n_ua = @n.xo.xmpoa.nsg13_hv_pmos[ids]*1e6
let inout_n_ua = @n.xo.xmnoa.nsg13_hv_nmos[ids]*1e6
let gm2_ms = (@n.xo.xmpoa.nsg13_hv_pmos[gm]+@n.xo.xmnoa.nsg13_hv_nmos[gm])*1e3
let gm2rl = gm2_ms*1e-3*410
let gt5_us = @n.xs.xmtn.nsg13_hv_pmos[gm]*1e6
let is5_ua = @n.xs.xmtn.nsg13_hv_pmos[ids]*1e6
print ipout_p_ua inout_p_ua ipout_n_ua inout_n_ua gm2_ms gm2rl gt5_us is5_ua
* expected unity-gain frequency of S5+I5: gt5/(2 pi Cm) gm2 RL/(1 + gm2 RL), Cm = 2.7 pF a side
let f5_expect_hz = gt5_us*1e-6/(2*pi*2.7e-12)*gm2rl/(1+gm2rl)
print f5_expect_hz
print v(xo.gpa) v(xo.gna) v(xo.ta) v(xo.c3) v(xo.vfp) v(xo.vfn)
* differential open-loop response of S5+I5 into the load
ac dec 20 10 1g
let h = (v(outp)-v(outn))/(v(tp)-v(tn))
let hdb = db(h)
let hph = 180/pi*cph(h)
meas ac f_u_hz when hdb=0
meas ac ph_u_deg find hph when hdb=0
meas ac ph_20meg_deg find hph at=20e6
let pm_diff_deg = 180 + ph_u_deg
let ph_extra_20meg_deg = ph_20meg_deg + 90
print pm_diff_deg ph_extra_20meg_deg
let a_lf_db = hdb[0]
print a_lf_db
* output CMFB loop: H from the VCM port to the output CM, T = H/(1-H)
alter @vtp[acmag]=0
alter @vtn[acmag]=0
alter @vcmac[acmag]=1
ac dec 40 10 1g
let hc = ((v(outp)+v(outn))/2)/v(vcm)
let t = hc/(1-hc)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac f_cmfb_hz when tdb=0
meas ac ph_cmfb_deg find tph when tdb=0
let pm_cmfb_deg = 180 + ph_cmfb_deg
let t_lf_db = tdb[0]
print pm_cmfb_deg t_lf_db
* peak output currents with the input overdriven: +vstep at 2 us, -vstep at 22 us
tran 10n 42u
meas tran isrc_p max i(vmp) from=2u to=42u
meas tran isnk_p min i(vmp) from=2u to=42u
meas tran isrc_n max i(vmn) from=2u to=42u
meas tran isnk_n min i(vmn) from=2u to=42u
let isource_p_ma = isrc_p*1000
let isink_p_ma = -isnk_p*1000
let isource_n_ma = isrc_n*1000
let isink_n_ma = -isnk_n*1000
print isource_p_ma isink_p_ma isource_n_ma isink_n_ma
meas tran vop_max max v(outp) from=2u to=42u
meas tran vop_min min v(outp) from=2u to=42u
.endc
.end
