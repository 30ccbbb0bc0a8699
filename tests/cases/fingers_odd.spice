* Fingers that cannot be merged as they are: a bare word among the parameters (X2), a missing ps
* (X3), m=2 (X4), and two fingers of one device with pre_layout unlike (X5, X6).
.subckt odd d g s b
X1 d g s b sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X2 d g s b sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u fast
X3 d g s b sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p w=10u l=1u
X4 d g s b sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u m=2
X5 d s g b sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X6 d s g b sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=1
.ends odd
