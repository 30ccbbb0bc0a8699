v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sisfeed_bias: constant-gm beta multiplier on rhigh, start-up, 13 cascoded 5 uA sinks, VCM from the bias current} -420 -520 0 0 0.4 0.4 {}
C {iopin.sym} -420 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -420 260 0 1 {name=p2 lab=VSS}
C {opin.sym} 120 530 0 0 {name=p3 lab=IBIN}
C {opin.sym} 280 530 0 0 {name=p4 lab=IBOUT}
C {opin.sym} 440 530 0 0 {name=p5 lab=IBT2}
C {opin.sym} 600 530 0 0 {name=p6 lab=IBB2}
C {opin.sym} 760 530 0 0 {name=p7 lab=IBG2}
C {opin.sym} 920 530 0 0 {name=p8 lab=IBT3}
C {opin.sym} 1080 530 0 0 {name=p9 lab=IBB3}
C {opin.sym} 1240 530 0 0 {name=p10 lab=IBG3}
C {opin.sym} 1400 530 0 0 {name=p11 lab=IBT4}
C {opin.sym} 1560 530 0 0 {name=p12 lab=IBB4}
C {opin.sym} 1720 530 0 0 {name=p13 lab=IBG4}
C {opin.sym} 1880 530 0 0 {name=p14 lab=IBT5}
C {opin.sym} 2040 530 0 0 {name=p15 lab=IBB5}
C {opin.sym} 1780 -150 0 0 {name=p16 lab=VCM}
N -420 -440 1560 -440 {lab=VDD}
N -420 260 1700 260 {lab=VSS}
N -420 260 -420 1020 {lab=VSS}
N -420 1020 2110 1020 {lab=VSS}
L 4 -410 -425 850 -425 {dash=8}
L 4 850 -425 850 245 {dash=8}
L 4 850 245 -410 245 {dash=8}
L 4 -410 245 -410 -425 {dash=8}
T {beta multiplier (K = 4), cascode bias} -400 -420 0 0 0.5 0.5 {}
T {cascode bias: 5 uA from MP5
into MN6, a replica of the
cascodes (same body effect)} -400 -300 0 0 0.25 0.25 {}
T {R2 ~80 kOhm: 0.4 V under the
cascodes at tt (2-3 Vdsat of the
units; I R tracks Vov)} -400 -110 0 0 0.25 0.25 {}
T {PMOS mirror 8u/6u, long
for ro (VDD 3.0-3.6 V)} 480 -320 0 0 0.25 0.25 {}
T {cascodes 10u/1u (MN2C 4 units):
wide swing, hold MN1, MN2
like the sinks} 400 -95 0 0 0.25 0.25 {}
T {MN1 25u/5u, 5 uA: moderate
inversion, matches the sinks;
MN2 = 4 units: K = 4,
gm(MN1) = 1/R1} 360 70 0 0 0.25 0.25 {}
T {R1 ~15 kOhm:
sets 5 uA at tt} 20 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -340 0 1 {name=MP5 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -340 0 1 {name=MP3 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -340 0 0 {name=MP4 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 0 -370 0 -440 {lab=VDD}
N 320 -370 320 -440 {lab=VDD}
N 720 -370 720 -440 {lab=VDD}
N 0 -340 -60 -340 {lab=VDD}
C {lab_pin.sym} -60 -340 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 320 -340 260 -340 {lab=VDD}
C {lab_pin.sym} 260 -340 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 720 -340 780 -340 {lab=VDD}
C {lab_pin.sym} 780 -340 0 1 {name=l3 sig_type=std_logic lab=VDD}
N 360 -340 680 -340 {lab=dp}
N 320 -280 460 -280 {lab=dp}
N 460 -280 460 -340 {lab=dp}
N 40 -340 140 -340 {lab=dp}
N 140 -340 140 -260 {lab=dp}
N 140 -260 320 -260 {lab=dp}
N 0 -310 0 -170 {lab=cn}
C {lab_wire.sym} 0 -260 0 0 {name=l4 sig_type=std_logic lab=cn}
N 320 -310 320 -170 {lab=dp}
C {lab_wire.sym} 320 -200 0 0 {name=l5 sig_type=std_logic lab=dp}
N 720 -310 720 -170 {lab=gn}
C {lab_wire.sym} 720 -200 0 0 {name=l6 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 -140 0 1 {name=MN6 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -140 0 0 {name=MN2C l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -140 0 0 {name=MN1C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 0 -140 -60 -140 {lab=VSS}
C {lab_pin.sym} -60 -140 0 0 {name=l7 sig_type=std_logic lab=VSS}
N 320 -140 380 -140 {lab=VSS}
C {lab_pin.sym} 380 -140 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 720 -140 780 -140 {lab=VSS}
C {lab_pin.sym} 780 -140 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 40 -140 280 -140 {lab=cn}
N 0 -210 80 -210 {lab=cn}
N 80 -210 80 -140 {lab=cn}
C {lab_pin.sym} 680 -140 0 0 {name=l10 sig_type=std_logic lab=cn}
N 720 -240 640 -240 {lab=gn}
N 640 -240 640 40 {lab=gn}
N 0 -110 0 -70 {lab=c6}
C {lab_wire.sym} 0 -90 0 0 {name=l11 sig_type=std_logic lab=c6}
C {sg13g2_pr/rhigh.sym} 0 -40 0 1 {name=R2 w=1e-6 l=55e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 0 -10 0 260 {lab=VSS}
N 320 -110 320 10 {lab=n2}
C {lab_wire.sym} 320 -50 0 0 {name=l12 sig_type=std_logic lab=n2}
N 720 -110 720 10 {lab=n1}
C {lab_wire.sym} 720 -50 0 0 {name=l13 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 40 0 1 {name=MN2 l=5u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 40 0 0 {name=MN1 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 320 40 260 40 {lab=VSS}
C {lab_pin.sym} 260 40 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 720 40 780 40 {lab=VSS}
C {lab_pin.sym} 780 40 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 360 40 680 40 {lab=gn}
N 320 70 320 110 {lab=sr}
C {lab_wire.sym} 320 90 0 0 {name=l16 sig_type=std_logic lab=sr}
C {sg13g2_pr/rhigh.sym} 320 140 0 1 {name=R1 w=1e-6 l=10.2e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 320 170 320 260 {lab=VSS}
N 720 70 720 260 {lab=VSS}
L 4 880 -425 1310 -425 {dash=8}
L 4 1310 -425 1310 245 {dash=8}
L 4 1310 245 880 245 {dash=8}
L 4 880 245 880 -425 {dash=8}
T {start-up} 890 -420 0 0 0.5 0.5 {}
T {0.5u/80u: ~0.6 uA, the
start-up's only static
current} 1000 -300 0 0 0.25 0.25 {}
T {unit: holds x
near VSS} 1000 80 0 0 0.25 0.25 {}
T {2u/1u: pulls dp down
while x is high; off
once running} 1160 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -340 0 0 {name=MS1 l=80u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 40 0 0 {name=MS2 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -140 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 980 -370 980 -440 {lab=VDD}
N 980 -340 1040 -340 {lab=VDD}
C {lab_pin.sym} 1040 -340 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 940 -340 900 -340 {lab=VSS}
C {lab_pin.sym} 900 -340 0 0 {name=l18 sig_type=std_logic lab=VSS}
N 980 -310 980 10 {lab=x}
N 980 -140 1100 -140 {lab=x}
C {lab_wire.sym} 1040 -140 0 0 {name=l19 sig_type=std_logic lab=x}
N 940 40 900 40 {lab=gn}
C {lab_pin.sym} 900 40 0 0 {name=l20 sig_type=std_logic lab=gn}
N 980 40 1040 40 {lab=VSS}
C {lab_pin.sym} 1040 40 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 980 70 980 260 {lab=VSS}
N 1140 -170 1140 -220 {lab=dp}
C {lab_pin.sym} 1140 -220 0 1 {name=l22 sig_type=std_logic lab=dp}
N 1140 -140 1200 -140 {lab=VSS}
C {lab_pin.sym} 1200 -140 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1140 -110 1140 260 {lab=VSS}
T {wire loads on the
gate lines to the
sinks, estimates} -400 620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -200 800 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -80 800 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
N -200 770 -200 740 {lab=gn}
C {lab_pin.sym} -200 740 0 0 {name=l24 sig_type=std_logic lab=gn}
N -200 830 -200 1020 {lab=VSS}
N -80 770 -80 740 {lab=cn}
C {lab_pin.sym} -80 740 0 0 {name=l25 sig_type=std_logic lab=cn}
N -80 830 -80 1020 {lab=VSS}
L 4 -410 380 2140 380 {dash=8}
L 4 2140 380 2140 1005 {dash=8}
L 4 2140 1005 -410 1005 {dash=8}
L 4 -410 1005 -410 380 {dash=8}
T {13 cascoded sinks, 5 uA each} -400 385 0 0 0.5 0.5 {}
T {units 25u/5u, 1:1 with MN1: 1.0 % sigma at tt, 1.5 % at ss_cold (10u/2u gave 2.5 % and 3.7 %: the worst of 13 left the 5 % bound);
cascodes 10u/1u: each port stays saturated above ~0.7 V} -400 430 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 620 0 0 {name=MO1C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=MO1 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 620 0 0 {name=lc1 sig_type=std_logic lab=cn}
C {lab_pin.sym} 80 800 0 0 {name=lg1 sig_type=std_logic lab=gn}
N 120 590 120 530 {lab=IBIN}
N 120 650 120 770 {lab=o1}
C {lab_wire.sym} 120 710 0 0 {name=lo1 sig_type=std_logic lab=o1}
N 120 830 120 1020 {lab=VSS}
N 120 620 190 620 {lab=VSS}
N 120 800 190 800 {lab=VSS}
N 190 620 190 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 620 0 0 {name=MO2C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 800 0 0 {name=MO2 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 240 620 0 0 {name=lc2 sig_type=std_logic lab=cn}
C {lab_pin.sym} 240 800 0 0 {name=lg2 sig_type=std_logic lab=gn}
N 280 590 280 530 {lab=IBOUT}
N 280 650 280 770 {lab=o2}
C {lab_wire.sym} 280 710 0 0 {name=lo2 sig_type=std_logic lab=o2}
N 280 830 280 1020 {lab=VSS}
N 280 620 350 620 {lab=VSS}
N 280 800 350 800 {lab=VSS}
N 350 620 350 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 620 0 0 {name=MO3C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 800 0 0 {name=MO3 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 620 0 0 {name=lc3 sig_type=std_logic lab=cn}
C {lab_pin.sym} 400 800 0 0 {name=lg3 sig_type=std_logic lab=gn}
N 440 590 440 530 {lab=IBT2}
N 440 650 440 770 {lab=o3}
C {lab_wire.sym} 440 710 0 0 {name=lo3 sig_type=std_logic lab=o3}
N 440 830 440 1020 {lab=VSS}
N 440 620 510 620 {lab=VSS}
N 440 800 510 800 {lab=VSS}
N 510 620 510 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 620 0 0 {name=MO4C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 800 0 0 {name=MO4 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 620 0 0 {name=lc4 sig_type=std_logic lab=cn}
C {lab_pin.sym} 560 800 0 0 {name=lg4 sig_type=std_logic lab=gn}
N 600 590 600 530 {lab=IBB2}
N 600 650 600 770 {lab=o4}
C {lab_wire.sym} 600 710 0 0 {name=lo4 sig_type=std_logic lab=o4}
N 600 830 600 1020 {lab=VSS}
N 600 620 670 620 {lab=VSS}
N 600 800 670 800 {lab=VSS}
N 670 620 670 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 620 0 0 {name=MO5C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 800 0 0 {name=MO5 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 0 {name=lc5 sig_type=std_logic lab=cn}
C {lab_pin.sym} 720 800 0 0 {name=lg5 sig_type=std_logic lab=gn}
N 760 590 760 530 {lab=IBG2}
N 760 650 760 770 {lab=o5}
C {lab_wire.sym} 760 710 0 0 {name=lo5 sig_type=std_logic lab=o5}
N 760 830 760 1020 {lab=VSS}
N 760 620 830 620 {lab=VSS}
N 760 800 830 800 {lab=VSS}
N 830 620 830 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 620 0 0 {name=MO6C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=MO6 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 620 0 0 {name=lc6 sig_type=std_logic lab=cn}
C {lab_pin.sym} 880 800 0 0 {name=lg6 sig_type=std_logic lab=gn}
N 920 590 920 530 {lab=IBT3}
N 920 650 920 770 {lab=o6}
C {lab_wire.sym} 920 710 0 0 {name=lo6 sig_type=std_logic lab=o6}
N 920 830 920 1020 {lab=VSS}
N 920 620 990 620 {lab=VSS}
N 920 800 990 800 {lab=VSS}
N 990 620 990 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 620 0 0 {name=MO7C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 800 0 0 {name=MO7 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 620 0 0 {name=lc7 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1040 800 0 0 {name=lg7 sig_type=std_logic lab=gn}
N 1080 590 1080 530 {lab=IBB3}
N 1080 650 1080 770 {lab=o7}
C {lab_wire.sym} 1080 710 0 0 {name=lo7 sig_type=std_logic lab=o7}
N 1080 830 1080 1020 {lab=VSS}
N 1080 620 1150 620 {lab=VSS}
N 1080 800 1150 800 {lab=VSS}
N 1150 620 1150 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 620 0 0 {name=MO8C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 800 0 0 {name=MO8 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 620 0 0 {name=lc8 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1200 800 0 0 {name=lg8 sig_type=std_logic lab=gn}
N 1240 590 1240 530 {lab=IBG3}
N 1240 650 1240 770 {lab=o8}
C {lab_wire.sym} 1240 710 0 0 {name=lo8 sig_type=std_logic lab=o8}
N 1240 830 1240 1020 {lab=VSS}
N 1240 620 1310 620 {lab=VSS}
N 1240 800 1310 800 {lab=VSS}
N 1310 620 1310 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 620 0 0 {name=MO9C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 800 0 0 {name=MO9 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 620 0 0 {name=lc9 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1360 800 0 0 {name=lg9 sig_type=std_logic lab=gn}
N 1400 590 1400 530 {lab=IBT4}
N 1400 650 1400 770 {lab=o9}
C {lab_wire.sym} 1400 710 0 0 {name=lo9 sig_type=std_logic lab=o9}
N 1400 830 1400 1020 {lab=VSS}
N 1400 620 1470 620 {lab=VSS}
N 1400 800 1470 800 {lab=VSS}
N 1470 620 1470 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 620 0 0 {name=MO10C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 800 0 0 {name=MO10 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 0 {name=lc10 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1520 800 0 0 {name=lg10 sig_type=std_logic lab=gn}
N 1560 590 1560 530 {lab=IBB4}
N 1560 650 1560 770 {lab=o10}
C {lab_wire.sym} 1560 710 0 0 {name=lo10 sig_type=std_logic lab=o10}
N 1560 830 1560 1020 {lab=VSS}
N 1560 620 1630 620 {lab=VSS}
N 1560 800 1630 800 {lab=VSS}
N 1630 620 1630 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 620 0 0 {name=MO11C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 800 0 0 {name=MO11 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 620 0 0 {name=lc11 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1680 800 0 0 {name=lg11 sig_type=std_logic lab=gn}
N 1720 590 1720 530 {lab=IBG4}
N 1720 650 1720 770 {lab=o11}
C {lab_wire.sym} 1720 710 0 0 {name=lo11 sig_type=std_logic lab=o11}
N 1720 830 1720 1020 {lab=VSS}
N 1720 620 1790 620 {lab=VSS}
N 1720 800 1790 800 {lab=VSS}
N 1790 620 1790 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 620 0 0 {name=MO12C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 800 0 0 {name=MO12 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 620 0 0 {name=lc12 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1840 800 0 0 {name=lg12 sig_type=std_logic lab=gn}
N 1880 590 1880 530 {lab=IBT5}
N 1880 650 1880 770 {lab=o12}
C {lab_wire.sym} 1880 710 0 0 {name=lo12 sig_type=std_logic lab=o12}
N 1880 830 1880 1020 {lab=VSS}
N 1880 620 1950 620 {lab=VSS}
N 1880 800 1950 800 {lab=VSS}
N 1950 620 1950 1020 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 620 0 0 {name=MO13C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 800 0 0 {name=MO13 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 620 0 0 {name=lc13 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2000 800 0 0 {name=lg13 sig_type=std_logic lab=gn}
N 2040 590 2040 530 {lab=IBB5}
N 2040 650 2040 770 {lab=o13}
C {lab_wire.sym} 2040 710 0 0 {name=lo13 sig_type=std_logic lab=o13}
N 2040 830 2040 1020 {lab=VSS}
N 2040 620 2110 620 {lab=VSS}
N 2040 800 2110 800 {lab=VSS}
N 2110 620 2110 1020 {lab=VSS}
L 4 1340 -425 2000 -425 {dash=8}
L 4 2000 -425 2000 245 {dash=8}
L 4 2000 245 1340 245 {dash=8}
L 4 1340 245 1340 -425 {dash=8}
T {VCM} 1350 -420 0 0 0.5 0.5 {}
T {5 uA into the stack,
supply independent} 1350 -390 0 0 0.25 0.25 {}
T {PMOS 16u/2u, own
well: Vsg tracks
the NMOS} 1350 -250 0 0 0.25 0.25 {}
T {NMOS diode 16u/2u:
Vth + small Vov,
sum ~1.5 V at tt} 1350 60 0 0 0.25 0.25 {}
T {R3 ~200 kOhm:
RC 1 us with C1,
up within 20 us} 1810 -290 0 0 0.25 0.25 {}
T {C1 5 pF: filters the
stack's noise above
100 kHz; >> 1 pF of
CMFB gates} 1810 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -340 0 0 {name=MP8 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1560 -370 1560 -440 {lab=VDD}
N 1560 -340 1620 -340 {lab=VDD}
C {lab_pin.sym} 1620 -340 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1520 -340 1460 -340 {lab=dp}
C {lab_pin.sym} 1460 -340 0 0 {name=l27 sig_type=std_logic lab=dp}
N 1560 -310 1560 -230 {lab=vc0}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -200 2 1 {name=MP9 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1520 -200 1480 -200 {lab=vc0}
N 1480 -200 1480 -260 {lab=vc0}
N 1480 -260 1560 -260 {lab=vc0}
N 1560 -200 1620 -200 {lab=vc1}
N 1620 -200 1620 -150 {lab=vc1}
N 1620 -150 1560 -150 {lab=vc1}
N 1560 -170 1560 10 {lab=vc1}
C {lab_wire.sym} 1560 -80 0 0 {name=l28 sig_type=std_logic lab=vc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 40 0 0 {name=MN10 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1520 40 1480 40 {lab=vc1}
N 1480 40 1480 -20 {lab=vc1}
N 1480 -20 1560 -20 {lab=vc1}
N 1560 40 1620 40 {lab=VSS}
C {lab_pin.sym} 1620 40 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 1560 70 1560 260 {lab=VSS}
N 1560 -290 1700 -290 {lab=vc0}
C {lab_wire.sym} 1640 -290 0 0 {name=l30 sig_type=std_logic lab=vc0}
C {sg13g2_pr/rhigh.sym} 1700 -240 0 0 {name=R3 w=0.5e-6 l=67e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 1700 -290 1700 -270 {lab=vc0}
N 1700 -210 1700 -100 {lab=VCM}
N 1700 -150 1780 -150 {lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1700 -70 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N 1700 -40 1700 260 {lab=VSS}
