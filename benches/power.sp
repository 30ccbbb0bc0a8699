* power: supply power of sisfeed at typical, 3.3 V, 27 C, no input, chopping (row power)
* Inputs at VDD/2 through 0.1 Ohm a side; mean supply current over 20 chop periods after 20 us.
* Chopper clock: 0/VDD square at 512 kHz, 5 ns edges, through 1 kOhm; low at t = 0, so the transient
* starts from CLK low's Newton-converged operating point (post/twopass.py).
*> clk low
*> health amp=xdut.xamp out=outp,outn
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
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
.save i(vdd)
* Step held to 100 ns, a twentieth of a chop period: the clock's corners bound it at the edges, and
* post/twopass.py lowers it in a run again where a step stops (tt sample 9 of offset: 2.39 uV at
* 100 ns, 2.34 uncapped and 2.36 at 18.8 ns with these corners; doc/failures.md).
.tran 1u 59.0625u 0 100n
.meas tran idd avg i(vdd) from=20u to=59.0625u
.meas tran p_mw param='-idd*vdd*1e3'
.end
