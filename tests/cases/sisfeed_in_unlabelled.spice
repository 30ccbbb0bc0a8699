* An extraction of sisfeed_in whose nets inside the choppers carry no labels: the chopped devices
* cannot be told apart, so the noise post must fail. Written for tests/test_noise.py.
.subckt sisfeed_in VDD VSS INP INN CLK OUTP OUTN IBIAS VCM
X0 OUTP gnp nsp VSS sg13_hv_nmos w=40u l=1u ng=4
X1 a_10_2# a_12_2# a_14_2# a_14_2# sg13_hv_pmos w=800u l=0.5u ng=40
.ends
