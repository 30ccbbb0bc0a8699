* ripple: disturbance of sisfeed_in's differential output y1 by supply ripple (stretch row ripple)
* Two copies of sisfeed, chopping on one clock: xrip on a supply with a 50 mV peak-to-peak, 10 MHz
* square ripple with 1 ns edges, xref on a clean supply. vout_uv is the largest difference of
* their y1 = v(y1p)-v(y1n) (I1's output, on C1) over 20 us after 40 us of settling, so the
* chopping ripple common to both cancels. sisfeed_in is simulated from its schematic until its
* layout is extracted.
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n
Vdd vdd 0 {vdd}
Vddr vddr 0 pulse({vdd-0.025} {vdd+0.025} 0 1n 1n 49n 100n)
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
Rrsp cms rvip {rs}
Rrsn cms rvin {rs}
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {0.5/fchop-tclk} {1/fchop})
Rclk clks clk 1k
xref vdd 0 vip vin clk outp outn sisfeed
xrip vddr 0 rvip rvin clk routp routn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
Rrlp routp rlp 500
Crlp rlp 0 20n
Rrln routn rln 500
Crln rln 0 20n
.save xref.xamp.y1p xref.xamp.y1n xrip.xamp.y1p xrip.xamp.y1n
.tran 1n 60u 0 5n
.meas tran dmax max par('(v(xrip.xamp.y1p)-v(xrip.xamp.y1n))-(v(xref.xamp.y1p)-v(xref.xamp.y1n))') from=40u to=60u
.meas tran dmin min par('(v(xrip.xamp.y1p)-v(xrip.xamp.y1n))-(v(xref.xamp.y1p)-v(xref.xamp.y1n))') from=40u to=60u
.meas tran vout_uv param='max(abs(dmax),abs(dmin))*1e6'
.end
