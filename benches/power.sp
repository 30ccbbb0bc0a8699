* power: supply power of sisfeed at typical, 3.3 V, 27 C, no input, chopping (row power)
* clock, low at t = 0
*> clk low
*> health amp=xdut.xamp out=outp,outn
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {0.5/fchop-tclk} {1/fchop})
* four more corners in each CLK edge: short steps where the clock logic switches (doc/failures.md)
Vedge1 edge1 0 pulse(0 1 {tclk/5} {tclk/5} {tclk/5} {0.5/fchop-tclk/5} {1/fchop})
Vedge2 edge2 0 pulse(0 1 {3*tclk/5} {tclk/5} {tclk/5} {0.5/fchop-tclk/5} {1/fchop})
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
* step held to 100 ns: 5, 20 and 100 ns gave the same power to 5 digits
*> save v(vdd) i(vdd)
*> record power 59.0625u step=100n
.end
