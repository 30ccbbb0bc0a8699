* overload: recovery of sisfeed from an input that saturates its output (row overload)
* a reference at 20 mV, then 150 mV held until 100 us and a step to 20 mV
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n tstep=100u held=10m
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
* 0 at t = 0, +-held from 10 us until tstep, then +-10 mV
Vsp sp cms pwl(0 0 10u {held} {tstep} {held} {tstep+100n} 10m)
Vsn sn cms pwl(0 0 10u {-held} {tstep} {-held} {tstep+100n} -10m)
Rsp sp vip {rs}
Rsn sn vin {rs}
* clock, low at t = 0
*> clk low
*> health amp=xdut.xamp out=outp,outn drive=vsp,vsn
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
* trapezoidal, as every bench: gear agreed to the digit at 2.4 times the CPU (doc/failures.md)
* step held to 100 ns, a twentieth of a chop period
*> save v(outp) v(outn) v(lp) v(ln) v(xdut.xamp.y1p) v(xdut.xamp.y1n) v(xdut.xamp.y2p) v(xdut.xamp.y2n) v(xdut.xamp.y3p) v(xdut.xamp.y3n) v(xdut.xamp.y4p) v(xdut.xamp.y4n)
*> record overload_ref 150u step=100n held=10m
*> record overload 450u step=100n held=75m
.end
