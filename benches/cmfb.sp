* cmfb: phase margin of every common-mode feedback loop of sisfeed (row pm_cmfb)
* 1 V ac in series with each CMFB's VCM input: H = T/(1+T), no node broken
* each integrator's inputs on its own outputs, crossed: an operating point, the common mode free
.include ../spice/sisfeed.spice
.param rs=0.1 c1side=265 c2side=143 c3side=103
Vdd vdd 0 {vdd}
Vcm cms 0 {vdd/2}
Rsp cms vip {rs}
Rsn cms vin {rs}
*> clk high
*> health bias=xb vcm=vcm y=y1p:y1n:in,y2p:y2n:gmc,l1p:l1n:gmc,l2p:l2n:gmc out=outp,outn blocks=bias,in,int2,int2,int,sum,out inject=vcm
Vclk clks 0 {vdd}
Rclk clks clk 1k
xb vdd 0 ibin ibout ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcm sisfeed_bias
* I1 and its load
Vr1 vcm1 vcm dc 0 ac 1
xi1 vdd 0 y1n y1p clk y1p y1n ibin vcm1 sisfeed_in
xc1 y1p y1n cap_cmim w={c1side*1e-6} l={c1side*1e-6}
xl1 vdd 0 l1n l1p y1p y1n l1p l1n ibt2 ibb2 ibg2 vcm sisfeed_int2 cside={c2side}
* I2 and its load
Vr2 vcm2 vcm dc 0 ac 0
xi2 vdd 0 y2n y2p vcm vcm y2p y2n ibt3 ibb3 ibg3 vcm2 sisfeed_int2 cside={c2side}
xl2 vdd 0 l2n l2p y2p y2n l2p l2n ibt4 ibb4 ibg4 vcm sisfeed_int cside={c3side}
* S5, I5 in the 30 dB network, and the ADC's filter
Vr5 vcm5 vcm dc 0 ac 0
xs5 vdd 0 ai_p ai_n vcm vcm f5p f5n ibt5 ibb5 sisfeed_sum
xo5 vdd 0 f5p f5n outp outn ibout vcm5 sisfeed_out
xnet vip vin ai_p ai_n outp outn 0 sisfeed_gain30
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
.control
set wr_singlescale
set wr_vecnames
save y1p y1n y2p y2n outp outn
ac dec 100 1 1g
wrdata cmfb_in.txt v(y1p) v(y1n)
alter @vr1[acmag]=0
alter @vr2[acmag]=1
ac dec 100 1 1g
wrdata cmfb_gmc.txt v(y2p) v(y2n)
alter @vr2[acmag]=0
alter @vr5[acmag]=1
ac dec 100 1 1g
wrdata cmfb_out.txt v(outp) v(outn)
.endc
.end
