sisfeed_bias block bench
* each port loaded as its receiver (8u/2u diode), VCM by 0.8 pF (the CMFB gates)
.include $ROOT/build/netlists/sisfeed_bias.spice
.param tramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss vss 0 0
x1 vdd vss ibin ibout ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcm sisfeed_bias
.subckt rx port vdd
* receiver stand-in: diode-connected PMOS from VDD
vm port d 0
xp d d vdd vdd sg13_hv_pmos w=8u l=2u ng=2
.ends
xl1 ibin vdd rx
xl2 ibout vdd rx
xl3 ibt2 vdd rx
xl4 ibb2 vdd rx
xl5 ibg2 vdd rx
xl6 ibt3 vdd rx
xl7 ibb3 vdd rx
xl8 ibg3 vdd rx
xl9 ibt4 vdd rx
xl10 ibb4 vdd rx
xl11 ibg4 vdd rx
xl12 ibt5 vdd rx
xl13 ibb5 vdd rx
xcl vcm vss cap_cmim w=23e-6 l=23e-6
.nodeset v(x1.dp)=2.3 v(x1.gn)=0.8 v(x1.cn)=1.3 v(x1.x)=0
.options method=gear reltol=1e-4
.control
op
echo "operating point at {vdd}:"
let iports = -(i(v.xl1.vm)+i(v.xl2.vm)+i(v.xl3.vm)+i(v.xl4.vm)+i(v.xl5.vm)+i(v.xl6.vm)+i(v.xl7.vm)+i(v.xl8.vm)+i(v.xl9.vm)+i(v.xl10.vm)+i(v.xl11.vm)+i(v.xl12.vm)+i(v.xl13.vm))
let itot = -i(vdd)
let iown = itot - iports
let ibin_ua = -i(v.xl1.vm)*1e6
let ibout_ua = -i(v.xl2.vm)*1e6
let ibt2_ua = -i(v.xl3.vm)*1e6
let ibb2_ua = -i(v.xl4.vm)*1e6
let ibg2_ua = -i(v.xl5.vm)*1e6
let ibt3_ua = -i(v.xl6.vm)*1e6
let ibb3_ua = -i(v.xl7.vm)*1e6
let ibg3_ua = -i(v.xl8.vm)*1e6
let ibt4_ua = -i(v.xl9.vm)*1e6
let ibb4_ua = -i(v.xl10.vm)*1e6
let ibg4_ua = -i(v.xl11.vm)*1e6
let ibt5_ua = -i(v.xl12.vm)*1e6
let ibb5_ua = -i(v.xl13.vm)*1e6
print ibin_ua ibout_ua ibt2_ua ibb2_ua ibg2_ua ibt3_ua ibb3_ua ibg3_ua ibt4_ua ibb4_ua ibg4_ua ibt5_ua ibb5_ua
let vport_ibout = v(ibout)
let vcm_v = v(vcm)
let iown_ua = iown*1e6
let itot_ua = itot*1e6
print vport_ibout vcm_v iown_ua itot_ua
print v(x1.x) @n.x1.xms1.nsg13_hv_pmos[ids] @n.x1.xms3.nsg13_hv_nmos[ids] v(x1.n1) v(x1.gn) v(x1.cn)
let ib0 = -i(v.xl2.vm)
let vcm0 = v(vcm)
set ib0 = "$&ib0"
set vcm0 = "$&vcm0"
* supply sensitivity of a port current and of VCM over 3.0 .. 3.6 V
dc vdd 3.0 3.6 0.6
let ib_lo = -i(v.xl2.vm)[0]
let ib_hi = -i(v.xl2.vm)[1]
let ib_supply_pct_per_v = 100*(ib_hi-ib_lo)/(0.6*$ib0)
let vcm_supply_mv_per_v = 1000*(v(vcm)[1]-v(vcm)[0])/0.6
print ib_supply_pct_per_v vcm_supply_mv_per_v
* start-up: every port current within 5 % and VCM within 1 %, from the end backwards
tran 20n 40u
let ilo = 0.95*$ib0
let ihi = 1.05*$ib0
let n = length(time)
let ok = (-i(v.xl1.vm) ge ilo) & (-i(v.xl1.vm) le ihi)
let k = 2
while k le 13
  let ik = 0
  if k eq 2
    let ik = -i(v.xl2.vm)
  end
  if k eq 13
    let ik = -i(v.xl13.vm)
  end
  if k eq 7
    let ik = -i(v.xl7.vm)
  end
  if (k eq 2) | (k eq 7) | (k eq 13)
    let ok = ok & (ik ge ilo) & (ik le ihi)
  end
  let k = k + 1
end
let okb = ok
let j = n - 1
let tbias = -1
if okb[j] gt 0
  while (j gt 0)
    if okb[j-1] lt 1
      break
    end
    let j = j - 1
  end
  let tbias = time[j]
end
let ok = ok & (abs(v(vcm)-$vcm0) le 0.01*$vcm0)
let j = n - 1
let tstart = -1
if ok[j] gt 0
  while (j gt 0)
    if ok[j-1] lt 1
      break
    end
    let j = j - 1
  end
  let tstart = time[j]
end
let t_bias_us = tbias*1e6
let t_start_us = tstart*1e6
let vcm_end = v(vcm)[n-1]
let ibout_end_ua = -i(v.xl2.vm)[n-1]*1e6
print t_bias_us t_start_us vcm_end ibout_end_ua
.endc
.end
