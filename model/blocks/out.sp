* out: summer S5 into the output stage I5, and the gain network, for the model's parameters
* a held copy of S5: current against e, x; the chain, offset cancelled: ac transfers and swing
*> seed xbias xs5 xo5 xs5h=xs5 xbl=xbias ibout ibt5 ibb5 vcm f5p f5n outp outn
.param rs=0.1
* Newton's iteration limits of the operating point and of each DC sweep point
.options itl1=500 itl2=500
Vdd vdd 0 {vdd}
xbias vdd 0 ibin ibout ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcm sisfeed_bias
xbl vdd 0 lin lout lt2 lb2 lg2 lt3 lb3 lg3 lt4 lb4 lg4 lt5 lb5 vcml sisfeed_bias
* sinks that feed no block here, loaded as a block would load them
Rl1 vdd ibin 100k
Rl2 vdd ibt2 100k
Rl3 vdd ibb2 100k
Rl4 vdd ibg2 100k
Rl5 vdd ibt3 100k
Rl6 vdd ibb3 100k
Rl7 vdd ibg3 100k
Rl8 vdd ibt4 100k
Rl9 vdd ibb4 100k
Rl10 vdd ibg4 100k
Rl11 vdd lin 100k
Rl12 vdd lout 100k
Rl13 vdd lt2 100k
Rl14 vdd lb2 100k
Rl15 vdd lg2 100k
Rl16 vdd lt3 100k
Rl17 vdd lb3 100k
Rl18 vdd lg3 100k
Rl19 vdd lt4 100k
Rl20 vdd lb4 100k
Rl21 vdd lg4 100k
* e: common mode VDD/2, rs a side
Vcm cms 0 {vdd/2}
Vep sp cms dc 0 ac 0.5
Een sn cms sp cms -1
Rsp sp inp {rs}
Rsn sn inn {rs}
* bypass input x about the bias cell's VCM (buffered), rs a side
Ecm vcmb 0 vcm 0 1
Vb5 b5p vcmb dc 0 ac 0
Eb5 b5n vcmb b5p vcmb -1
Rb5p b5p x5p {rs}
Rb5n b5n x5n {rs}
* the chain as in sisfeed_amp, and its load as in sisfeed
xs5 vdd 0 inp inn x5p x5n f5p f5n ibt5 ibb5 sisfeed_sum
xo5 vdd 0 f5p f5n outp outn ibout vcm sisfeed_out
Rlp outp lp 500
Clp lp 0 20n
Rln outn ln 500
Cln ln 0 20n
xnet cms cms gip gin outp outn 0 sisfeed_gain30
Rgp gip cms {rs}
Rgn gin cms {rs}
* the copy of S5, held at the chain's folding nodes' common mode, vd/2 a side
xs5h vdd 0 inp inn x5p x5n hp hn lt5 lb5 sisfeed_sum
Bfcm fcm 0 v=(v(f5p)+v(f5n))/2
Vh hq fcm dc 0
Eh hm fcm hq fcm -1
Rhp hp hq 1m
Rhn hn hm 1m
* the network's resistors: 0.1 V across Rin (VIP to INN), then across Rf (OUTP to INN)
Vti rip cms dc 0.1
Vtf rfp cms dc 0.1
xrin rip cms rin_p rin_n cms cms 0 sisfeed_gain30
xrf cms cms rf_p rf_n rfp cms 0 sisfeed_gain30
Vri rin_n cms 0
Vrf rf_n cms 0
.control
set wr_singlescale
set wr_vecnames
op
let vcmo = (v(outp) + v(outn))/2
print i(vti) i(vtf) vcmo > out_op.txt
dc vep 0 0.3 0.01
wrdata out_ep.txt v(inp) v(inn) i(vh) i(eh)
dc vep 0 -0.3 -0.01
wrdata out_en.txt v(inp) v(inn) i(vh) i(eh)
dc vep -0.0002 0.0002 0.00002
wrdata out_e0.txt v(inp) v(inn) i(vh) i(eh)
dc vb5 0 0.3 0.01
wrdata out_xp.txt v(x5p) v(x5n) i(vh) i(eh)
dc vb5 0 -0.3 -0.01
wrdata out_xn.txt v(x5p) v(x5n) i(vh) i(eh)
dc vb5 -0.002 0.002 0.0002
wrdata out_x0.txt v(x5p) v(x5n) i(vh) i(eh) v(outp) v(outn)
let null = -(v(outp)[10] - v(outn)[10])/((v(outp)[20] - v(outn)[20]) - (v(outp)[0] - v(outn)[0]))*((v(x5p)[20] - v(x5n)[20]) - (v(x5p)[0] - v(x5n)[0]))/2
set null = $&null
alter vb5 dc = $null
op
print v(outp)-v(outn) > out_free_op.txt
ac dec 10 1 10meg
wrdata out_free_e.txt v(inp) v(inn) v(outp) v(outn)
alter @vep[acmag] = 0
alter @vb5[acmag] = 0.5
ac dec 10 1 10meg
wrdata out_free_x.txt v(x5p) v(x5n) v(outp) v(outn)
dc vep 0 0.02 0.001
wrdata out_swp.txt v(inp) v(inn) v(outp) v(outn)
dc vep 0 -0.02 -0.001
wrdata out_swn.txt v(inp) v(inn) v(outp) v(outn)
.endc
