* i1: the input stage I1 for the model's parameters, CLK frozen
* held at VCM: current against e, vd, VDD; then let go: ac transfer for C1
*> seed xbias xi1 xi2 ibin ibt2 ibb2 ibg2 vcm y1p y1n y2p y2n
.param rs=0.1
* Newton's iteration limits of the operating point and of each DC sweep point
.options itl1=500 itl2=500
Vdd vdd 0 dc {vdd} ac 0
xbias vdd 0 ibin ibout ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcm sisfeed_bias
* sinks that feed no block here, loaded as a block would load them
Rl1 vdd ibout 100k
Rl2 vdd ibt3 100k
Rl3 vdd ibb3 100k
Rl4 vdd ibg3 100k
Rl5 vdd ibt4 100k
Rl6 vdd ibb4 100k
Rl7 vdd ibg4 100k
Rl8 vdd ibt5 100k
Rl9 vdd ibb5 100k
* e: common mode VDD/2, rs a side
Vcm cms 0 {vdd/2}
Vep sp cms dc 0 ac 0.5
Een sn cms sp cms -1
Rsp sp inp {rs}
Rsn sn inn {rs}
* frozen clock through 1 kOhm
Vclk clks 0 {clkv}
Rclk clks clk 1k
xi1 vdd 0 inp inn clk y1p y1n ibin vcm sisfeed_in
xc1 y1p y1n cap_cmim w={c1side*1e-6} l={c1side*1e-6}
xi2 vdd 0 cms cms y1p y1n y2p y2n ibt2 ibb2 ibg2 vcm sisfeed_int2 cside={c2side}
* the load's own outputs held near VCM, so that its gain leaves no free high-gain node
Ro2p y2p vcmb 10k
Ro2n y2n vcmb 10k
* the holder: the bias cell's VCM, buffered, vd/2 a side
Ecm vcmb 0 vcm 0 1
Vhp hp vcmb dc 0
Ehn hn vcmb hp vcmb -1
Rhp y1p hp 1m
Rhn y1n hn 1m
.control
set wr_singlescale
set wr_vecnames
dc vep 0 0.1 0.002
wrdata i1_ep.txt v(inp) v(inn) i(vhp) i(ehn)
dc vep 0 -0.1 -0.002
wrdata i1_en.txt v(inp) v(inn) i(vhp) i(ehn)
dc vep -0.0002 0.0002 0.00002
wrdata i1_e0.txt v(inp) v(inn) i(vhp) i(ehn)
let g = ((i(vhp)[20] - i(ehn)[20]) - (i(vhp)[0] - i(ehn)[0]))/2/((v(inp)[20] - v(inn)[20]) - (v(inp)[0] - v(inn)[0]))
let null = -(i(vhp)[10] - i(ehn)[10])/2/g/2
set null = $&null
dc vhp 0 0.45 0.01
wrdata i1_vp.txt v(y1p) v(y1n) i(vhp) i(ehn)
dc vhp 0 -0.45 -0.01
wrdata i1_vn.txt v(y1p) v(y1n) i(vhp) i(ehn)
alter @vep[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1k 1k
wrdata i1_vdd.txt v(vdd) i(vhp) i(ehn)
alter @vdd[acmag] = 0
alter @vep[acmag] = 0.5
* let go to 100 MOhm a side (which leaves C alone: 1/H gains a real part), e cancelling the raw offset
alter vep dc = $null
alter rhp = 1e8
alter rhn = 1e8
op
print v(y1p)-v(y1n) > i1_free_op.txt
ac dec 10 1 100k
wrdata i1_free.txt v(inp) v(inn) v(y1p) v(y1n)
.endc
