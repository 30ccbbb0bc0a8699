* gain: closed-loop gain of sisfeed at 1 kHz in a chopping transient (rows gain_tt, gain)
.include ../spice/sisfeed.spice
.options chgtol=1e-12
* chgtol 1e-12, not ngspice's 1e-14: doc/failures.md, "Charge tolerance of the offset and gain records"
.param fchop=512k fsig=1k vamp=10m rs=0.1 tclk=5n
Vdd vdd 0 {vdd}
* source
Vcm cms 0 {vdd/2}
Vsp sp cms sin(0 {vamp} {fsig})
Vsn sn cms sin(0 {-vamp} {fsig})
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
* the ADC's anti-alias filter: 500 Ohm + 20 nF a side
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
* step held to 100 ns, a twentieth of a chop period (doc/failures.md)
*> save v(vip) v(vin) v(outp) v(outn)
*> record gain 0.4m step=100n
.end
