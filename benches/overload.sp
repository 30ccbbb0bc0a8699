* overload: recovery of sisfeed from an input that saturates its output (row overload)
* Two runs of one amplifier, one supply and one clock, each from CLK low's Newton-converged
* operating point at 20 mV differential (post/twopass.py). First the reference: 20 mV throughout
* (no overload) for 150 us; its last 100 us give the chopping ripple of a settled run. Then the
* overload: up to 150 mV in 10 us, held until 100 us, so that y1..y4 sit at their limits (printed
* at 99 us), a step (100 ns) to 20 mV, and 600 us on. post/overload.py takes the load-capacitor
* voltage v(lp)-v(ln), averaged over each chop period, against its mean over the last 100 us;
* settle_us is the time after the step when it last left +-0.01% of that value. It fails if, over
* the last 100 us, OUTP-OUTN or the output common mode moves by more than 1.25 times the
* reference's (plus 20 uV): a sustained oscillation that the chop-period mean would hide.
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n tstep=100u held=10m
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
* +-10 mV a side at t = 0 (the operating point), +-held from 10 us until tstep, then +-10 mV: held is
* 10 mV for the reference, 75 mV for overload.
Vsp sp cms pwl(0 10m 10u {held} {tstep} {held} {tstep+100n} 10m)
Vsn sn cms pwl(0 -10m 10u {-held} {tstep} {-held} {tstep+100n} -10m)
Rsp sp vip {rs}
Rsn sn vin {rs}
* Chopper clock: 0/VDD square at 512 kHz, 5 ns edges, through 1 kOhm; low at t = 0.
*> clk low
*> health amp=xdut.xamp out=outp,outn
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {0.5/fchop-tclk} {1/fchop})
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
.control
set wr_singlescale
set wr_vecnames
save outp outn lp ln xdut.xamp.y1p xdut.xamp.y1n xdut.xamp.y2p xdut.xamp.y2n xdut.xamp.y3p xdut.xamp.y3n xdut.xamp.y4p xdut.xamp.y4n
* Step held to 20 ns: uncapped, the run stops with 'timestep too small' at the tenth clock edge
* (doc/failures.md); 5, 20 and 100 ns gave the same power to 5 digits at tt.
tran 1u 150u 0 20n
wrdata overload_ref.txt v(outp) v(outn)
alterparam held=75m
reset
tran 1u 700u 0 20n
meas tran y1_hold_v find par('v(xdut.xamp.y1p)-v(xdut.xamp.y1n)') at=99u
meas tran y2_hold_v find par('v(xdut.xamp.y2p)-v(xdut.xamp.y2n)') at=99u
meas tran y3_hold_v find par('v(xdut.xamp.y3p)-v(xdut.xamp.y3n)') at=99u
meas tran y4_hold_v find par('v(xdut.xamp.y4p)-v(xdut.xamp.y4n)') at=99u
meas tran out_hold_v find par('v(outp)-v(outn)') at=99u
wrdata overload.txt v(lp) v(ln) v(outp) v(outn)
.endc
.end
