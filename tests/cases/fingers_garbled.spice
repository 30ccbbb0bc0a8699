* A finger whose ad is not a number.
.subckt garbled d g s b
X1 d g s b sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
X2 s g d b sg13_hv_nmos ad=1.9x pd=10.38u as=1.9p ps=10.38u w=10u l=1u
.ends garbled
