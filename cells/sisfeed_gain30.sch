v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sisfeed_gain30: inverting gain network} 760 1970 0 0 0.45 0.45 {}
T {Rf / Rin = 2000 / 63.16 Ohm = 31.67 (30.01 dB)} 760 2020 0 0 0.3 0.3 {}
T {P side: VIP-Rin-INN, OUTP-Rf-INN; N side: VIN-Rin-INP, OUTN-Rf-INP
one unit for every resistor: rsil 10u x 149.4u, 105.26 Ohm at tt,
wide against the end-resistance spread (R4)
layout: the P and N units interdigitated (P N P N ...),
a dummy at each row end} 760 2070 0 0 0.25 0.25 {}
C {ipin.sym} -140 360 0 0 {name=p1 lab=VIP}
C {ipin.sym} -140 1420 0 0 {name=p2 lab=VIN}
C {iopin.sym} 380 1860 0 0 {name=p3 lab=INP}
C {iopin.sym} 380 800 0 0 {name=p4 lab=INN}
C {iopin.sym} 1380 720 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 1380 1780 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -140 2210 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 2150 1 1 {name=RD1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1240 720 1 0 {name=RFP1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1240 1780 1 0 {name=RFN1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1120 720 1 0 {name=RFP2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1120 1780 1 0 {name=RFN2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1000 720 1 0 {name=RFP3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1000 1780 1 0 {name=RFN3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 880 720 1 0 {name=RFP4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 880 1780 1 0 {name=RFN4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 760 720 1 0 {name=RFP5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 760 1780 1 0 {name=RFN5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 640 720 1 0 {name=RFP6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 640 1780 1 0 {name=RFN6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 640 360 3 1 {name=RFP7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 640 1420 3 1 {name=RFN7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 760 360 3 1 {name=RFP8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 760 1420 3 1 {name=RFN8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 880 360 3 1 {name=RFP9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 880 1420 3 1 {name=RFN9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1000 360 3 1 {name=RFP10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1000 1420 3 1 {name=RFN10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1120 360 3 1 {name=RFP11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1120 1420 3 1 {name=RFN11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1240 360 3 1 {name=RFP12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1240 1420 3 1 {name=RFN12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1240 0 1 0 {name=RFP13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1240 1060 1 0 {name=RFN13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1120 0 1 0 {name=RFP14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1120 1060 1 0 {name=RFN14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1000 0 1 0 {name=RFP15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1000 1060 1 0 {name=RFN15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 880 0 1 0 {name=RFP16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 880 1060 1 0 {name=RFN16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 760 0 1 0 {name=RFP17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 760 1060 1 0 {name=RFN17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 640 0 1 0 {name=RFP18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 640 1060 1 0 {name=RFN18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 520 0 1 0 {name=RFP19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 520 1060 1 0 {name=RFN19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 2150 1 1 {name=RD2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 2150 1 1 {name=RD3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 0 3 1 {name=RIP1_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 1060 3 1 {name=RIN1_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 0 3 1 {name=RIP1_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 1060 3 1 {name=RIN1_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 0 3 1 {name=RIP1_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 1060 3 1 {name=RIN1_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 180 3 1 {name=RIP2_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 1240 3 1 {name=RIN2_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 180 3 1 {name=RIP2_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 1240 3 1 {name=RIN2_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 180 3 1 {name=RIP2_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 1240 3 1 {name=RIN2_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 360 3 1 {name=RIP3_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 1420 3 1 {name=RIN3_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 360 3 1 {name=RIP3_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 1420 3 1 {name=RIN3_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 360 3 1 {name=RIP3_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 1420 3 1 {name=RIN3_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 540 3 1 {name=RIP4_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 1600 3 1 {name=RIN4_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 540 3 1 {name=RIP4_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 1600 3 1 {name=RIN4_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 540 3 1 {name=RIP4_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 1600 3 1 {name=RIN4_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 720 3 1 {name=RIP5_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 1780 3 1 {name=RIN5_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 720 3 1 {name=RIP5_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 1780 3 1 {name=RIN5_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 720 3 1 {name=RIP5_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 1780 3 1 {name=RIN5_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 360 2150 1 1 {name=RD4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
L 4 -110 -90 310 -90 {dash=8}
L 4 310 -90 310 880 {dash=8}
L 4 310 880 -110 880 {dash=8}
L 4 -110 880 -110 -90 {dash=8}
T {rin (VIP to INN)} -100 -85 0 0 0.4 0.4 {}
T {3 units in series x 5 in parallel
= 63.16 Ohm} -100 -55 0 0 0.25 0.25 {}
N -140 360 -80 360 {lab=VIP}
N -80 0 -80 720 {lab=VIP}
N -80 0 -30 0 {lab=VIP}
N 30 0 90 0 {lab=rip1_1}
C {lab_wire.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=rip1_1}
N 150 0 210 0 {lab=rip1_2}
C {lab_wire.sym} 200 0 0 0 {name=l2 sig_type=std_logic lab=rip1_2}
N 270 0 340 0 {lab=INN}
N -80 180 -30 180 {lab=VIP}
N 30 180 90 180 {lab=rip2_1}
C {lab_wire.sym} 80 180 0 0 {name=l3 sig_type=std_logic lab=rip2_1}
N 150 180 210 180 {lab=rip2_2}
C {lab_wire.sym} 200 180 0 0 {name=l4 sig_type=std_logic lab=rip2_2}
N 270 180 340 180 {lab=INN}
N -80 360 -30 360 {lab=VIP}
N 30 360 90 360 {lab=rip3_1}
C {lab_wire.sym} 80 360 0 0 {name=l5 sig_type=std_logic lab=rip3_1}
N 150 360 210 360 {lab=rip3_2}
C {lab_wire.sym} 200 360 0 0 {name=l6 sig_type=std_logic lab=rip3_2}
N 270 360 340 360 {lab=INN}
N -80 540 -30 540 {lab=VIP}
N 30 540 90 540 {lab=rip4_1}
C {lab_wire.sym} 80 540 0 0 {name=l7 sig_type=std_logic lab=rip4_1}
N 150 540 210 540 {lab=rip4_2}
C {lab_wire.sym} 200 540 0 0 {name=l8 sig_type=std_logic lab=rip4_2}
N 270 540 340 540 {lab=INN}
N -80 720 -30 720 {lab=VIP}
N 30 720 90 720 {lab=rip5_1}
C {lab_wire.sym} 80 720 0 0 {name=l9 sig_type=std_logic lab=rip5_1}
N 150 720 210 720 {lab=rip5_2}
C {lab_wire.sym} 200 720 0 0 {name=l10 sig_type=std_logic lab=rip5_2}
N 270 720 340 720 {lab=INN}
N 340 0 340 800 {lab=INN}
N 340 800 380 800 {lab=INN}
L 4 460 -90 1350 -90 {dash=8}
L 4 1350 -90 1350 880 {dash=8}
L 4 1350 880 460 880 {dash=8}
L 4 460 880 460 -90 {dash=8}
T {rf (OUTP to INN)} 470 -85 0 0 0.4 0.4 {}
T {19 units in series = 2000 Ohm} 470 -55 0 0 0.25 0.25 {}
N 340 0 490 0 {lab=INN}
N 550 0 610 0 {lab=rfp_18}
C {lab_wire.sym} 600 0 0 0 {name=l11 sig_type=std_logic lab=rfp_18}
N 670 0 730 0 {lab=rfp_17}
C {lab_wire.sym} 720 0 0 0 {name=l12 sig_type=std_logic lab=rfp_17}
N 790 0 850 0 {lab=rfp_16}
C {lab_wire.sym} 840 0 0 0 {name=l13 sig_type=std_logic lab=rfp_16}
N 910 0 970 0 {lab=rfp_15}
C {lab_wire.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=rfp_15}
N 1030 0 1090 0 {lab=rfp_14}
C {lab_wire.sym} 1080 0 0 0 {name=l15 sig_type=std_logic lab=rfp_14}
N 1150 0 1210 0 {lab=rfp_13}
C {lab_wire.sym} 1200 0 0 0 {name=l16 sig_type=std_logic lab=rfp_13}
N 1270 0 1330 0 {lab=rfp_12}
N 1330 0 1330 360 {lab=rfp_12}
N 1330 360 1270 360 {lab=rfp_12}
C {lab_wire.sym} 1330 180 0 0 {name=l17 sig_type=std_logic lab=rfp_12}
N 1150 360 1210 360 {lab=rfp_11}
C {lab_wire.sym} 1200 360 0 0 {name=l18 sig_type=std_logic lab=rfp_11}
N 1030 360 1090 360 {lab=rfp_10}
C {lab_wire.sym} 1080 360 0 0 {name=l19 sig_type=std_logic lab=rfp_10}
N 910 360 970 360 {lab=rfp_9}
C {lab_wire.sym} 960 360 0 0 {name=l20 sig_type=std_logic lab=rfp_9}
N 790 360 850 360 {lab=rfp_8}
C {lab_wire.sym} 840 360 0 0 {name=l21 sig_type=std_logic lab=rfp_8}
N 670 360 730 360 {lab=rfp_7}
C {lab_wire.sym} 720 360 0 0 {name=l22 sig_type=std_logic lab=rfp_7}
N 610 360 550 360 {lab=rfp_6}
N 550 360 550 720 {lab=rfp_6}
N 550 720 610 720 {lab=rfp_6}
C {lab_wire.sym} 550 540 0 0 {name=l23 sig_type=std_logic lab=rfp_6}
N 670 720 730 720 {lab=rfp_5}
C {lab_wire.sym} 720 720 0 0 {name=l24 sig_type=std_logic lab=rfp_5}
N 790 720 850 720 {lab=rfp_4}
C {lab_wire.sym} 840 720 0 0 {name=l25 sig_type=std_logic lab=rfp_4}
N 910 720 970 720 {lab=rfp_3}
C {lab_wire.sym} 960 720 0 0 {name=l26 sig_type=std_logic lab=rfp_3}
N 1030 720 1090 720 {lab=rfp_2}
C {lab_wire.sym} 1080 720 0 0 {name=l27 sig_type=std_logic lab=rfp_2}
N 1150 720 1210 720 {lab=rfp_1}
C {lab_wire.sym} 1200 720 0 0 {name=l28 sig_type=std_logic lab=rfp_1}
N 1270 720 1380 720 {lab=OUTP}
L 4 -110 970 310 970 {dash=8}
L 4 310 970 310 1940 {dash=8}
L 4 310 1940 -110 1940 {dash=8}
L 4 -110 1940 -110 970 {dash=8}
T {rin (VIN to INP)} -100 975 0 0 0.4 0.4 {}
T {3 units in series x 5 in parallel
= 63.16 Ohm} -100 1005 0 0 0.25 0.25 {}
N -140 1420 -80 1420 {lab=VIN}
N -80 1060 -80 1780 {lab=VIN}
N -80 1060 -30 1060 {lab=VIN}
N 30 1060 90 1060 {lab=rin1_1}
C {lab_wire.sym} 80 1060 0 0 {name=l29 sig_type=std_logic lab=rin1_1}
N 150 1060 210 1060 {lab=rin1_2}
C {lab_wire.sym} 200 1060 0 0 {name=l30 sig_type=std_logic lab=rin1_2}
N 270 1060 340 1060 {lab=INP}
N -80 1240 -30 1240 {lab=VIN}
N 30 1240 90 1240 {lab=rin2_1}
C {lab_wire.sym} 80 1240 0 0 {name=l31 sig_type=std_logic lab=rin2_1}
N 150 1240 210 1240 {lab=rin2_2}
C {lab_wire.sym} 200 1240 0 0 {name=l32 sig_type=std_logic lab=rin2_2}
N 270 1240 340 1240 {lab=INP}
N -80 1420 -30 1420 {lab=VIN}
N 30 1420 90 1420 {lab=rin3_1}
C {lab_wire.sym} 80 1420 0 0 {name=l33 sig_type=std_logic lab=rin3_1}
N 150 1420 210 1420 {lab=rin3_2}
C {lab_wire.sym} 200 1420 0 0 {name=l34 sig_type=std_logic lab=rin3_2}
N 270 1420 340 1420 {lab=INP}
N -80 1600 -30 1600 {lab=VIN}
N 30 1600 90 1600 {lab=rin4_1}
C {lab_wire.sym} 80 1600 0 0 {name=l35 sig_type=std_logic lab=rin4_1}
N 150 1600 210 1600 {lab=rin4_2}
C {lab_wire.sym} 200 1600 0 0 {name=l36 sig_type=std_logic lab=rin4_2}
N 270 1600 340 1600 {lab=INP}
N -80 1780 -30 1780 {lab=VIN}
N 30 1780 90 1780 {lab=rin5_1}
C {lab_wire.sym} 80 1780 0 0 {name=l37 sig_type=std_logic lab=rin5_1}
N 150 1780 210 1780 {lab=rin5_2}
C {lab_wire.sym} 200 1780 0 0 {name=l38 sig_type=std_logic lab=rin5_2}
N 270 1780 340 1780 {lab=INP}
N 340 1060 340 1860 {lab=INP}
N 340 1860 380 1860 {lab=INP}
L 4 460 970 1350 970 {dash=8}
L 4 1350 970 1350 1940 {dash=8}
L 4 1350 1940 460 1940 {dash=8}
L 4 460 1940 460 970 {dash=8}
T {rf (OUTN to INP)} 470 975 0 0 0.4 0.4 {}
T {19 units in series = 2000 Ohm} 470 1005 0 0 0.25 0.25 {}
N 340 1060 490 1060 {lab=INP}
N 550 1060 610 1060 {lab=rfn_18}
C {lab_wire.sym} 600 1060 0 0 {name=l39 sig_type=std_logic lab=rfn_18}
N 670 1060 730 1060 {lab=rfn_17}
C {lab_wire.sym} 720 1060 0 0 {name=l40 sig_type=std_logic lab=rfn_17}
N 790 1060 850 1060 {lab=rfn_16}
C {lab_wire.sym} 840 1060 0 0 {name=l41 sig_type=std_logic lab=rfn_16}
N 910 1060 970 1060 {lab=rfn_15}
C {lab_wire.sym} 960 1060 0 0 {name=l42 sig_type=std_logic lab=rfn_15}
N 1030 1060 1090 1060 {lab=rfn_14}
C {lab_wire.sym} 1080 1060 0 0 {name=l43 sig_type=std_logic lab=rfn_14}
N 1150 1060 1210 1060 {lab=rfn_13}
C {lab_wire.sym} 1200 1060 0 0 {name=l44 sig_type=std_logic lab=rfn_13}
N 1270 1060 1330 1060 {lab=rfn_12}
N 1330 1060 1330 1420 {lab=rfn_12}
N 1330 1420 1270 1420 {lab=rfn_12}
C {lab_wire.sym} 1330 1240 0 0 {name=l45 sig_type=std_logic lab=rfn_12}
N 1150 1420 1210 1420 {lab=rfn_11}
C {lab_wire.sym} 1200 1420 0 0 {name=l46 sig_type=std_logic lab=rfn_11}
N 1030 1420 1090 1420 {lab=rfn_10}
C {lab_wire.sym} 1080 1420 0 0 {name=l47 sig_type=std_logic lab=rfn_10}
N 910 1420 970 1420 {lab=rfn_9}
C {lab_wire.sym} 960 1420 0 0 {name=l48 sig_type=std_logic lab=rfn_9}
N 790 1420 850 1420 {lab=rfn_8}
C {lab_wire.sym} 840 1420 0 0 {name=l49 sig_type=std_logic lab=rfn_8}
N 670 1420 730 1420 {lab=rfn_7}
C {lab_wire.sym} 720 1420 0 0 {name=l50 sig_type=std_logic lab=rfn_7}
N 610 1420 550 1420 {lab=rfn_6}
N 550 1420 550 1780 {lab=rfn_6}
N 550 1780 610 1780 {lab=rfn_6}
C {lab_wire.sym} 550 1600 0 0 {name=l51 sig_type=std_logic lab=rfn_6}
N 670 1780 730 1780 {lab=rfn_5}
C {lab_wire.sym} 720 1780 0 0 {name=l52 sig_type=std_logic lab=rfn_5}
N 790 1780 850 1780 {lab=rfn_4}
C {lab_wire.sym} 840 1780 0 0 {name=l53 sig_type=std_logic lab=rfn_4}
N 910 1780 970 1780 {lab=rfn_3}
C {lab_wire.sym} 960 1780 0 0 {name=l54 sig_type=std_logic lab=rfn_3}
N 1030 1780 1090 1780 {lab=rfn_2}
C {lab_wire.sym} 1080 1780 0 0 {name=l55 sig_type=std_logic lab=rfn_2}
N 1150 1780 1210 1780 {lab=rfn_1}
C {lab_wire.sym} 1200 1780 0 0 {name=l56 sig_type=std_logic lab=rfn_1}
N 1270 1780 1380 1780 {lab=OUTN}
L 4 -110 1960 720 1960 {dash=8}
L 4 720 1960 720 2240 {dash=8}
L 4 720 2240 -110 2240 {dash=8}
L 4 -110 2240 -110 1960 {dash=8}
T {dummies} -100 1965 0 0 0.4 0.4 {}
T {both ends at VSS:
keep the row ends alike} 430 2100 0 0 0.25 0.25 {}
N -140 2210 390 2210 {lab=VSS}
N -30 2150 -30 2210 {lab=VSS}
N 30 2150 30 2210 {lab=VSS}
N 90 2150 90 2210 {lab=VSS}
N 150 2150 150 2210 {lab=VSS}
N 210 2150 210 2210 {lab=VSS}
N 270 2150 270 2210 {lab=VSS}
N 330 2150 330 2210 {lab=VSS}
N 390 2150 390 2210 {lab=VSS}
