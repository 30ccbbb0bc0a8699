* offset: residual input offset of sisfeed, untrimmed, under mismatch (row offset)
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n duty=0.5
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
* clock, low at t = 0
*> clk low
*> health amp=xdut.xamp out=outp,outn
* CLK high for {duty} of each period (make duty)
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {duty/fchop-tclk} {1/fchop})
* four more corners in each CLK edge: short steps where the clock logic switches (doc/failures.md)
Vedge1 edge1 0 pulse(0 1 {tclk/5} {tclk/5} {tclk/5} {duty/fchop-tclk/5} {1/fchop})
Vedge2 edge2 0 pulse(0 1 {3*tclk/5} {tclk/5} {tclk/5} {duty/fchop-tclk/5} {1/fchop})
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
* step held to 100 ns (doc/failures.md)
*> save v(outp) v(outn)
*> record offset 139.0625u step=100n
.end
