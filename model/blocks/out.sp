* out: summer S5 into the output stage I5, and the gain network, for the model's parameters
* the chain, offset cancelled: ac transfers and swing; the network's resistors
*> seed xbias xs5 xo5 ibout ibt5 ibb5 vcm f5p f5n outp outn
.param rs=0.1
* Newton's iteration limits of the operating point and of each DC sweep point
.options itl1=500 itl2=500
Vdd vdd 0 {vdd}
xbias vdd 0 ibin ibout ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcm sisfeed_bias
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
dc vb5 -0.0002 0.0002 0.00002
wrdata out_x0.txt v(x5p) v(x5n) v(outp) v(outn)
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
dc vep 0 0.02 0.002
wrdata out_swp.txt v(inp) v(inn) v(outp) v(outn)
dc vep 0 -0.02 -0.002
wrdata out_swn.txt v(inp) v(inn) v(outp) v(outn)
.endc
