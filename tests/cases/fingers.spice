* Fingers as an extraction writes them: three of one device (X2 with drain and source the other
* way round, X3 continued on a + line), and devices that differ from them only in gate, in l or in bulk.
.subckt fingers VDD VSS fa tail g1 g2
X1 fa g1 tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.5u pre_layout=0
C1 fa tail 3.5f
X2 tail g1 fa tail sg13_hv_pmos ad=1.5p pd=9u as=2.5p ps=11u w=20u l=0.5u pre_layout=0
X8 fa VSS cap_cmim l=6u w=6u
X3 fa g1 tail tail sg13_hv_pmos ad=1.1p pd=7.123456u as=1.2p ps=8u
+ w=10u l=0.5u ng=2 pre_layout=0
X4 fa g2 tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.5u pre_layout=0
* a comment between devices
X5 fa g1 tail tail sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=1u pre_layout=0
X6 fa g1 tail VDD sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.5u pre_layout=0
X9 VSS fa VSS rhigh l=98u
+ w=0.5u
X7 fa g1 VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.13u
Rfloat1 g2 0 1e15
.ends fingers
