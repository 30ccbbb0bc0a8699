* noise: input noise density of sisfeed at 30 dB, chopper frozen (row noise). An ESTIMATE from
* .noise: ngspice has no periodic noise analysis and its devices are silent in transient.
* The whole amplifier in its 30 dB network, CLK static high, then static low (two runs, each from its
* own Newton-converged operating point, post/twopass.py).
* Every device but I1's chopped ones: each device's output density at OUTP-OUTN (last .noise
* argument 1) is referred to the input VIP-VIN by the closed-loop gain at the same frequency, at
* 1 Hz and 1 kHz, the worse counted; I1's unchopped cascodes count here (design-review R2).
* I1's chopped devices (inside its choppers): chopping moves their low-frequency noise away and
* brings their density near 512 kHz down to the signal band, so each one's density at I1's
* output y1 at 512 kHz is referred to I1's own input by I1's gain y1/e there (an .ac run), and
* to the IP's input by the network's (1 + Rin/Rf). I1 sits in the amplifier, loaded by C1 and S2.
* post/noise.py sums and prints; the figure is an estimate and says so.
.include ../spice/sisfeed.spice
.param rs=0.1
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Vsig sp cms dc 0 ac 1
Rsp sp vip {rs}
Rsn cms vin {rs}
* Frozen chopper clock through 1 kOhm; post/twopass.py runs the deck once with CLK static high, once
* low, each from its own Newton-converged operating point.
*> clk high low
*> health amp=xdut.xamp out=outp,outn
Vclk clks 0 {vdd}
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsig dec 1 1 1k 1
setplot previous
write noise_{$clkstate}_band.raw all
noise v(xdut.xamp.y1p,xdut.xamp.y1n) vsig lin 3 496k 528k 1
setplot previous
write noise_{$clkstate}_chop.raw all
ac lin 3 496k 528k
wrdata noise_{$clkstate}_i1.txt v(xdut.xamp.y1p) v(xdut.xamp.y1n) v(xdut.inp) v(xdut.inn)
.endc
.end
