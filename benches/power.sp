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
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
.save i(vdd)
* Step held to 20 ns: uncapped, the run stops with 'timestep too small' at the tenth clock edge
* (doc/failures.md); 5, 20 and 100 ns gave the same power to 5 digits at tt.
.tran 1u 59.0625u 0 20n
.meas tran idd avg i(vdd) from=20u to=59.0625u
.meas tran p_mw param='-idd*vdd*1e3'
.end
