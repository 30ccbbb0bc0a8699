* startup: power-up of the whole sisfeed from VDD = 0, chopping (row startup)
* VDD ramps linearly from 0 to {vdd} in {tramp} (the row runs 1 us and 1 ms; the sign-off sets
* tramp); CLK runs from the start; inputs at the source's common mode. The operating point is
* first solved at full supply (forced start, Newton-converged by post/twopass.py, its op_low.txt);
* the transient then starts from every node at 0 V (uic, with no nodeset: '*> start zero', since
* ngspice takes a nodeset as the initial value of a uic transient). post/startup.py takes the time from VDD reaching 90%
* until, for good, every one of the 13 bias currents (the bias cell's output sinks) is within 5% of
* its operating-point value, VCM and the output common mode within 50 mV of theirs, and the load
* voltage's chop-period mean within 1 mV of zero; it fails unless that has held for the last
* 20 chop periods of the record, counted from the end of the ramp (design-review R8, R19). The
* record ends 21 chop periods (41 us) after the ramp and goes on, 10 periods at a time, while
* post/startup.py fails, up to 250 us after it: the row's 200 us after 90% of the supply, and 20
* chop periods to show that it held.
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vcm cms 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})
Rsp cms vip {rs}
Rsn cms vin {rs}
*> clk low
*> start zero
*> health amp=xdut.xamp out=outp,outn
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {0.5/fchop-tclk} {1/fchop})
* Four more corners in each of CLK's edges, from sources that load nothing: ngspice's step
* restarts small at every source corner, so the edges where I1's clock logic switches are
* crossed in steps under a nanosecond (in longer ones a Newton attempt diverged, doc/failures.md).
Vedge1 edge1 0 pulse(0 1 {tclk/5} {tclk/5} {tclk/5} {0.5/fchop-tclk/5} {1/fchop})
Vedge2 edge2 0 pulse(0 1 {3*tclk/5} {tclk/5} {tclk/5} {0.5/fchop-tclk/5} {1/fchop})
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
* One checkpointed record (post/records.py), 21 chop periods past the ramp so that 20 whole ones
* follow it. Step held to 20 ns for the 1 us ramp: the clock's corners bound it at the edges, but
* not where the blocks wake up on the fast ramp, where a 100 ns cap stopped at tt (0.86 us;
* doc/failures.md). The 1 ms ramp takes 100 ns (tramp x 1e-4): t_us 0 at tt as with 20 ns, at
* 1.41 s of CPU a chop period against 1.84 (doc/failures.md).
*> save v(vdd) v(outp) v(outn) v(lp) v(ln) v(xdut.xamp.vcm) @n.xdut.xamp.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo2.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo3.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo4.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo5.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo6.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo7.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo8.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo9.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo10.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo11.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo12.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo13.nsg13_hv_nmos[ids]
*> record startup {tramp+41u} step={min(100n,max(20n,tramp*1e-4))} upto={tramp+250u}
.end
