* loop0: loop gain of sisfeed in the 0 dB network (2 kOhm in, 2 kOhm feedback), chopper frozen (rows pm_0db)
* The loop is broken at the amplifier's inputs: Middlebrook's two injections at the break between
* the network's nodes ni_p/ni_n and the amplifier's inputs ai_p/ai_n, so Rf and the 500 Ohm +
* 20 nF load stay attached on the amplifier side (design-review R5). First a differential voltage
* in series (Vjp/Vjn), then a differential current into ni_p/ni_n (Ijp/Ijn); post/loop.py joins
* them, T = (Tv Ti - 1)/(Tv + Ti + 2), exact whatever the input pair's gate capacitance. CLK static
* high, then static low; post/loop.py prints the worse of the two: lg_1k_db, pm_deg, the lowest
* gain margin below the crossover, and checks the sign of T and of every path e -> y_k
* (design-review R3). The sweep starts at 100 Hz: below it the loop gain passes 250 dB and the
* small-signal solution loses its digits.
.include ../spice/sisfeed.spice
.param rs=0.1
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
* Frozen chopper clock through 1 kOhm; post/twopass.py runs the deck once with CLK static high, once
* low, each from its own Newton-converged operating point.
*> clk high low
*> health amp=xamp out=outp,outn
Vclk clks 0 {vdd}
Rclk clks clk 1k
xamp vdd 0 ai_p ai_n clk outp outn sisfeed_amp
xnet vip vin ni_p ni_n outp outn 0 sisfeed_gain0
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
