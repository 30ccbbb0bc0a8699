* startup: power-up of the whole sisfeed from VDD = 0, chopping (row startup)
* VDD ramps from 0 in {tramp}; the transient starts from 0 V (uic, no nodeset)
.include ../spice/sisfeed.spice
.param fchop=512k rs=0.1 tclk=5n
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vcm cms 0 dc {vdd/2} pwl(0 0 {tramp} {vdd/2})
Rsp cms vip {rs}
Rsn cms vin {rs}
*> clk low
*> start zero
*> health amp=xdut.xamp out=outp,outn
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
* 21 chop periods past the ramp, on while post/startup.py fails, up to 250 us
* step 20 ns for the 1 us ramp (100 ns stopped at tt), 100 ns for the 1 ms ramp (doc/failures.md)
*> save v(vdd) v(outp) v(outn) v(lp) v(ln) v(xdut.xamp.vcm) @n.xdut.xamp.xbias.xmo1.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo2.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo3.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo4.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo5.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo6.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo7.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo8.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo9.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo10.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo11.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo12.nsg13_hv_nmos[ids] @n.xdut.xamp.xbias.xmo13.nsg13_hv_nmos[ids]
*> record startup {tramp+41u} step={min(100n,max(20n,tramp*1e-4))} upto={tramp+250u}
.end
