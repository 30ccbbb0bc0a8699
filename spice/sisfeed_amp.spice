* sisfeed_amp: the five-stage nested feedforward amplifier, without its gain network
* A(s) = (w5/s) [1 + (w4/s) [1 + (w3/s) [1 + (w2/s) (1 + w1/s)]]]
* w1 = (gb2/gt2) g1/C1, w2 = (gb3/gt3) gt2/C2, w3 = (gb4/gt4) gt3/C3, w4 = (gb5/gt5) gt4/C4,
* w5 = (gt5/Cm) gm2 RL/(1 + gm2 RL); every stage non-inverting (doc/design.md, Polarity)
* cap_cmim sides in um, about 1.5 fF/um2
.subckt sisfeed_amp VDD VSS INP INN CLK OUTP OUTN c1side=265 c2side=143 c3side=103 c4side=80
* bias: constant-gm beta multiplier, 5 uA a port
xbias VDD VSS ibin ibout ibt2 ibb2 ibg2 ibt3 ibb3 ibg3 ibt4 ibb4 ibg4 ibt5 ibb5 vcm sisfeed_bias
* I1, C1 265 um (105 pF, w1 about 12 kHz): damps the slowest pair after an overload;
* 303 um raised the later stages' noise over 15 nV/rtHz at ss_hot (doc/failures.md)
xi1 VDD VSS INP INN CLK y1p y1n ibin vcm sisfeed_in
xc1 y1p y1n cap_cmim w={c1side*1e-6} l={c1side*1e-6}
* I2: S2, bypass y1 through the 1/128-class attenuating pair
xi2 VDD VSS INP INN y1p y1n y2p y2n ibt2 ibb2 ibg2 vcm sisfeed_int2 cside={c2side}
* I3, I4
xi3 VDD VSS INP INN y2p y2n y3p y3n ibt3 ibb3 ibg3 vcm sisfeed_int cside={c3side}
xi4 VDD VSS INP INN y3p y3n y4p y4n ibt4 ibb4 ibg4 vcm sisfeed_int cside={c4side}
* S5 into the class-AB Miller output stage I5
xs5 VDD VSS INP INN y4p y4n f5p f5n ibt5 ibb5 sisfeed_sum
xo5 VDD VSS f5p f5n OUTP OUTN ibout vcm sisfeed_out
.ends sisfeed_amp
