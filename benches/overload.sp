* overload: recovery of sisfeed from an input that saturates its output (row overload)
* Two checkpointed records (post/records.py) of one amplifier, one supply and one clock, each from
* CLK low's Newton-converged operating point at zero input, where its health is bounded like every
* bench's (post/twopass.py).
* First the reference: up to 20 mV in 10 us, then held (no overload) until 150 us; its last 20 us
* give the chopping ripple of a settled run. Then the overload: up to 150 mV in 10 us, held until
* 100 us, so that y1..y4 sit at their limits (post/overload.py prints them at 99 us), a step
* (100 ns) to 20 mV, and 350 us on (records of 1100 us gave the same figure from 203 to 226 us
* after the step on, at the four corners; doc/failures.md). post/overload.py takes the
* load-capacitor voltage v(lp)-v(ln), averaged over each chop period, against its mean over the
* last 100 us; settle_us is the time after the step when it last left +-0.01% of that value. It
* fails if, over the last 100 us, OUTP-OUTN or the output common mode moves by more than 1.25
* times the reference's ripple (plus 20 uV): a sustained oscillation that the chop-period mean
* would hide.
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n tstep=100u held=10m
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
* 0 at t = 0 (the operating point), +-held from 10 us until tstep, then +-10 mV: held is 10 mV for
* the reference, 75 mV for overload.
Vsp sp cms pwl(0 0 10u {held} {tstep} {held} {tstep+100n} 10m)
Vsn sn cms pwl(0 0 10u {-held} {tstep} {-held} {tstep+100n} -10m)
Rsp sp vip {rs}
Rsn sn vin {rs}
* Chopper clock: 0/VDD square at 512 kHz, 5 ns edges, through 1 kOhm; low at t = 0.
*> clk low
*> health amp=xdut.xamp out=outp,outn drive=vsp,vsn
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
* Trapezoidal integration at ngspice's own truncation-error control, as every bench: gear at trtol 1
* had run every corner at its first attempt, at 2.4 times the CPU a chop period, and the two agreed
* at tt and ss_hot to the printed digit (doc/failures.md); the records' restarts now take the stops
* that the trapezoidal runs met in the 150 mV hold.
* Step held to 100 ns, a twentieth of a chop period: the clock's corners bound it at the edges.
*> save v(outp) v(outn) v(lp) v(ln) v(xdut.xamp.y1p) v(xdut.xamp.y1n) v(xdut.xamp.y2p) v(xdut.xamp.y2n) v(xdut.xamp.y3p) v(xdut.xamp.y3n) v(xdut.xamp.y4p) v(xdut.xamp.y4n)
*> record overload_ref 150u step=100n held=10m
*> record overload 450u step=100n held=75m
.end
