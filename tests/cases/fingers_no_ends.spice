* A subcircuit that is never closed.
.subckt open d g s b
X1 d g s b sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u
