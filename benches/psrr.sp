* psrr: supply rejection of sisfeed at 1 kHz, input-referred, chopper frozen (row psrr)
* 1 V ac on VDD, then a 1 V differential input with VDD quiet
.include ../spice/sisfeed.spice
.param rs=0.1
Vdd vdd 0 dc {vdd} ac 1
* the source's common mode, free of the supply's ripple
Vcm cms 0 dc {vdd/2}
Vsp sp cms dc 0 ac 0
Vsn sn cms dc 0 ac 0 180
Rsp sp vip {rs}
Rsn sn vin {rs}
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
set wr_singlescale
set wr_vecnames
save outp outn vip vin
alter @vdd[acmag]=1
alter @vsp[acmag]=0
alter @vsn[acmag]=0
ac lin 1 1k 1k
wrdata psrr_supply_{$clkstate}.txt v(outp) v(outn)
alter @vdd[acmag]=0
alter @vsp[acmag]=0.5
alter @vsn[acmag]=0.5
ac lin 1 1k 1k
wrdata psrr_gain_{$clkstate}.txt v(outp) v(outn) v(vip) v(vin)
.endc
.end
