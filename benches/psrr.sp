* psrr: supply rejection of sisfeed at 1 kHz, input-referred, chopper frozen (row psrr)
* .ac with 1 V on VDD and the source's common mode held by its own source, independent of VDD
* (design-review R7); then the closed-loop gain from a 1 V differential input with VDD quiet.
* PSRR = |(OUTP-OUTN)/(VIP-VIN)| / |(OUTP-OUTN)/VDD| at 1 kHz, CLK static high and static low;
* post/psrr.py prints the worse (lower) of the two. Under mismatch the row draws its samples.
.include ../spice/sisfeed.spice
.param rs=0.1
Vdd vdd 0 dc {vdd} ac 1
* The source's common mode: a DC level of its own at half the corner's supply, carrying no ripple.
Vcm cms 0 dc {vdd/2}
Vsp sp cms dc 0 ac 0
Vsn sn cms dc 0 ac 0 180
Rsp sp vip {rs}
Rsn sn vin {rs}
Vclk clks 0 {vdd}
Rclk clks clk 1k
xdut vdd 0 vip vin clk outp outn sisfeed
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
* The operating point comes from ngspice's transient fallback (docs/failures.md), which
* finishes with gear integration at reltol 1e-4 and not with the trapezoidal default.
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save outp outn vip vin
* CLK static high
alter @vdd[acmag]=1
alter @vsp[acmag]=0
alter @vsn[acmag]=0
ac lin 1 1k 1k
wrdata psrr_supply_high.txt v(outp) v(outn)
alter @vdd[acmag]=0
alter @vsp[acmag]=0.5
alter @vsn[acmag]=0.5
ac lin 1 1k 1k
wrdata psrr_gain_high.txt v(outp) v(outn) v(vip) v(vin)
* CLK static low
alter vclk dc=0
alter @vdd[acmag]=1
alter @vsp[acmag]=0
alter @vsn[acmag]=0
ac lin 1 1k 1k
wrdata psrr_supply_low.txt v(outp) v(outn)
alter @vdd[acmag]=0
alter @vsp[acmag]=0.5
alter @vsn[acmag]=0.5
ac lin 1 1k 1k
wrdata psrr_gain_low.txt v(outp) v(outn) v(vip) v(vin)
.endc
.end
