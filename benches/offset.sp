* offset: residual input offset of sisfeed, untrimmed, under mismatch (row offset)
* Inputs at VDD/2 through 0.1 Ohm a side, chopping from a converged operating point; post/offset.py
* takes the mean of OUTP-OUTN over 20 chop periods after 100 us, divided by the network's noise
* gain 1 + Rf/(Rin + Rs) (design-review R4). Run by post/twopass.py: the record starts from CLK
* low's operating point, converged by Newton (seeded from a settled transient where Newton alone
* fails); a run fails when the log shows ngspice's transient fallback (design-review R10).
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n duty=0.5
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
* Chopper clock: 0/VDD square at 512 kHz, 5 ns edges, through 1 kOhm; low at t = 0, so the transient
* starts from CLK low's Newton-converged operating point (post/twopass.py).
*> clk low
*> health amp=xdut.xamp out=outp,outn
* CLK high for {duty} of each period (make duty runs both ends of the allowed range, doc/duty.md)
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {duty/fchop-tclk} {1/fchop})
* Four more corners in each of CLK's edges, from sources that load nothing: ngspice's step
* restarts small at every source corner, so the edges where I1's clock logic switches are
* crossed in steps under a nanosecond (in longer ones a Newton attempt diverged, doc/failures.md).
Vedge1 edge1 0 pulse(0 1 {tclk/5} {tclk/5} {tclk/5} {duty/fchop-tclk/5} {1/fchop})
Vedge2 edge2 0 pulse(0 1 {3*tclk/5} {tclk/5} {tclk/5} {duty/fchop-tclk/5} {1/fchop})
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
* One checkpointed record (post/records.py) of 100 us and 20 chop periods; step held to 100 ns,
* a twentieth of a chop period, the clock's corners bounding it at the edges (tt sample 9 of
* offset: 2.39 uV at 100 ns, 2.34 uncapped and 2.36 at 18.8 ns; doc/failures.md).
*> save v(outp) v(outn)
*> record offset 139.0625u step=100n
.end
