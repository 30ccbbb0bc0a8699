v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sisfeed_sum: summer S3-S5, through pair on It = 15 uA, bypass pair on Ib = It/8} -680 -560 0 0 0.5 0.5 {}
T {IBT and IBB: 5 uA each, sunk out of the cell by sisfeed_bias} -680 -500 0 0 0.25 0.25 {}
C {iopin.sym} -680 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -680 280 0 1 {name=p2 lab=VSS}
C {iopin.sym} 100 -120 0 0 {name=p3 lab=TP}
C {iopin.sym} -520 -120 0 1 {name=p4 lab=TN}
C {iopin.sym} 280 -120 0 1 {name=p5 lab=BP}
C {iopin.sym} 840 -120 0 0 {name=p6 lab=BN}
C {iopin.sym} 1160 60 0 0 {name=p7 lab=OP}
C {iopin.sym} 1160 0 0 0 {name=p8 lab=ON}
C {iopin.sym} -680 -280 0 1 {name=p9 lab=IBT}
C {iopin.sym} 1040 -280 0 0 {name=p10 lab=IBB}
N -680 -440 1000 -440 {lab=VDD}
N -680 280 1080 280 {lab=VSS}
L 4 -660 -420 180 -420 {dash=8}
L 4 180 -420 180 -30 {dash=8}
L 4 180 -30 -660 -30 {dash=8}
L 4 -660 -30 -660 -420 {dash=8}
T {through pair, It = 15 uA} -650 -415 0 0 0.4 0.4 {}
T {IBT diode: 2 units 8u/4u
at 2.5 uA, long for matching} -650 -250 0 0 0.25 0.25 {}
T {It = 6/2 x 5 uA = 15 uA;
Vdsat ~0.25 V leaves
0.5 V at ss_cold} -90 -390 0 0 0.25 0.25 {}
T {7.5 uA each in 320u/1u:
weak inversion, gm/Id ~21,
gt = gm ~160 uS} -370 -80 0 0 0.25 0.25 {}
T {tail wire, estimate} -150 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -340 0 1 {name=MDT l=4u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -340 0 0 {name=MTT l=4u w=8u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
N -520 -370 -520 -440 {lab=VDD}
N -200 -370 -200 -440 {lab=VDD}
N -520 -340 -580 -340 {lab=VDD}
C {lab_pin.sym} -580 -340 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -200 -340 -140 -340 {lab=VDD}
C {lab_pin.sym} -140 -340 0 1 {name=l2 sig_type=std_logic lab=VDD}
N -480 -340 -240 -340 {lab=IBT}
N -520 -310 -520 -280 {lab=IBT}
N -680 -280 -420 -280 {lab=IBT}
N -420 -280 -420 -340 {lab=IBT}
N -200 -310 -200 -220 {lab=ST}
N -400 -220 0 -220 {lab=ST}
C {lab_wire.sym} -260 -220 0 0 {name=l3 sig_type=std_logic lab=ST}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -120 0 0 {name=MTN l=1u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -120 0 1 {name=MTP l=1u w=320u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
N -400 -150 -400 -220 {lab=ST}
N 0 -150 0 -220 {lab=ST}
N -400 -120 -340 -120 {lab=ST}
C {lab_pin.sym} -340 -120 0 1 {name=l4 sig_type=std_logic lab=ST}
N 0 -120 -60 -120 {lab=ST}
C {lab_pin.sym} -60 -120 0 0 {name=l5 sig_type=std_logic lab=ST}
N -520 -120 -440 -120 {lab=TN}
N 40 -120 100 -120 {lab=TP}
N -160 -220 -160 -190 {lab=ST}
N -160 -130 -160 -110 {lab=VSS}
C {lab_pin.sym} -160 -110 0 0 {name=l6 sig_type=std_logic lab=VSS}
L 4 220 -420 1120 -420 {dash=8}
L 4 1120 -420 1120 -30 {dash=8}
L 4 1120 -30 220 -30 {dash=8}
L 4 220 -30 220 -420 {dash=8}
T {bypass pair, Ib = It/8} 230 -415 0 0 0.4 0.4 {}
T {Ib = 3/8 x 5 uA = 1.875 uA
= It/8 (controlled saturation)} 610 -320 0 0 0.25 0.25 {}
T {IBB diode: 8 units 2u/4u
at 0.625 uA each} 840 -250 0 0 0.25 0.25 {}
T {0.94 uA each in 4u/2u: strong inversion,
gm/Id ~9.5, gb/gt ~1/18,
within 10 % of linear to +-0.16 V} 400 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -340 0 0 {name=MDB l=4u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -340 0 1 {name=MTB l=4u w=2u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
N 560 -370 560 -440 {lab=VDD}
N 900 -370 900 -440 {lab=VDD}
N 560 -340 500 -340 {lab=VDD}
C {lab_pin.sym} 500 -340 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 900 -340 960 -340 {lab=VDD}
C {lab_pin.sym} 960 -340 0 1 {name=l8 sig_type=std_logic lab=VDD}
N 600 -340 860 -340 {lab=IBB}
N 900 -310 900 -280 {lab=IBB}
N 800 -280 1040 -280 {lab=IBB}
N 800 -280 800 -340 {lab=IBB}
N 560 -310 560 -220 {lab=SB}
N 380 -220 740 -220 {lab=SB}
C {lab_wire.sym} 500 -220 0 0 {name=l9 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -120 0 1 {name=MBN l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -120 0 0 {name=MBP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 380 -150 380 -220 {lab=SB}
N 740 -150 740 -220 {lab=SB}
N 380 -120 440 -120 {lab=SB}
C {lab_pin.sym} 440 -120 0 1 {name=l10 sig_type=std_logic lab=SB}
N 740 -120 680 -120 {lab=SB}
C {lab_pin.sym} 680 -120 0 0 {name=l11 sig_type=std_logic lab=SB}
N 280 -120 340 -120 {lab=BP}
N 780 -120 840 -120 {lab=BN}
N -400 -90 -400 60 {lab=OP}
N 740 -90 740 60 {lab=OP}
N -400 60 1160 60 {lab=OP}
N 0 -90 0 0 {lab=ON}
N 380 -90 380 0 {lab=ON}
N 0 0 1160 0 {lab=ON}
T {TP - TN > 0 or BP - BN > 0: more current into OP} -380 80 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 960 170 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1080 170 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -160 -160 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
N 960 60 960 140 {lab=OP}
N 960 200 960 280 {lab=VSS}
N 1080 0 1080 140 {lab=ON}
N 1080 200 1080 280 {lab=VSS}
T {OP, ON wires to the
integrator's folding
nodes, estimates} 790 150 0 0 0.25 0.25 {}
