* int: the gm-C integrators I2, I3, I4 for the model's parameters
* held at VCM: current against e, x, vd; then let go: ac transfer for C_k
* S5 held at I5's folding nodes' common mode vf5 (the amplifier's): current against e, x
*> seed xbias xi2 xi3 xi4 xs5 xbl=xbias xl2=xi3 xl3=xi4 xl4=xi4 ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcm y2p y2n y3p y3n y4p y4n
.param rs=0.1
* Newton's iteration limits of the operating point and of each DC sweep point
.options itl1=500 itl2=500
Vdd vdd 0 {vdd}
xbias vdd 0 ibin ibout ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcm sisfeed_bias
xbl vdd 0 lin lout lt2 lb2 lg2 lt3 lb3 lg3 lt4 lb4 lg4 lt5 lb5 vcml sisfeed_bias
* sinks that feed no block here, loaded as a block would load them
Rl1 vdd ibin 100k
Rl2 vdd ibout 100k
Rl5 vdd lin 100k
Rl6 vdd lout 100k
Rl7 vdd lt5 100k
Rl8 vdd lb5 100k
* e: common mode VDD/2, rs a side
Vcm cms 0 {vdd/2}
Vep sp cms dc 0 ac 0.5
Een sn cms sp cms -1
Rsp sp inp {rs}
Rsn sn inn {rs}
* bypass inputs x2..x4 about the bias cell's VCM (buffered), rs a side
Ecm vcmb 0 vcm 0 1
Vb2 b2p vcmb dc 0
Eb2 b2n vcmb b2p vcmb -1
Vb3 b3p vcmb dc 0
Eb3 b3n vcmb b3p vcmb -1
Vb4 b4p vcmb dc 0
Eb4 b4n vcmb b4p vcmb -1
Rb2p b2p x2p {rs}
Rb2n b2n x2n {rs}
Rb3p b3p x3p {rs}
Rb3n b3n x3n {rs}
Rb4p b4p x4p {rs}
Rb4n b4n x4n {rs}
Vb5 b5p vcmb dc 0
Eb5 b5n vcmb b5p vcmb -1
Rb5p b5p x5p {rs}
Rb5n b5n x5n {rs}
* the integrators as in sisfeed_amp
xi2 vdd 0 inp inn x2p x2n y2p y2n ibt2 ibb2 ibg2 vcm sisfeed_int2 cside={c2side}
xi3 vdd 0 inp inn x3p x3n y3p y3n ibt3 ibb3 ibg3 vcm sisfeed_int cside={c3side}
xi4 vdd 0 inp inn x4p x4n y4p y4n ibt4 ibb4 ibg4 vcm sisfeed_int cside={c4side}
xs5 vdd 0 inp inn x5p x5n f5p f5n ibt5 ibb5 sisfeed_sum
* their loads: the next summer's bypass pair
xl2 vdd 0 cms cms y2p y2n l2p l2n lt3 lb3 lg3 vcml sisfeed_int cside={c3side}
xl3 vdd 0 cms cms y3p y3n l3p l3n lt4 lb4 lg4 vcml sisfeed_int cside={c4side}
xl4 vdd 0 cms cms y4p y4n l4p l4n lt2 lb2 lg2 vcml sisfeed_int cside={c4side}
* the loads' own outputs held near VCM, so that their gain leaves no free high-gain node
Ro2p l2p vcmb 10k
Ro2n l2n vcmb 10k
Ro3p l3p vcmb 10k
Ro3n l3n vcmb 10k
Ro4p l4p vcmb 10k
Ro4n l4n vcmb 10k
* the holders, vd/2 a side
Vh2 h2p vcmb dc 0
Eh2 h2n vcmb h2p vcmb -1
Vh3 h3p vcmb dc 0
Eh3 h3n vcmb h3p vcmb -1
Vh4 h4p vcmb dc 0
Eh4 h4n vcmb h4p vcmb -1
Rh2p y2p h2p 1m
Rh2n y2n h2n 1m
Rh3p y3p h3p 1m
Rh3n y3n h3n 1m
Rh4p y4p h4p 1m
Rh4n y4n h4n 1m
Vf5 vf5s 0 {vf5}
Vh5 h5p vf5s dc 0
Eh5 h5n vf5s h5p vf5s -1
Rh5p f5p h5p 1m
Rh5n f5n h5n 1m
.control
set wr_singlescale
set wr_vecnames
dc vep 0 0.2 0.005
wrdata int_ep.txt v(inp) v(inn) i(vh2) i(eh2) i(vh3) i(eh3) i(vh4) i(eh4) i(vh5) i(eh5)
dc vep 0 -0.2 -0.005
wrdata int_en.txt v(inp) v(inn) i(vh2) i(eh2) i(vh3) i(eh3) i(vh4) i(eh4) i(vh5) i(eh5)
dc vep -0.0002 0.0002 0.00002
wrdata int_e0.txt v(inp) v(inn) i(vh2) i(eh2) i(vh3) i(eh3) i(vh4) i(eh4) i(vh5) i(eh5)
dc vb2 0 0.3 0.005
wrdata int2_xp.txt v(x2p) v(x2n) i(vh2) i(eh2)
dc vb2 0 -0.3 -0.005
wrdata int2_xn.txt v(x2p) v(x2n) i(vh2) i(eh2)
dc vb2 -0.002 0.002 0.0002
wrdata int2_x0.txt v(x2p) v(x2n) i(vh2) i(eh2)
let null2 = -(i(vh2)[10] - i(eh2)[10])/((i(vh2)[20] - i(eh2)[20]) - (i(vh2)[0] - i(eh2)[0]))*((v(x2p)[20] - v(x2n)[20]) - (v(x2p)[0] - v(x2n)[0]))/2
set null2 = $&null2
dc vb3 0 0.3 0.005
wrdata int3_xp.txt v(x3p) v(x3n) i(vh3) i(eh3)
dc vb3 0 -0.3 -0.005
wrdata int3_xn.txt v(x3p) v(x3n) i(vh3) i(eh3)
dc vb3 -0.002 0.002 0.0002
wrdata int3_x0.txt v(x3p) v(x3n) i(vh3) i(eh3)
let null3 = -(i(vh3)[10] - i(eh3)[10])/((i(vh3)[20] - i(eh3)[20]) - (i(vh3)[0] - i(eh3)[0]))*((v(x3p)[20] - v(x3n)[20]) - (v(x3p)[0] - v(x3n)[0]))/2
set null3 = $&null3
dc vb4 0 0.3 0.005
wrdata int4_xp.txt v(x4p) v(x4n) i(vh4) i(eh4)
dc vb4 0 -0.3 -0.005
wrdata int4_xn.txt v(x4p) v(x4n) i(vh4) i(eh4)
dc vb4 -0.002 0.002 0.0002
wrdata int4_x0.txt v(x4p) v(x4n) i(vh4) i(eh4)
let null4 = -(i(vh4)[10] - i(eh4)[10])/((i(vh4)[20] - i(eh4)[20]) - (i(vh4)[0] - i(eh4)[0]))*((v(x4p)[20] - v(x4n)[20]) - (v(x4p)[0] - v(x4n)[0]))/2
set null4 = $&null4
dc vb5 0 0.3 0.005
wrdata int5_xp.txt v(x5p) v(x5n) i(vh5) i(eh5)
dc vb5 0 -0.3 -0.005
wrdata int5_xn.txt v(x5p) v(x5n) i(vh5) i(eh5)
dc vb5 -0.002 0.002 0.0002
wrdata int5_x0.txt v(x5p) v(x5n) i(vh5) i(eh5)
dc vh2 0 0.15 0.003
wrdata int2_vp.txt v(y2p) v(y2n) i(vh2) i(eh2)
dc vh2 0 -0.15 -0.003
wrdata int2_vn.txt v(y2p) v(y2n) i(vh2) i(eh2)
dc vh3 0 0.15 0.003
wrdata int3_vp.txt v(y3p) v(y3n) i(vh3) i(eh3)
dc vh3 0 -0.15 -0.003
wrdata int3_vn.txt v(y3p) v(y3n) i(vh3) i(eh3)
dc vh4 0 0.15 0.003
wrdata int4_vp.txt v(y4p) v(y4n) i(vh4) i(eh4)
dc vh4 0 -0.15 -0.003
wrdata int4_vn.txt v(y4p) v(y4n) i(vh4) i(eh4)
* let go to 100 MOhm a side, each bypass input cancelling its stage's offset
alter vb2 dc = $null2
alter vb3 dc = $null3
alter vb4 dc = $null4
alter rh2p = 1e8
alter rh2n = 1e8
alter rh3p = 1e8
alter rh3n = 1e8
alter rh4p = 1e8
alter rh4n = 1e8
op
print v(y2p)-v(y2n) v(y3p)-v(y3n) v(y4p)-v(y4n) > int_free_op.txt
ac dec 10 1 1meg
wrdata int_free.txt v(inp) v(inn) v(y2p) v(y2n) v(y3p) v(y3n) v(y4p) v(y4n)
.endc
