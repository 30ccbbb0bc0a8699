* overload: recovery of sisfeed from an input that saturates its output (row overload)
* xdut: 150 mV differential held for 100 us, until y1..y4 sit at their limits (printed at 99 us),
* then a step (100 ns) to 20 mV; 600 us on. The load-capacitor voltage v(lp)-v(ln), averaged over
* each chop period, is compared with its mean over the last 100 us; settle_us is the time after
* the step when it last left +-0.01% of that value (post/overload.py).
* xref: the same amplifier, supply and clock, at 20 mV from the start (no overload): its last
* 100 us give the chopping ripple of a settled run. The post fails if, over the last 100 us of
* xdut, OUTP-OUTN or the output common mode moves by more than 1.25 times xref's (plus 20 uV):
* a sustained oscillation after overload that the chop-period mean would hide.
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n tstep=100u
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
* Overloaded source: +-75 mV a side, then +-10 mV.
Vsp sp cms pwl(0 75m {tstep} 75m {tstep+100n} 10m)
Vsn sn cms pwl(0 -75m {tstep} -75m {tstep+100n} -10m)
Rsp sp vip {rs}
Rsn sn vin {rs}
* Reference source: +-10 mV throughout.
Vrp rp cms 10m
Vrn rn cms -10m
Rrp rp rip {rs}
Rrn rn rin {rs}
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {0.5/fchop-tclk} {1/fchop})
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
xref vdd 0 rip rin clk routp routn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
Rrlp routp rlp 500
Crlp rlp 0 20n
Rrln routn rln 500
Crln rln 0 20n
.control
set wr_singlescale
set wr_vecnames
save outp outn lp ln routp routn xdut.xamp.y1p xdut.xamp.y1n xdut.xamp.y2p xdut.xamp.y2n xdut.xamp.y3p xdut.xamp.y3n xdut.xamp.y4p xdut.xamp.y4n
tran 5n 700u 0 5n
meas tran y1_hold_v find par('v(xdut.xamp.y1p)-v(xdut.xamp.y1n)') at=99u
meas tran y2_hold_v find par('v(xdut.xamp.y2p)-v(xdut.xamp.y2n)') at=99u
meas tran y3_hold_v find par('v(xdut.xamp.y3p)-v(xdut.xamp.y3n)') at=99u
meas tran y4_hold_v find par('v(xdut.xamp.y4p)-v(xdut.xamp.y4n)') at=99u
meas tran out_hold_v find par('v(outp)-v(outn)') at=99u
wrdata overload.txt v(lp) v(ln) v(outp) v(outn) v(routp) v(routn)
.endc
.end
