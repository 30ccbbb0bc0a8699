* The same cut-down sisfeed_in as an extraction names it: devices renumbered in another order,
* the labelled nets kept, an unlabelled net named by position. Written for tests/test_noise.py.
.subckt sisfeed_in VDD VSS INP INN CLK OUTP OUTN IBIAS VCM
X0 OUTP gnp nsp VSS sg13_hv_nmos w=40u l=1u ng=4
X1 fb g2 tail tail sg13_hv_pmos w=800u l=0.5u ng=40
X2 fa g1 tail tail sg13_hv_pmos w=800u l=0.5u ng=40
X3 a_120_44# IBIAS VDD VDD sg13_hv_pmos w=384u l=2u ng=48
X4 fa p1 nsn VSS sg13_hv_nmos w=4u l=0.45u ng=1
X5 INP p1 g1 VSS sg13_hv_nmos w=10u l=0.45u ng=2
X6 fa vbn VSS VSS sg13_hv_nmos w=52u l=4u ng=4
X7 ga fa VSS VSS sg13_hv_nmos w=40u l=4u ng=4
X8 ta IBIAS VDD VDD sg13_hv_pmos w=24u l=2u ng=6
X9 gpp psp VDD VDD sg13_hv_pmos w=4u l=2u ng=1
X10 ks1 ks2 VSS rhigh w=0.5u l=70u b=0
C0 fa VSS 20f
.ends
