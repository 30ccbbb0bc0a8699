v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sisfeed_gmc: gm-C integrator load: folded cascode, CMFB to VCM, +-0.2 V output clamp} -1340 -600 0 0 0.4 0.4 {}
C {iopin.sym} -1340 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1320 460 0 1 {name=p2 lab=VSS}
C {iopin.sym} -100 220 0 1 {name=p3 lab=IP}
C {iopin.sym} 860 220 0 0 {name=p4 lab=IN}
C {iopin.sym} -380 -60 0 1 {name=p5 lab=OUTP}
C {iopin.sym} 1140 -60 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -860 -240 0 1 {name=p7 lab=IBIAS}
C {iopin.sym} 1580 240 0 0 {name=p8 lab=VCM}
N -1340 -500 1660 -500 {lab=VDD}
N -1320 460 1840 460 {lab=VSS}
L 4 -1320 -485 -500 -485 {dash=8}
L 4 -500 -485 -500 445 {dash=8}
L 4 -500 445 -1320 445 {dash=8}
L 4 -1320 445 -1320 -485 {dash=8}
T {bias} -1310 -480 0 0 0.5 0.5 {}
T {RCP 400 kOhm x 1.25 uA:
0.5 V across the top
sources; MPCB 4u/2u
replica, 1/8 of MPC1;
MNPB 1.25 uA (half unit)} -1190 -150 0 0 0.25 0.25 {}
T {MPC 1.25 uA; MNCB 2u/2u
replica of MC1, MC2;
RCN 400 kOhm x 1.25 uA
= 0.5 V: IP, IN ~0.5 V} -990 -200 0 0 0.25 0.25 {}
T {MPB: IBIAS diode, 2 units
8u/4u at 2.5 uA;
MPN 2.5 uA into MNB,
the NMOS reference: unit
4u/4u, long for matching
and ro} -790 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} -1200 -340 0 1 {name=RCP w=0.5e-6 l=135e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1200 -370 -1200 -500 {lab=VDD}
N -1200 -310 -1200 -250 {lab=XCPR}
C {sg13g2_pr/sg13_hv_pmos.sym} -1220 -220 0 0 {name=MPCB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1200 -220 -1140 -220 {lab=XCPR}
N -1140 -220 -1140 -280 {lab=XCPR}
N -1140 -280 -1200 -280 {lab=XCPR}
C {lab_wire.sym} -1160 -280 0 0 {name=l1 sig_type=std_logic lab=XCPR}
N -1240 -220 -1280 -220 {lab=XCP}
N -1280 -220 -1280 -160 {lab=XCP}
N -1280 -160 -1200 -160 {lab=XCP}
N -1200 -190 -1200 310 {lab=XCP}
C {lab_wire.sym} -1200 0 0 0 {name=l2 sig_type=std_logic lab=XCP}
C {sg13g2_pr/sg13_hv_nmos.sym} -1220 340 0 0 {name=MNPB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1240 340 -1280 340 {lab=NB}
C {lab_pin.sym} -1280 340 0 0 {name=l3 sig_type=std_logic lab=NB}
N -1200 370 -1200 460 {lab=VSS}
N -1200 340 -1140 340 {lab=VSS}
N -1140 340 -1140 460 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -980 -400 0 1 {name=MPC l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -1000 -430 -1000 -500 {lab=VDD}
N -1000 -400 -1060 -400 {lab=VDD}
N -1060 -400 -1060 -500 {lab=VDD}
N -960 -400 -920 -400 {lab=IBIAS}
N -920 -400 -920 -300 {lab=IBIAS}
N -920 -300 -800 -300 {lab=IBIAS}
N -1000 -370 -1000 50 {lab=VCN}
C {lab_wire.sym} -1000 -100 0 0 {name=l4 sig_type=std_logic lab=VCN}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 80 0 0 {name=MNCB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -1000 80 -940 80 {lab=VSS}
C {lab_pin.sym} -940 80 0 1 {name=l5 sig_type=std_logic lab=VSS}
N -1040 80 -1080 80 {lab=VCN}
N -1080 80 -1080 20 {lab=VCN}
N -1080 20 -1000 20 {lab=VCN}
N -1000 110 -1000 190 {lab=XCN}
C {lab_wire.sym} -1000 150 0 0 {name=l6 sig_type=std_logic lab=XCN}
C {sg13g2_pr/rhigh.sym} -1000 220 0 1 {name=RCN w=0.5e-6 l=135e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N -1000 250 -1000 460 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -400 0 1 {name=MPB l=4u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
N -800 -430 -800 -500 {lab=VDD}
N -800 -400 -860 -400 {lab=VDD}
N -860 -400 -860 -500 {lab=VDD}
N -760 -400 -640 -400 {lab=IBIAS}
N -800 -370 -800 -240 {lab=IBIAS}
N -800 -340 -700 -340 {lab=IBIAS}
N -700 -340 -700 -400 {lab=IBIAS}
N -800 -240 -860 -240 {lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} -620 -400 0 0 {name=MPN l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -600 -430 -600 -500 {lab=VDD}
N -600 -400 -540 -400 {lab=VDD}
N -540 -400 -540 -500 {lab=VDD}
N -600 -370 -600 310 {lab=NB}
C {lab_wire.sym} -600 0 0 0 {name=l7 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 340 0 0 {name=MNB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -600 370 -600 460 {lab=VSS}
N -600 340 -540 340 {lab=VSS}
N -540 340 -540 460 {lab=VSS}
N -640 340 -680 340 {lab=NB}
N -680 340 -680 280 {lab=NB}
N -680 280 -600 280 {lab=NB}
T {CW1..CW4: wire loads, estimates
(IP, IN: folding nodes; OUTP, OUTN:
wire to the next summer's bypass gate)} -380 -450 0 0 0.25 0.25 {}
T {CCP, CCN 2 pF: dominant
pole of the CMFB loop
(C_k floats, no CM load);
1 pF rang, 27 % overshoot} -380 -180 0 0 0.25 0.25 {}
N -380 -60 100 -60 {lab=OUTP}
C {sg13g2_pr/cap_cpara.sym} -340 0 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
N -340 -60 -340 -30 {lab=OUTP}
N -340 30 -340 460 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -180 0 0 0 {name=CCP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N -180 -60 -180 -30 {lab=OUTP}
N -180 30 -180 460 {lab=VSS}
N -100 220 100 220 {lab=IP}
C {sg13g2_pr/cap_cpara.sym} -20 280 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
N -20 220 -20 250 {lab=IP}
N -20 310 -20 460 {lab=VSS}
T {MP1A 18u/4u: fixed 5.6 uA from IBIAS;
MP1B 3 x 1.25 uA from the CMFB} 180 -300 0 0 0.25 0.25 {}
T {MPC1, MPC2 32u/2u: 8x the
replica MPCB at ~9 uA} 180 -180 0 0 0.25 0.25 {}
T {MC1, MC2 16u/2u: 8x MNCB
at ~9 uA; L 2u for gm ro} 180 -20 0 0 0.25 0.25 {}
T {MN1, MN2 7 units 4u/4u: 17.5 uA
= top 9 uA + summer 8.4 uA;
Vdsat 0.2 V under a 0.5 V node} 180 140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -400 0 0 {name=MP1A l=4u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 -400 0 1 {name=MP1B l=4u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
N 100 -430 100 -500 {lab=VDD}
N 290 -430 290 -500 {lab=VDD}
N 100 -400 195 -400 {lab=VDD}
N 290 -400 195 -400 {lab=VDD}
N 195 -400 195 -500 {lab=VDD}
N 60 -400 40 -400 {lab=IBIAS}
C {lab_pin.sym} 40 -400 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
N 100 -370 100 -250 {lab=XP1}
C {lab_wire.sym} 100 -340 0 0 {name=l9 sig_type=std_logic lab=XP1}
N 290 -370 290 -320 {lab=XP1}
N 290 -320 100 -320 {lab=XP1}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -220 0 0 {name=MPC1 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 100 -220 170 -220 {lab=XP1}
N 170 -220 170 -290 {lab=XP1}
N 170 -290 100 -290 {lab=XP1}
N 60 -220 40 -220 {lab=XCP}
C {lab_pin.sym} 40 -220 0 0 {name=l10 sig_type=std_logic lab=XCP}
N 100 -190 100 50 {lab=OUTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 80 0 0 {name=MC1 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 60 80 40 80 {lab=VCN}
C {lab_pin.sym} 40 80 0 0 {name=l11 sig_type=std_logic lab=VCN}
N 100 110 100 310 {lab=IP}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 340 0 0 {name=MN1 l=4u w=4u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
N 60 340 40 340 {lab=NB}
C {lab_pin.sym} 40 340 0 0 {name=l12 sig_type=std_logic lab=NB}
N 100 370 100 460 {lab=VSS}
N 100 80 170 80 {lab=VSS}
N 100 340 170 340 {lab=VSS}
N 170 80 170 460 {lab=VSS}
N 330 -400 430 -400 {lab=CY}
C {lab_wire.sym} 390 -400 0 0 {name=l13 sig_type=std_logic lab=CY}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -400 0 0 {name=MP2B l=4u w=4u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -400 0 1 {name=MP2A l=4u w=18u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 -430 470 -500 {lab=VDD}
N 660 -430 660 -500 {lab=VDD}
N 470 -400 560 -400 {lab=VDD}
N 660 -400 560 -400 {lab=VDD}
N 560 -400 560 -500 {lab=VDD}
N 700 -400 720 -400 {lab=IBIAS}
C {lab_pin.sym} 720 -400 0 1 {name=l14 sig_type=std_logic lab=IBIAS}
N 660 -370 660 -250 {lab=XP2}
C {lab_wire.sym} 660 -340 0 0 {name=l15 sig_type=std_logic lab=XP2}
N 470 -370 470 -320 {lab=XP2}
N 470 -320 660 -320 {lab=XP2}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -220 0 1 {name=MPC2 l=2u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 660 -220 590 -220 {lab=XP2}
N 590 -220 590 -290 {lab=XP2}
N 590 -290 660 -290 {lab=XP2}
N 700 -220 720 -220 {lab=XCP}
C {lab_pin.sym} 720 -220 0 1 {name=l16 sig_type=std_logic lab=XCP}
N 660 -190 660 50 {lab=OUTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 80 0 1 {name=MC2 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 700 80 720 80 {lab=VCN}
C {lab_pin.sym} 720 80 0 1 {name=l17 sig_type=std_logic lab=VCN}
N 660 110 660 310 {lab=IN}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 340 0 1 {name=MN2 l=4u w=4u ng=1 m=7 model=sg13_hv_nmos spiceprefix=X}
N 700 340 720 340 {lab=NB}
C {lab_pin.sym} 720 340 0 1 {name=l18 sig_type=std_logic lab=NB}
N 660 370 660 460 {lab=VSS}
N 660 80 590 80 {lab=VSS}
N 660 340 590 340 {lab=VSS}
N 590 80 590 460 {lab=VSS}
N 660 -60 1140 -60 {lab=OUTN}
N 660 220 860 220 {lab=IN}
C {sg13g2_pr/cap_cpara.sym} 780 280 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
N 780 220 780 250 {lab=IN}
N 780 310 780 460 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 940 0 0 0 {name=CCN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
N 940 -60 940 -30 {lab=OUTN}
N 940 30 940 460 {lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 0 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
N 1080 -60 1080 -30 {lab=OUTN}
N 1080 30 1080 460 {lab=VSS}
L 4 1230 -485 2100 -485 {dash=8}
L 4 2100 -485 2100 445 {dash=8}
L 4 2100 445 1230 445 {dash=8}
L 4 1230 445 1230 -485 {dash=8}
T {CMFB} 1250 -480 0 0 0.5 0.5 {}
T {MDY: CMFB diode, 1.25 uA at
balance: output CM up, less
current, CY up, top sources
down; MDX loads the sensing
halves (pairs symmetric)} 1330 -300 0 0 0.25 0.25 {}
T {pairs 2u/4u at 0.6 uA:
moderate inversion,
linear over the +-0.15 V
a side the clamp allows;
MTC1, MTC2 1.25 uA tails} 1930 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MDX l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1320 -430 1320 -500 {lab=VDD}
N 1320 -400 1380 -400 {lab=VDD}
N 1380 -400 1380 -500 {lab=VDD}
N 1280 -400 1240 -400 {lab=CX}
N 1240 -400 1240 -320 {lab=CX}
N 1240 -320 1320 -320 {lab=CX}
N 1320 -370 1320 50 {lab=CX}
N 1320 -100 1840 -100 {lab=CX}
N 1840 -100 1840 50 {lab=CX}
C {lab_wire.sym} 1780 -100 0 0 {name=l19 sig_type=std_logic lab=CX}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -400 0 0 {name=MDY l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1600 -430 1600 -500 {lab=VDD}
N 1600 -400 1660 -400 {lab=VDD}
N 1660 -400 1660 -500 {lab=VDD}
N 1560 -400 1520 -400 {lab=CY}
N 1520 -400 1520 -320 {lab=CY}
N 1520 -320 1600 -320 {lab=CY}
N 1600 -370 1600 -60 {lab=CY}
C {lab_wire.sym} 1600 -200 0 0 {name=l20 sig_type=std_logic lab=CY}
N 1520 -60 1640 -60 {lab=CY}
N 1520 -60 1520 50 {lab=CY}
N 1640 -60 1640 50 {lab=CY}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 80 0 0 {name=MA1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 80 0 1 {name=MA2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 80 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 80 0 1 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1280 80 1260 80 {lab=OUTP}
C {lab_pin.sym} 1260 80 0 0 {name=l21 sig_type=std_logic lab=OUTP}
N 1880 80 1900 80 {lab=OUTN}
C {lab_pin.sym} 1900 80 0 1 {name=l22 sig_type=std_logic lab=OUTN}
N 1560 80 1600 80 {lab=VCM}
N 1580 80 1580 240 {lab=VCM}
N 1320 80 1420 80 {lab=VSS}
N 1520 80 1420 80 {lab=VSS}
N 1420 80 1420 140 {lab=VSS}
C {lab_pin.sym} 1420 140 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1640 80 1740 80 {lab=VSS}
N 1840 80 1740 80 {lab=VSS}
N 1740 80 1740 140 {lab=VSS}
C {lab_pin.sym} 1740 140 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 1320 110 1320 170 {lab=CT1}
N 1520 110 1520 170 {lab=CT1}
N 1320 170 1520 170 {lab=CT1}
C {lab_wire.sym} 1380 170 0 0 {name=l25 sig_type=std_logic lab=CT1}
N 1460 170 1460 310 {lab=CT1}
N 1640 110 1640 170 {lab=CT2}
N 1840 110 1840 170 {lab=CT2}
N 1640 170 1840 170 {lab=CT2}
C {lab_wire.sym} 1700 170 0 0 {name=l26 sig_type=std_logic lab=CT2}
N 1780 170 1780 310 {lab=CT2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 340 0 0 {name=MTC1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 340 0 0 {name=MTC2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1420 340 1400 340 {lab=NB}
C {lab_pin.sym} 1400 340 0 0 {name=l27 sig_type=std_logic lab=NB}
N 1740 340 1720 340 {lab=NB}
C {lab_pin.sym} 1720 340 0 0 {name=l28 sig_type=std_logic lab=NB}
N 1460 370 1460 460 {lab=VSS}
N 1780 370 1780 460 {lab=VSS}
N 1460 340 1520 340 {lab=VSS}
N 1520 340 1520 460 {lab=VSS}
N 1780 340 1840 340 {lab=VSS}
N 1840 340 1840 460 {lab=VSS}
N -880 620 1440 620 {lab=VDD}
C {lab_pin.sym} -880 620 0 0 {name=l29 sig_type=std_logic lab=VDD}
N -880 1560 1440 1560 {lab=VSS}
C {lab_pin.sym} -880 1560 0 0 {name=l30 sig_type=std_logic lab=VSS}
L 4 -940 635 1460 635 {dash=8}
L 4 1460 635 1460 1545 {dash=8}
L 4 1460 1545 -940 1545 {dash=8}
L 4 -940 1545 -940 635 {dash=8}
T {clamp +-0.2 V} -930 640 0 0 0.5 0.5 {}
T {PD1, PD2: sense
load diodes, 1.25 uA} 190 820 0 0 0.25 0.25 {}
T {MS1, MS2 4u/2u: 2/gm
~80 kOhm, small beside
RS} 190 920 0 0 0.25 0.25 {}
T {RS 100 kOhm: with
2/gm, R_eff ~250 kOhm} 190 1270 0 0 0.25 0.25 {}
T {MTS1, MTS2: half
tails, 1.25 uA} 190 1380 0 0 0.25 0.25 {}
T {PM1 copies the OUTP-side sense current to N1;
MR1 3.2u/4u: threshold 2.0 uA = 1.25 + 0.75 uA,
0.75 uA x R_eff ~0.2 V of OUTP-OUTN;
ND1 1u/2u takes the excess, off inside the threshold;
MCL1 60x ND1, pulls from IP: 0.14 uA of excess
holds the summer's 8.4 uA;
MX1: 1x copy of the excess to the PMOS side} -490 830 0 0 0.25 0.25 {}
T {PX1 2u/2u: diode of the excess, off at rest;
PU1 0.5u/8u, 80 nA (1/32 of a unit): holds PX1
at VDD once MX1 is off (without it PX1 rose on
its own diode's leakage and PCL1's current fell
only as 1/t after an overload);
PCL1 60x PX1 into IN: with MCL1 a purely
differential clamp current, no CM step} -490 1030 0 0 0.25 0.25 {}
T {PM2, MR2, ND2, MCL2 (into IN),
MX2, PX2, PU2, PCL2 (into IP):
as PM1 ... PCL1, OUTN side} 690 830 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 720 0 0 {name=PD1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 170 690 170 620 {lab=VDD}
N 170 720 240 720 {lab=VDD}
N 240 720 240 620 {lab=VDD}
N 130 720 10 720 {lab=D1}
N 170 790 110 790 {lab=D1}
N 110 790 110 720 {lab=D1}
N 170 750 170 1070 {lab=D1}
C {lab_wire.sym} 170 1000 0 0 {name=l31 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1100 0 0 {name=MS1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 130 1100 110 1100 {lab=OUTP}
C {lab_pin.sym} 110 1100 0 0 {name=l32 sig_type=std_logic lab=OUTP}
N 170 1100 240 1100 {lab=VSS}
C {lab_pin.sym} 240 1100 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 170 1130 170 1430 {lab=S1}
C {lab_wire.sym} 170 1300 0 0 {name=l34 sig_type=std_logic lab=S1}
C {sg13g2_pr/rhigh.sym} 320 1240 3 0 {name=RS w=0.5e-6 l=35e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
N 170 1240 290 1240 {lab=S1}
N 350 1240 470 1240 {lab=S2}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 1460 0 0 {name=MTS1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 170 1490 170 1560 {lab=VSS}
N 170 1460 240 1460 {lab=VSS}
N 240 1460 240 1560 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 490 720 0 1 {name=PD2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 470 690 470 620 {lab=VDD}
N 470 720 400 720 {lab=VDD}
N 400 720 400 620 {lab=VDD}
N 510 720 630 720 {lab=D2}
N 470 790 530 790 {lab=D2}
N 530 790 530 720 {lab=D2}
N 470 750 470 1070 {lab=D2}
C {lab_wire.sym} 470 1000 0 0 {name=l36 sig_type=std_logic lab=D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 490 1100 0 1 {name=MS2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 510 1100 530 1100 {lab=OUTN}
C {lab_pin.sym} 530 1100 0 1 {name=l37 sig_type=std_logic lab=OUTN}
N 470 1100 400 1100 {lab=VSS}
C {lab_pin.sym} 400 1100 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 470 1130 470 1430 {lab=S2}
C {lab_wire.sym} 470 1300 0 0 {name=l39 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_hv_nmos.sym} 490 1460 0 1 {name=MTS2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 470 1490 470 1560 {lab=VSS}
N 470 1460 400 1460 {lab=VSS}
N 400 1460 400 1560 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -10 720 0 1 {name=PM1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -30 690 -30 620 {lab=VDD}
N -30 720 -90 720 {lab=VDD}
N -90 720 -90 620 {lab=VDD}
N -30 750 -30 1430 {lab=N1}
C {lab_wire.sym} -30 1200 0 0 {name=l41 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} -10 1460 0 1 {name=MR1 l=4u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 10 1460 130 1460 {lab=NB}
C {lab_wire.sym} 70 1460 0 0 {name=l42 sig_type=std_logic lab=NB}
N -30 1490 -30 1560 {lab=VSS}
N -30 1460 -90 1460 {lab=VSS}
N -90 1460 -90 1560 {lab=VSS}
N -30 1300 -470 1300 {lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 1460 0 0 {name=ND1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -220 1430 -220 1300 {lab=N1}
N -220 1490 -220 1560 {lab=VSS}
N -220 1460 -160 1460 {lab=VSS}
N -160 1460 -160 1560 {lab=VSS}
N -220 1400 -285 1400 {lab=N1}
N -285 1400 -285 1460 {lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} -330 1460 0 1 {name=MCL1 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N -310 1460 -260 1460 {lab=N1}
N -350 1430 -350 1400 {lab=IP}
C {lab_pin.sym} -350 1400 0 0 {name=l43 sig_type=std_logic lab=IP}
N -350 1490 -350 1560 {lab=VSS}
N -350 1460 -410 1460 {lab=VSS}
N -410 1460 -410 1560 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -490 1460 0 1 {name=MX1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -470 1460 -470 1300 {lab=N1}
N -510 1490 -510 1560 {lab=VSS}
N -510 1460 -570 1460 {lab=VSS}
N -570 1460 -570 1560 {lab=VSS}
N -510 750 -510 1430 {lab=PX1}
C {lab_wire.sym} -510 1200 0 0 {name=l44 sig_type=std_logic lab=PX1}
C {sg13g2_pr/sg13_hv_pmos.sym} -530 720 0 0 {name=PX1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -510 690 -510 620 {lab=VDD}
N -510 720 -440 720 {lab=VDD}
N -440 720 -440 620 {lab=VDD}
N -510 790 -570 790 {lab=PX1}
N -570 790 -570 720 {lab=PX1}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 720 0 1 {name=PU1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N -300 690 -300 620 {lab=VDD}
N -300 720 -375 720 {lab=VDD}
N -375 720 -375 620 {lab=VDD}
N -260 720 -240 720 {lab=IBIAS}
C {lab_pin.sym} -240 720 0 1 {name=l45 sig_type=std_logic lab=IBIAS}
N -300 750 -300 820 {lab=PX1}
N -300 820 -510 820 {lab=PX1}
C {sg13g2_pr/sg13_hv_pmos.sym} -650 720 0 1 {name=PCL1 l=2u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N -670 690 -670 620 {lab=VDD}
N -670 720 -740 720 {lab=VDD}
N -740 720 -740 620 {lab=VDD}
N -630 720 -550 720 {lab=PX1}
N -670 750 -670 800 {lab=IN}
C {lab_pin.sym} -670 800 0 0 {name=l46 sig_type=std_logic lab=IN}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 720 0 0 {name=PM2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 670 690 670 620 {lab=VDD}
N 670 720 730 720 {lab=VDD}
N 730 720 730 620 {lab=VDD}
N 670 750 670 1430 {lab=N2}
C {lab_wire.sym} 670 1200 0 0 {name=l47 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 1460 0 0 {name=MR2 l=4u w=3.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 510 1460 630 1460 {lab=NB}
C {lab_wire.sym} 570 1460 0 0 {name=l48 sig_type=std_logic lab=NB}
N 670 1490 670 1560 {lab=VSS}
N 670 1460 730 1460 {lab=VSS}
N 730 1460 730 1560 {lab=VSS}
N 670 1300 1110 1300 {lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1460 0 1 {name=ND2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 860 1430 860 1300 {lab=N2}
N 860 1490 860 1560 {lab=VSS}
N 860 1460 800 1460 {lab=VSS}
N 800 1460 800 1560 {lab=VSS}
N 860 1400 925 1400 {lab=N2}
N 925 1400 925 1460 {lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 970 1460 0 0 {name=MCL2 l=2u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 1460 950 1460 {lab=N2}
N 990 1430 990 1400 {lab=IN}
C {lab_pin.sym} 990 1400 0 1 {name=l49 sig_type=std_logic lab=IN}
N 990 1490 990 1560 {lab=VSS}
N 990 1460 1050 1460 {lab=VSS}
N 1050 1460 1050 1560 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1130 1460 0 0 {name=MX2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1110 1460 1110 1300 {lab=N2}
N 1150 1490 1150 1560 {lab=VSS}
N 1150 1460 1210 1460 {lab=VSS}
N 1210 1460 1210 1560 {lab=VSS}
N 1150 750 1150 1430 {lab=PX2}
C {lab_wire.sym} 1150 1200 0 0 {name=l50 sig_type=std_logic lab=PX2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1170 720 0 1 {name=PX2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1150 690 1150 620 {lab=VDD}
N 1150 720 1080 720 {lab=VDD}
N 1080 720 1080 620 {lab=VDD}
N 1150 790 1210 790 {lab=PX2}
N 1210 790 1210 720 {lab=PX2}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 720 0 0 {name=PU2 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 940 690 940 620 {lab=VDD}
N 940 720 1015 720 {lab=VDD}
N 1015 720 1015 620 {lab=VDD}
N 900 720 880 720 {lab=IBIAS}
C {lab_pin.sym} 880 720 0 0 {name=l51 sig_type=std_logic lab=IBIAS}
N 940 750 940 820 {lab=PX2}
N 940 820 1150 820 {lab=PX2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1290 720 0 0 {name=PCL2 l=2u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1310 690 1310 620 {lab=VDD}
N 1310 720 1380 720 {lab=VDD}
N 1380 720 1380 620 {lab=VDD}
N 1190 720 1270 720 {lab=PX2}
N 1310 750 1310 800 {lab=IP}
C {lab_pin.sym} 1310 800 0 1 {name=l52 sig_type=std_logic lab=IP}
