sisfeed_in block bench
* I1 alone. INP/INN sit at VDD/2 behind 10 Ohm a side; the differential drive vdp is in the INP
* leg. OUTP-OUTN carries C1 (cap_cmim 200u x 200u, about 60 pF, as in sisfeed_amp) and a stand-in
* of S2's bypass pair (two PMOS gates, 10u/2u, on a resistor-fed tail). IBIAS is sunk by a kit
* NMOS mirror (5 uA), VCM is 1.5 V through 10 kOhm, CLK comes through 1 kOhm with 5 ns edges.
* Prints: C1 as measured; with CLK static high, then low: DC gain A01, own pole, g1 (from |H| at
* 10 kHz times 2 pi f C1), input-referred noise at 500 kHz (total, chopped devices, unchopped
* devices), unchopped devices at 1 Hz and 1 kHz; supply current, output common mode; y1 at +-2 mV
* and +-20 mV of DC input (clamp) and the clamp devices' current where y1 reaches 0.6 V; a 512 kHz
* chopping transient with +1 mV at the input from 0.5 us: mean slope of y1 against g1 Vin/C1
* (positive: OUTP-OUTN rises). phase10k_deg near -90 is the positive sign of +g1/(s C1).
* Noise is from .noise with the clock frozen; the chopped devices' figure near 512 kHz is the
* estimate of their density once chopped. The static op of the open-loop integrator may need the
* transient fallback at some corners; vclkp is 0 at t = 0, so the static CLK level holds there too.
.include $ROOT/build/netlists/sisfeed_in.spice
.param vin=1m
vdd vdda 0 {vdd}
vmeas vdda vddi 0
vss vss 0 0
* input: common mode VDD/2, 10 Ohm a side
vcmi cmi 0 {vdd/2}
vdp ipx cmi dc 0 ac 1 pwl(0 0 0.5u 0 0.52u {vin} 20u {vin})
rsp ipx inp 10
rsn cmi inn 10
* clock: 0/VDD, 512 kHz, 5 ns edges, through 1 kOhm. vclk sets the static level for .op, .ac,
* .noise and .dc (set to 0 for the transient); vclkp carries the pulse, 0 at t = 0, so that an
* operating point found by the transient fallback still sees the static level.
vclk cks cks2 dc {vdd}
vclkp cks2 0 dc 0 pulse(0 {vdd} 0.2u 5n 5n 0.97156u 1.953125u)
rclk cks clk 1k
* bias: the bias cell's sink stand-in, 5 uA through a kit NMOS mirror
iref vdda nref 5u
xnr nref nref vss vss sg13_hv_nmos w=4u l=4u ng=1
xno ibias nref vss vss sg13_hv_nmos w=4u l=4u ng=1
* VCM
vvcm vcms 0 1.5
rvcm vcms vcm 10k
x1 vddi vss inp inn clk outp outn ibias vcm sisfeed_in
* load: C1 and S2's bypass-pair gates
xc1 outp outn cap_cmim w=200u l=200u
xl1 vss outp ns ns sg13_hv_pmos w=10u l=2u ng=1
xl2 vss outn ns ns sg13_hv_pmos w=10u l=2u ng=1
xlr vdda ns vss rhigh w=0.5u l=60u
* C1 on its own, to read its value
vcx cx 0 dc 0 ac 1
xcx cx 0 cap_cmim w=200u l=200u
.nodeset v(x1.tail)=2.3 v(x1.tc)=3.0 v(x1.fa)=0.57 v(x1.fb)=0.57 v(x1.nsp)=0.57 v(x1.nsn)=0.57
+ v(x1.psp)=2.45 v(x1.psn)=2.45 v(x1.gnp)=1.5 v(x1.gnn)=1.5 v(x1.ga)=1.5 v(x1.gb)=1.5 v(x1.gpp)=1.4 v(x1.gpn)=1.4
+ v(x1.vcmfb)=0.9 v(outp)=1.5 v(outn)=1.5 v(x1.csa)=2.3 v(x1.csb)=2.3 v(x1.csc)=2.3 v(x1.csd)=2.3
+ v(x1.cmx)=0.9 v(x1.vbn)=0.91 v(ibias)=2.36 v(x1.vbc)=2.2 v(x1.e1)=3.25 v(x1.e2)=3.25 v(x1.f1)=0 v(x1.f2)=0
+ v(x1.ks1)=0.6 v(x1.ks2)=0.6 v(x1.g1)=1.65 v(x1.g2)=1.65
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
echo "idd_ua = $&idd_ua"
echo "vocm = $&vocm"
* --- C1 on its own
ac lin 1 10k 10k
let c1f = mag(i(vcx))/(2*pi*10e3)
let c1_pf = c1f*1e12
echo "c1_pf = $&c1_pf"
set c1s = "$&c1f"
* --- CLK static high, then low
foreach lv $vddval 0
  alter vclk dc = $lv
  if $lv > 1
    set st = high
  else
    set st = low
  end
  op
  let y1 = v(outp)-v(outn)
  let clkst = v(clk)
  let ph1 = v(x1.p1)
  let ph2 = v(x1.p2)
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
* input-referred noise, CLK frozen: total; chopped devices (pair, sinks, top sources, switches);
* the rest (cascodes, boosters, tail, CMFB, clamp, clock buffer, bias, bench stand-ins)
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
  destroy all
end
* --- y1 clamp, CLK high: y1 at +-2 mV and +-20 mV input; clamp-device current (sum of the four
* output devices) where y1 first reaches 0.6 V
alter vclk dc = $vddval
dc vdp -20m 20m 2m
let y1 = v(outp)-v(outn)
meas dc y1_p2m find y1 at=2m
meas dc y1_p20m find y1 at=20m
meas dc y1_m20m find y1 at=-20m
echo "clamp_y1_at_2mv = $&y1_p2m"
echo "clamp_y1_at_20mv = $&y1_p20m"
echo "clamp_y1_at_m20mv = $&y1_m20m"
dc vdp 0 200n 2n
let y1 = v(outp)-v(outn)
let ik = abs(@n.x1.xmk13.nsg13_hv_pmos[ids])+abs(@n.x1.xmk14.nsg13_hv_pmos[ids])+abs(@n.x1.xmk19.nsg13_hv_nmos[ids])+abs(@n.x1.xmk20.nsg13_hv_nmos[ids])
meas dc vin06 when y1=0.6 rise=1
meas dc ik06 find ik when y1=0.6 rise=1
let ik06_na = ik06*1e9
echo "clamp_leak_at_0v6_na = $&ik06_na"
* --- chopping transient: +1 mV steps in at 0.5 us; y1 means over one chop period at 1 us and 7 us
alter vclk dc = 0
tran 2n 8.2u
let y1 = v(outp)-v(outn)
let vcmt = (v(outp)+v(outn))/2
meas tran y1a avg y1 from=1.0u to=2.953125u
meas tran y1b avg y1 from=6.0u to=7.953125u
meas tran cm_mean avg vcmt from=6.0u to=7.953125u
let vind = v(inp)-v(inn)
meas tran vin_mean avg vind from=1.0u to=7.953125u
let slope_v_per_us = (y1b-y1a)/5
let slope_expected = $g1s*1e-3*vin_mean/$c1s*1e-6
let slope_ratio = slope_v_per_us/slope_expected
echo "y1_mean_1us = $&y1a"
echo "y1_mean_7us = $&y1b"
echo "tran_slope_v_per_us = $&slope_v_per_us"
echo "tran_slope_expected_v_per_us = $&slope_expected"
echo "tran_slope_ratio = $&slope_ratio"
echo "tran_vocm = $&cm_mean"
.endc
.end
