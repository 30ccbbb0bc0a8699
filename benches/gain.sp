* gain: closed-loop gain of sisfeed at 1 kHz in a chopping transient (rows gain_tt, gain)
* sisfeed in its inverting 30 dB network; 20 mVp differential 1 kHz sine at VDD/2 common mode
* through 0.1 Ohm a side, from a Newton-converged operating point at zero input. Gain from the IP's
* pins, (OUTP-OUTN)/(VIP-VIN): chop-period means of both, gain and phase fitted at 1 kHz from
* 0.1 ms to 0.4 ms, 0.3 of a signal period after settling (post/gain.py). The post fails unless the
* phase is 180 +- 5 degrees (design-review R3, R4, R13). The step is bounded by the clock's edges
* (breakpoints) and ngspice's accuracy control, and held to 100 ns (doc/failures.md).
.include ../spice/sisfeed.spice
.options chgtol=1e-12
* chgtol 1e-12, not ngspice's 1e-14: doc/failures.md, "Charge tolerance of the offset and gain records"
.param fchop=512k fsig=1k vamp=10m rs=0.1 tclk=5n
Vdd vdd 0 {vdd}
* Source: common mode VDD/2, +-10 mV a side, 0.1 Ohm a side.
Vcm cms 0 {vdd/2}
Vsp sp cms sin(0 {vamp} {fsig})
Vsn sn cms sin(0 {-vamp} {fsig})
Rsp sp vip {rs}
Rsn sn vin {rs}
* Chopper clock: 0/VDD square at 512 kHz, 5 ns edges, through 1 kOhm; low at t = 0, so the transient
* starts from CLK low's Newton-converged operating point (post/twopass.py).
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
* The ADC's anti-alias filter, each side: 500 Ohm and 20 nF to ground (the ADC's own parts).
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
* One checkpointed record (post/records.py); step held to 100 ns, a twentieth of a chop period,
* the clock's corners bounding it at the edges (tt sample 9 of offset: 2.39 uV at 100 ns, 2.34
* uncapped and 2.36 at 18.8 ns with these corners; doc/failures.md).
*> save v(vip) v(vin) v(outp) v(outn)
*> record gain 0.4m step=100n
.end
