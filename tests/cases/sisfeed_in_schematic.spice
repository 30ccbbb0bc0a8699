* A cut-down sisfeed_in as xschem names it: the pair, a folding sink, a top source, an NMOS
* booster and a switch of each chopper inside the choppers; a cascode, a PMOS booster and the
* tail outside them. Written for tests/test_noise.py.
.subckt sisfeed_gain30 VIP VIN INP INN OUTP OUTN VSS
XRFP1 OUTP rfp_1 VSS rsil w=10e-6 l=149.4e-6 m=1 b=0
.ends
.subckt sisfeed_in VDD VSS INP INN CLK OUTP OUTN IBIAS VCM
XMT1 tc IBIAS VDD VDD sg13_hv_pmos w=384u l=2u ng=48 m=1
XSI1N INP p1 g1 VSS sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XM1 fa g1 tail tail sg13_hv_pmos w=800u l=0.5u ng=40 m=1
XM2 fb g2 tail tail sg13_hv_pmos
+ w=800u l=0.5u ng=40 m=1
XMN1 fa vbn VSS VSS sg13_hv_nmos w=52u l=4u ng=4 m=1
XCPFA fa VSS cparasitic C=20f
XSF1 fa p1 nsn VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMC1 OUTP gnp nsp VSS sg13_hv_nmos w=40u l=1u ng=4 m=1
XMA1 ga fa VSS VSS sg13_hv_nmos w=40u l=4u ng=4 m=1
XMP1 ta IBIAS VDD VDD sg13_hv_pmos w=24u l=2u ng=6 m=1
XMA5 gpp psp VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XRK1 ks1 ks2 VSS rhigh w=0.5u l=70u m=1 b=0
.ends
