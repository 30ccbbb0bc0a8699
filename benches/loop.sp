* loop: loop gain of sisfeed in the 30 dB network (63.2 Ohm in, 2 kOhm feedback), chopper frozen (rows loop_gain, pm_30db)
* Middlebrook's injections between the network (ni) and the amplifier's inputs (ai)
* from 100 Hz: below it T passes 250 dB and loses its digits
.include ../spice/sisfeed.spice
.param rs=0.1
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
* frozen clock, high then low
*> clk high low
*> health amp=xamp out=outp,outn
Vclk clks 0 {vdd}
Rclk clks clk 1k
xamp vdd 0 ai_p ai_n clk outp outn sisfeed_amp
xnet vip vin ni_p ni_n outp outn 0 sisfeed_gain30
Vjp ai_p ni_p dc 0 ac 0.5
Vjn ai_n ni_n dc 0 ac 0.5 180
Ijp 0 ni_p dc 0 ac 0 0
Ijn 0 ni_n dc 0 ac 0 180
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
.control
set wr_singlescale
set wr_vecnames
save ai_p ai_n ni_p ni_n vjp#branch vjn#branch xamp.y1p xamp.y1n xamp.y2p xamp.y2n xamp.y3p xamp.y3n xamp.y4p xamp.y4n
alter @vjp[acmag]=0.5
alter @vjn[acmag]=0.5
alter @ijp[acmag]=0
alter @ijn[acmag]=0
ac dec 200 100 1g
wrdata loop_v_{$clkstate}.txt v(ai_p) v(ai_n) v(ni_p) v(ni_n) v(xamp.y1p) v(xamp.y1n) v(xamp.y2p) v(xamp.y2n) v(xamp.y3p) v(xamp.y3n) v(xamp.y4p) v(xamp.y4n)
alter @vjp[acmag]=0
alter @vjn[acmag]=0
alter @ijp[acmag]=0.5
alter @ijn[acmag]=0.5
ac dec 200 100 1g
wrdata loop_i_{$clkstate}.txt i(vjp) i(vjn)
.endc
.end
