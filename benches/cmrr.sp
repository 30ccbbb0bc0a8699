* cmrr: common-mode rejection of sisfeed at 1 kHz, chopper frozen (datasheet)
* 1 V ac on the source's common mode (both inputs together), then 1 V differential: the closed-loop
* gain over the differential output per volt of common mode, CLK static high and low, the worse.
.include ../spice/sisfeed.spice
.param rs=0.1
Vdd vdd 0 dc {vdd}
Vcm cms 0 dc {vdd/2} ac 1
Vsp sp cms dc 0 ac 0
Vsn sn cms dc 0 ac 0 180
Rsp sp vip {rs}
Rsn sn vin {rs}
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
set wr_singlescale
set wr_vecnames
save outp outn vip vin
alter @vcm[acmag]=1
alter @vsp[acmag]=0
alter @vsn[acmag]=0
ac lin 1 1k 1k
wrdata cmrr_supply_{$clkstate}.txt v(outp) v(outn)
alter @vcm[acmag]=0
alter @vsp[acmag]=0.5
alter @vsn[acmag]=0.5
ac lin 1 1k 1k
wrdata cmrr_gain_{$clkstate}.txt v(outp) v(outn) v(vip) v(vin)
.endc
.end
