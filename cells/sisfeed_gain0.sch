v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sisfeed_gain0: gain network of the 0 dB stability bench} 760 1430 0 0 0.45 0.45 {}
T {Rf / Rin = 2000 / 2000 Ohm = 1 (0 dB)} 760 1480 0 0 0.3 0.3 {}
T {P side: VIP-Rin-INN, OUTP-Rf-INN; N side: VIN-Rin-INP, OUTN-Rf-INP
one unit for every resistor: rsil 10u x 149.4u, 105.26 Ohm at tt,
wide against the end-resistance spread (R4)
layout: the P and N units interdigitated (P N P N ...),
a dummy at each row end} 760 1530 0 0 0.25 0.25 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=VIP}
C {ipin.sym} -120 760 0 0 {name=p2 lab=VIN}
C {iopin.sym} 910 1380 0 0 {name=p3 lab=INP}
C {iopin.sym} 910 620 0 0 {name=p4 lab=INN}
C {iopin.sym} 1820 0 0 0 {name=p5 lab=OUTP}
C {iopin.sym} 1820 760 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -120 1670 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/rsil.sym} 0 1610 1 1 {name=RD1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1680 0 1 0 {name=RFP1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1680 760 1 0 {name=RFN1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1560 0 1 0 {name=RFP2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1560 760 1 0 {name=RFN2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1440 0 1 0 {name=RFP3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1440 760 1 0 {name=RFN3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1320 0 1 0 {name=RFP4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1320 760 1 0 {name=RFN4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1200 0 1 0 {name=RFP5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1200 760 1 0 {name=RFN5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1080 0 1 0 {name=RFP6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1080 760 1 0 {name=RFN6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1080 200 3 1 {name=RFP7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1080 960 3 1 {name=RFN7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1200 200 3 1 {name=RFP8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1200 960 3 1 {name=RFN8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1320 200 3 1 {name=RFP9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1320 960 3 1 {name=RFN9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1440 200 3 1 {name=RFP10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1440 960 3 1 {name=RFN10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1560 200 3 1 {name=RFP11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1560 960 3 1 {name=RFN11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1680 200 3 1 {name=RFP12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1680 960 3 1 {name=RFN12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1680 400 1 0 {name=RFP13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1680 1160 1 0 {name=RFN13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1560 400 1 0 {name=RFP14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1560 1160 1 0 {name=RFN14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1440 400 1 0 {name=RFP15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1440 1160 1 0 {name=RFN15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1320 400 1 0 {name=RFP16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1320 1160 1 0 {name=RFN16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1200 400 1 0 {name=RFP17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1200 1160 1 0 {name=RFN17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1080 400 1 0 {name=RFP18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 1080 1160 1 0 {name=RFN18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 960 400 1 0 {name=RFP19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 960 1160 1 0 {name=RFN19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 1610 1 1 {name=RD2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 1610 1 1 {name=RD3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 0 3 1 {name=RIP1_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 0 760 3 1 {name=RIN1_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 0 3 1 {name=RIP1_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 760 3 1 {name=RIN1_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 0 3 1 {name=RIP1_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 760 3 1 {name=RIN1_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 360 0 3 1 {name=RIP1_4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 360 760 3 1 {name=RIN1_4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 480 0 3 1 {name=RIP1_5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 480 760 3 1 {name=RIN1_5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 600 0 3 1 {name=RIP1_6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 600 760 3 1 {name=RIN1_6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 720 0 3 1 {name=RIP1_7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 720 760 3 1 {name=RIN1_7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 720 200 1 0 {name=RIP1_8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 720 960 1 0 {name=RIN1_8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 600 200 1 0 {name=RIP1_9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 600 960 1 0 {name=RIN1_9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 480 200 1 0 {name=RIP1_10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 480 960 1 0 {name=RIN1_10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 360 200 1 0 {name=RIP1_11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 360 960 1 0 {name=RIN1_11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 200 1 0 {name=RIP1_12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 960 1 0 {name=RIN1_12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 200 1 0 {name=RIP1_13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 960 1 0 {name=RIN1_13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 400 3 1 {name=RIP1_14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 120 1160 3 1 {name=RIN1_14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 400 3 1 {name=RIP1_15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 240 1160 3 1 {name=RIN1_15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 360 400 3 1 {name=RIP1_16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 360 1160 3 1 {name=RIN1_16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 480 400 3 1 {name=RIP1_17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 480 1160 3 1 {name=RIN1_17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 600 400 3 1 {name=RIP1_18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 600 1160 3 1 {name=RIN1_18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 720 400 3 1 {name=RIP1_19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 720 1160 3 1 {name=RIN1_19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
C {sg13g2_pr/rsil.sym} 360 1610 1 1 {name=RD4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X value=105.26}
L 4 -60 -90 850 -90 {dash=8}
L 4 850 -90 850 570 {dash=8}
L 4 850 570 -60 570 {dash=8}
L 4 -60 570 -60 -90 {dash=8}
T {rin (VIP to INN)} -50 -85 0 0 0.4 0.4 {}
T {19 units in series = 2000 Ohm} -50 -55 0 0 0.25 0.25 {}
N -120 0 -30 0 {lab=VIP}
N 30 0 90 0 {lab=rip1_1}
C {lab_wire.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=rip1_1}
N 150 0 210 0 {lab=rip1_2}
C {lab_wire.sym} 200 0 0 0 {name=l2 sig_type=std_logic lab=rip1_2}
N 270 0 330 0 {lab=rip1_3}
C {lab_wire.sym} 320 0 0 0 {name=l3 sig_type=std_logic lab=rip1_3}
N 390 0 450 0 {lab=rip1_4}
C {lab_wire.sym} 440 0 0 0 {name=l4 sig_type=std_logic lab=rip1_4}
N 510 0 570 0 {lab=rip1_5}
C {lab_wire.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=rip1_5}
N 630 0 690 0 {lab=rip1_6}
C {lab_wire.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=rip1_6}
N 750 0 810 0 {lab=rip1_7}
N 810 0 810 200 {lab=rip1_7}
N 810 200 750 200 {lab=rip1_7}
C {lab_wire.sym} 810 100 0 0 {name=l7 sig_type=std_logic lab=rip1_7}
N 630 200 690 200 {lab=rip1_8}
C {lab_wire.sym} 680 200 0 0 {name=l8 sig_type=std_logic lab=rip1_8}
N 510 200 570 200 {lab=rip1_9}
C {lab_wire.sym} 560 200 0 0 {name=l9 sig_type=std_logic lab=rip1_9}
N 390 200 450 200 {lab=rip1_10}
C {lab_wire.sym} 440 200 0 0 {name=l10 sig_type=std_logic lab=rip1_10}
N 270 200 330 200 {lab=rip1_11}
C {lab_wire.sym} 320 200 0 0 {name=l11 sig_type=std_logic lab=rip1_11}
N 150 200 210 200 {lab=rip1_12}
C {lab_wire.sym} 200 200 0 0 {name=l12 sig_type=std_logic lab=rip1_12}
N 90 200 30 200 {lab=rip1_13}
N 30 200 30 400 {lab=rip1_13}
N 30 400 90 400 {lab=rip1_13}
C {lab_wire.sym} 30 300 0 0 {name=l13 sig_type=std_logic lab=rip1_13}
N 150 400 210 400 {lab=rip1_14}
C {lab_wire.sym} 200 400 0 0 {name=l14 sig_type=std_logic lab=rip1_14}
N 270 400 330 400 {lab=rip1_15}
C {lab_wire.sym} 320 400 0 0 {name=l15 sig_type=std_logic lab=rip1_15}
N 390 400 450 400 {lab=rip1_16}
C {lab_wire.sym} 440 400 0 0 {name=l16 sig_type=std_logic lab=rip1_16}
N 510 400 570 400 {lab=rip1_17}
C {lab_wire.sym} 560 400 0 0 {name=l17 sig_type=std_logic lab=rip1_17}
N 630 400 690 400 {lab=rip1_18}
C {lab_wire.sym} 680 400 0 0 {name=l18 sig_type=std_logic lab=rip1_18}
N 750 400 930 400 {lab=INN}
N 870 400 870 620 {lab=INN}
N 870 620 910 620 {lab=INN}
L 4 900 -90 1800 -90 {dash=8}
L 4 1800 -90 1800 570 {dash=8}
L 4 1800 570 900 570 {dash=8}
L 4 900 570 900 -90 {dash=8}
T {rf (OUTP to INN)} 910 -85 0 0 0.4 0.4 {}
T {19 units in series = 2000 Ohm} 910 -55 0 0 0.25 0.25 {}
N 990 400 1050 400 {lab=rfp_18}
C {lab_wire.sym} 1040 400 0 0 {name=l19 sig_type=std_logic lab=rfp_18}
N 1110 400 1170 400 {lab=rfp_17}
C {lab_wire.sym} 1160 400 0 0 {name=l20 sig_type=std_logic lab=rfp_17}
N 1230 400 1290 400 {lab=rfp_16}
C {lab_wire.sym} 1280 400 0 0 {name=l21 sig_type=std_logic lab=rfp_16}
N 1350 400 1410 400 {lab=rfp_15}
C {lab_wire.sym} 1400 400 0 0 {name=l22 sig_type=std_logic lab=rfp_15}
N 1470 400 1530 400 {lab=rfp_14}
C {lab_wire.sym} 1520 400 0 0 {name=l23 sig_type=std_logic lab=rfp_14}
N 1590 400 1650 400 {lab=rfp_13}
C {lab_wire.sym} 1640 400 0 0 {name=l24 sig_type=std_logic lab=rfp_13}
N 1710 400 1770 400 {lab=rfp_12}
N 1770 400 1770 200 {lab=rfp_12}
N 1770 200 1710 200 {lab=rfp_12}
C {lab_wire.sym} 1770 300 0 0 {name=l25 sig_type=std_logic lab=rfp_12}
N 1590 200 1650 200 {lab=rfp_11}
C {lab_wire.sym} 1640 200 0 0 {name=l26 sig_type=std_logic lab=rfp_11}
N 1470 200 1530 200 {lab=rfp_10}
C {lab_wire.sym} 1520 200 0 0 {name=l27 sig_type=std_logic lab=rfp_10}
N 1350 200 1410 200 {lab=rfp_9}
C {lab_wire.sym} 1400 200 0 0 {name=l28 sig_type=std_logic lab=rfp_9}
N 1230 200 1290 200 {lab=rfp_8}
C {lab_wire.sym} 1280 200 0 0 {name=l29 sig_type=std_logic lab=rfp_8}
N 1110 200 1170 200 {lab=rfp_7}
C {lab_wire.sym} 1160 200 0 0 {name=l30 sig_type=std_logic lab=rfp_7}
N 1050 200 990 200 {lab=rfp_6}
N 990 200 990 0 {lab=rfp_6}
N 990 0 1050 0 {lab=rfp_6}
C {lab_wire.sym} 990 100 0 0 {name=l31 sig_type=std_logic lab=rfp_6}
N 1110 0 1170 0 {lab=rfp_5}
C {lab_wire.sym} 1160 0 0 0 {name=l32 sig_type=std_logic lab=rfp_5}
N 1230 0 1290 0 {lab=rfp_4}
C {lab_wire.sym} 1280 0 0 0 {name=l33 sig_type=std_logic lab=rfp_4}
N 1350 0 1410 0 {lab=rfp_3}
C {lab_wire.sym} 1400 0 0 0 {name=l34 sig_type=std_logic lab=rfp_3}
N 1470 0 1530 0 {lab=rfp_2}
C {lab_wire.sym} 1520 0 0 0 {name=l35 sig_type=std_logic lab=rfp_2}
N 1590 0 1650 0 {lab=rfp_1}
C {lab_wire.sym} 1640 0 0 0 {name=l36 sig_type=std_logic lab=rfp_1}
N 1710 0 1820 0 {lab=OUTP}
L 4 -60 670 850 670 {dash=8}
L 4 850 670 850 1330 {dash=8}
L 4 850 1330 -60 1330 {dash=8}
L 4 -60 1330 -60 670 {dash=8}
T {rin (VIN to INP)} -50 675 0 0 0.4 0.4 {}
T {19 units in series = 2000 Ohm} -50 705 0 0 0.25 0.25 {}
N -120 760 -30 760 {lab=VIN}
N 30 760 90 760 {lab=rin1_1}
C {lab_wire.sym} 80 760 0 0 {name=l37 sig_type=std_logic lab=rin1_1}
N 150 760 210 760 {lab=rin1_2}
C {lab_wire.sym} 200 760 0 0 {name=l38 sig_type=std_logic lab=rin1_2}
N 270 760 330 760 {lab=rin1_3}
C {lab_wire.sym} 320 760 0 0 {name=l39 sig_type=std_logic lab=rin1_3}
N 390 760 450 760 {lab=rin1_4}
C {lab_wire.sym} 440 760 0 0 {name=l40 sig_type=std_logic lab=rin1_4}
N 510 760 570 760 {lab=rin1_5}
C {lab_wire.sym} 560 760 0 0 {name=l41 sig_type=std_logic lab=rin1_5}
N 630 760 690 760 {lab=rin1_6}
C {lab_wire.sym} 680 760 0 0 {name=l42 sig_type=std_logic lab=rin1_6}
N 750 760 810 760 {lab=rin1_7}
N 810 760 810 960 {lab=rin1_7}
N 810 960 750 960 {lab=rin1_7}
C {lab_wire.sym} 810 860 0 0 {name=l43 sig_type=std_logic lab=rin1_7}
N 630 960 690 960 {lab=rin1_8}
C {lab_wire.sym} 680 960 0 0 {name=l44 sig_type=std_logic lab=rin1_8}
N 510 960 570 960 {lab=rin1_9}
C {lab_wire.sym} 560 960 0 0 {name=l45 sig_type=std_logic lab=rin1_9}
N 390 960 450 960 {lab=rin1_10}
C {lab_wire.sym} 440 960 0 0 {name=l46 sig_type=std_logic lab=rin1_10}
N 270 960 330 960 {lab=rin1_11}
C {lab_wire.sym} 320 960 0 0 {name=l47 sig_type=std_logic lab=rin1_11}
N 150 960 210 960 {lab=rin1_12}
C {lab_wire.sym} 200 960 0 0 {name=l48 sig_type=std_logic lab=rin1_12}
N 90 960 30 960 {lab=rin1_13}
N 30 960 30 1160 {lab=rin1_13}
N 30 1160 90 1160 {lab=rin1_13}
C {lab_wire.sym} 30 1060 0 0 {name=l49 sig_type=std_logic lab=rin1_13}
N 150 1160 210 1160 {lab=rin1_14}
C {lab_wire.sym} 200 1160 0 0 {name=l50 sig_type=std_logic lab=rin1_14}
N 270 1160 330 1160 {lab=rin1_15}
C {lab_wire.sym} 320 1160 0 0 {name=l51 sig_type=std_logic lab=rin1_15}
N 390 1160 450 1160 {lab=rin1_16}
C {lab_wire.sym} 440 1160 0 0 {name=l52 sig_type=std_logic lab=rin1_16}
N 510 1160 570 1160 {lab=rin1_17}
C {lab_wire.sym} 560 1160 0 0 {name=l53 sig_type=std_logic lab=rin1_17}
N 630 1160 690 1160 {lab=rin1_18}
C {lab_wire.sym} 680 1160 0 0 {name=l54 sig_type=std_logic lab=rin1_18}
N 750 1160 930 1160 {lab=INP}
N 870 1160 870 1380 {lab=INP}
N 870 1380 910 1380 {lab=INP}
L 4 900 670 1800 670 {dash=8}
L 4 1800 670 1800 1330 {dash=8}
L 4 1800 1330 900 1330 {dash=8}
L 4 900 1330 900 670 {dash=8}
T {rf (OUTN to INP)} 910 675 0 0 0.4 0.4 {}
T {19 units in series = 2000 Ohm} 910 705 0 0 0.25 0.25 {}
N 990 1160 1050 1160 {lab=rfn_18}
C {lab_wire.sym} 1040 1160 0 0 {name=l55 sig_type=std_logic lab=rfn_18}
N 1110 1160 1170 1160 {lab=rfn_17}
C {lab_wire.sym} 1160 1160 0 0 {name=l56 sig_type=std_logic lab=rfn_17}
N 1230 1160 1290 1160 {lab=rfn_16}
C {lab_wire.sym} 1280 1160 0 0 {name=l57 sig_type=std_logic lab=rfn_16}
N 1350 1160 1410 1160 {lab=rfn_15}
C {lab_wire.sym} 1400 1160 0 0 {name=l58 sig_type=std_logic lab=rfn_15}
N 1470 1160 1530 1160 {lab=rfn_14}
C {lab_wire.sym} 1520 1160 0 0 {name=l59 sig_type=std_logic lab=rfn_14}
N 1590 1160 1650 1160 {lab=rfn_13}
C {lab_wire.sym} 1640 1160 0 0 {name=l60 sig_type=std_logic lab=rfn_13}
N 1710 1160 1770 1160 {lab=rfn_12}
N 1770 1160 1770 960 {lab=rfn_12}
N 1770 960 1710 960 {lab=rfn_12}
C {lab_wire.sym} 1770 1060 0 0 {name=l61 sig_type=std_logic lab=rfn_12}
N 1590 960 1650 960 {lab=rfn_11}
C {lab_wire.sym} 1640 960 0 0 {name=l62 sig_type=std_logic lab=rfn_11}
N 1470 960 1530 960 {lab=rfn_10}
C {lab_wire.sym} 1520 960 0 0 {name=l63 sig_type=std_logic lab=rfn_10}
N 1350 960 1410 960 {lab=rfn_9}
C {lab_wire.sym} 1400 960 0 0 {name=l64 sig_type=std_logic lab=rfn_9}
N 1230 960 1290 960 {lab=rfn_8}
C {lab_wire.sym} 1280 960 0 0 {name=l65 sig_type=std_logic lab=rfn_8}
N 1110 960 1170 960 {lab=rfn_7}
C {lab_wire.sym} 1160 960 0 0 {name=l66 sig_type=std_logic lab=rfn_7}
N 1050 960 990 960 {lab=rfn_6}
N 990 960 990 760 {lab=rfn_6}
N 990 760 1050 760 {lab=rfn_6}
C {lab_wire.sym} 990 860 0 0 {name=l67 sig_type=std_logic lab=rfn_6}
N 1110 760 1170 760 {lab=rfn_5}
C {lab_wire.sym} 1160 760 0 0 {name=l68 sig_type=std_logic lab=rfn_5}
N 1230 760 1290 760 {lab=rfn_4}
C {lab_wire.sym} 1280 760 0 0 {name=l69 sig_type=std_logic lab=rfn_4}
N 1350 760 1410 760 {lab=rfn_3}
C {lab_wire.sym} 1400 760 0 0 {name=l70 sig_type=std_logic lab=rfn_3}
N 1470 760 1530 760 {lab=rfn_2}
C {lab_wire.sym} 1520 760 0 0 {name=l71 sig_type=std_logic lab=rfn_2}
N 1590 760 1650 760 {lab=rfn_1}
C {lab_wire.sym} 1640 760 0 0 {name=l72 sig_type=std_logic lab=rfn_1}
N 1710 760 1820 760 {lab=OUTN}
L 4 -60 1420 720 1420 {dash=8}
L 4 720 1420 720 1700 {dash=8}
L 4 720 1700 -60 1700 {dash=8}
L 4 -60 1700 -60 1420 {dash=8}
T {dummies} -50 1425 0 0 0.4 0.4 {}
T {both ends at VSS:
keep the row ends alike} 430 1560 0 0 0.25 0.25 {}
N -120 1670 390 1670 {lab=VSS}
N -30 1610 -30 1670 {lab=VSS}
N 30 1610 30 1670 {lab=VSS}
N 90 1610 90 1670 {lab=VSS}
N 150 1610 150 1670 {lab=VSS}
N 210 1610 210 1670 {lab=VSS}
N 270 1610 270 1670 {lab=VSS}
N 330 1610 330 1670 {lab=VSS}
N 390 1610 390 1670 {lab=VSS}
