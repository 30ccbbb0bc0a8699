sisfeed_out with a current forced into its outputs
* at ss_cold NGSIM_OP=ramp first, then NGSIM_NODESET; not *_tb.sp, so make crossings leaves it out
.include $ROOT/build/netlists/sisfeed_bias.spice
.include $ROOT/build/netlists/sisfeed_sum.spice
.include $ROOT/build/netlists/sisfeed_out.spice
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
xs vdd vss tp tn bp bn ip in ibt5 ibb5 sisfeed_sum
* --- S5, its through inputs in a DC loop: OUTP-OUTN follows vset
Btp tps 0 V={vdd/2}+0.5*(v(vset)-v(outp)+v(outn))
Btn tns 0 V={vdd/2}-0.5*(v(vset)-v(outp)+v(outn))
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
* the stand-in's voltage: VDD/2 (the sign-off benches' source common mode) plus voff, swept
vvg vgs0 0 {vdd/2}
voff vgs vgs0 0
xrgp vgs vgp vss rsil w=10e-6 l=90e-6
xrgn vgs vgn vss rsil w=10e-6 l=90e-6
.nodeset v(xo.gpa)=2.4 v(xo.gpb)=2.4 v(xo.gna)=0.75 v(xo.gnb)=0.75 v(ip)=0.3 v(in)=0.3 v(outp)=1.5 v(outn)=1.5
.options method=gear reltol=1e-4
Vset vset 0 0
* OUTP-OUTN from -1.6 to 1.6 V at five stand-in voltages, for scripts/class_ab_table
.control
save all @n.xo.xmpoa.nsg13_hv_pmos[ids] @n.xo.xmpob.nsg13_hv_pmos[ids] @n.xo.xmnoa.nsg13_hv_nmos[ids] @n.xo.xmnob.nsg13_hv_nmos[ids]
op
print -i(vddo) v(outp) v(outn) v(vcm) i(vmp) i(vmn) @n.xb.xmn1.nsg13_hv_nmos[ids]
set wr_singlescale
set wr_vecnames
dc vset -1.6 1.6 0.04 voff -0.3 0.3 0.15
wrdata force.txt i(vddo) i(vmp) i(vmn) v(outp) v(outn) v(vcm) @n.xo.xmpoa.nsg13_hv_pmos[ids] @n.xo.xmpob.nsg13_hv_pmos[ids] @n.xo.xmnoa.nsg13_hv_nmos[ids] @n.xo.xmnob.nsg13_hv_nmos[ids] @n.xb.xmn1.nsg13_hv_nmos[ids]
.endc
.end
