* noise: input noise density of sisfeed at 30 dB, chopper frozen (row noise). An ESTIMATE from
* .noise: ngspice has no periodic noise analysis and its devices are silent in transient.
* I1's chopped devices at y1 near 512 kHz, every other device in the band (post/noise.py)
.include ../spice/sisfeed.spice
.param rs=0.1
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Vsig sp cms dc 0 ac 1
Rsp sp vip {rs}
Rsn cms vin {rs}
* frozen clock, high then low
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
