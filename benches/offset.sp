* offset: residual input offset of sisfeed, untrimmed, under mismatch (row offset)
* Inputs at VDD/2 through 0.1 Ohm a side, chopping from a converged operating point; mean of
* OUTP-OUTN over 20 chop periods after 100 us, divided by the network's noise gain
* 1 + Rf/(Rin + Rs) (design-review R4). Run by post/twopass.py: the transient starts from CLK low's
* operating point, converged by Newton (seeded from a settled transient where Newton alone fails);
* the run fails when the log shows ngspice's transient fallback (design-review R10).
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n duty=0.5
* sisfeed_gain30: Rf = 19 units of 105.26 Ohm, Rin = 3 units in series, 5 in parallel.
.param rf=2000 rin=63.16
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
* Chopper clock: 0/VDD square at 512 kHz, 5 ns edges, through 1 kOhm; low at t = 0, so the transient
* starts from CLK low's Newton-converged operating point (post/twopass.py).
*> clk low
*> health amp=xdut.xamp out=outp,outn
* CLK high for {duty} of each period (the row offset_duty runs both ends of the allowed range)
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {duty/fchop-tclk} {1/fchop})
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
.save outp outn
* Step held to 20 ns: uncapped, the run stops with 'timestep too small' at the tenth clock edge
* (doc/failures.md); 5, 20 and 100 ns gave the same power to 5 digits at tt.
.tran 1u 139.0625u 0 20n
.meas tran vout avg par('v(outp)-v(outn)') from=100u to=139.0625u
.meas tran vos_uv param='vout/(1+rf/(rin+rs))*1e6'
.end
