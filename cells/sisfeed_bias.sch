v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 100 0 0 {name=p1 lab=VDD}
N -300 100 -240 100 {lab=VDD}
C {iopin.sym} -300 140 0 0 {name=p2 lab=VSS}
N -300 140 -240 140 {lab=VSS}
C {opin.sym} -300 180 0 0 {name=p3 lab=IBIN}
N -300 180 -240 180 {lab=IBIN}
C {opin.sym} -300 220 0 0 {name=p4 lab=IBOUT}
N -300 220 -240 220 {lab=IBOUT}
C {opin.sym} -300 260 0 0 {name=p5 lab=IBT2}
N -300 260 -240 260 {lab=IBT2}
C {opin.sym} -300 300 0 0 {name=p6 lab=IBB2}
N -300 300 -240 300 {lab=IBB2}
C {opin.sym} -300 340 0 0 {name=p7 lab=IBG2}
N -300 340 -240 340 {lab=IBG2}
C {opin.sym} -300 380 0 0 {name=p8 lab=IBT3}
N -300 380 -240 380 {lab=IBT3}
C {opin.sym} -300 420 0 0 {name=p9 lab=IBB3}
N -300 420 -240 420 {lab=IBB3}
C {opin.sym} -300 460 0 0 {name=p10 lab=IBG3}
N -300 460 -240 460 {lab=IBG3}
C {opin.sym} -300 500 0 0 {name=p11 lab=IBT4}
N -300 500 -240 500 {lab=IBT4}
C {opin.sym} -300 540 0 0 {name=p12 lab=IBB4}
N -300 540 -240 540 {lab=IBB4}
C {opin.sym} -300 580 0 0 {name=p13 lab=IBG4}
N -300 580 -240 580 {lab=IBG4}
C {opin.sym} -300 620 0 0 {name=p14 lab=IBT5}
N -300 620 -240 620 {lab=IBT5}
C {opin.sym} -300 660 0 0 {name=p15 lab=IBB5}
N -300 660 -240 660 {lab=IBB5}
C {opin.sym} -300 700 0 0 {name=p16 lab=VCM}
N -300 700 -240 700 {lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN1 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 270 220 230 {lab=n1}
C {lab_pin.sym} 220 230 0 0 {name=l1 sig_type=std_logic lab=n1}
N 180 300 140 300 {lab=gn}
C {lab_pin.sym} 140 300 0 0 {name=l2 sig_type=std_logic lab=gn}
N 220 330 220 370 {lab=VSS}
C {lab_pin.sym} 220 370 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 220 300 260 300 {lab=VSS}
C {lab_pin.sym} 260 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 300 0 0 {name=MN1C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 270 560 230 {lab=gn}
C {lab_pin.sym} 560 230 0 0 {name=l5 sig_type=std_logic lab=gn}
N 520 300 480 300 {lab=cn}
C {lab_pin.sym} 480 300 0 0 {name=l6 sig_type=std_logic lab=cn}
N 560 330 560 370 {lab=n1}
C {lab_pin.sym} 560 370 0 0 {name=l7 sig_type=std_logic lab=n1}
N 560 300 600 300 {lab=VSS}
C {lab_pin.sym} 600 300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 300 0 0 {name=MN2 l=5u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 270 900 230 {lab=n2}
C {lab_pin.sym} 900 230 0 0 {name=l9 sig_type=std_logic lab=n2}
N 860 300 820 300 {lab=gn}
C {lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=gn}
N 900 330 900 370 {lab=sr}
C {lab_pin.sym} 900 370 0 0 {name=l11 sig_type=std_logic lab=sr}
N 900 300 940 300 {lab=VSS}
C {lab_pin.sym} 940 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 300 0 0 {name=MN2C l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 270 1240 230 {lab=dp}
C {lab_pin.sym} 1240 230 0 0 {name=l13 sig_type=std_logic lab=dp}
N 1200 300 1160 300 {lab=cn}
C {lab_pin.sym} 1160 300 0 0 {name=l14 sig_type=std_logic lab=cn}
N 1240 330 1240 370 {lab=n2}
C {lab_pin.sym} 1240 370 0 0 {name=l15 sig_type=std_logic lab=n2}
N 1240 300 1280 300 {lab=VSS}
C {lab_pin.sym} 1280 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1560 300 0 0 {name=R1 w=1e-6 l=10.2e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 1560 270 1560 230 {lab=sr}
C {lab_pin.sym} 1560 230 0 0 {name=l17 sig_type=std_logic lab=sr}
N 1560 330 1560 370 {lab=VSS}
C {lab_pin.sym} 1560 370 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 300 0 0 {name=MP3 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 330 1920 370 {lab=dp}
C {lab_pin.sym} 1920 370 0 0 {name=l19 sig_type=std_logic lab=dp}
N 1880 300 1840 300 {lab=dp}
C {lab_pin.sym} 1840 300 0 0 {name=l20 sig_type=std_logic lab=dp}
N 1920 270 1920 230 {lab=VDD}
C {lab_pin.sym} 1920 230 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 1920 300 1960 300 {lab=VDD}
C {lab_pin.sym} 1960 300 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 300 0 0 {name=MP4 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2260 330 2260 370 {lab=gn}
C {lab_pin.sym} 2260 370 0 0 {name=l23 sig_type=std_logic lab=gn}
N 2220 300 2180 300 {lab=dp}
C {lab_pin.sym} 2180 300 0 0 {name=l24 sig_type=std_logic lab=dp}
N 2260 270 2260 230 {lab=VDD}
C {lab_pin.sym} 2260 230 0 0 {name=l25 sig_type=std_logic lab=VDD}
N 2260 300 2300 300 {lab=VDD}
C {lab_pin.sym} 2300 300 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 300 0 0 {name=MP5 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2600 330 2600 370 {lab=cn}
C {lab_pin.sym} 2600 370 0 0 {name=l27 sig_type=std_logic lab=cn}
N 2560 300 2520 300 {lab=dp}
C {lab_pin.sym} 2520 300 0 0 {name=l28 sig_type=std_logic lab=dp}
N 2600 270 2600 230 {lab=VDD}
C {lab_pin.sym} 2600 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 2600 300 2640 300 {lab=VDD}
C {lab_pin.sym} 2640 300 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MN6 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 570 220 530 {lab=cn}
C {lab_pin.sym} 220 530 0 0 {name=l31 sig_type=std_logic lab=cn}
N 180 600 140 600 {lab=cn}
C {lab_pin.sym} 140 600 0 0 {name=l32 sig_type=std_logic lab=cn}
N 220 630 220 670 {lab=c6}
C {lab_pin.sym} 220 670 0 0 {name=l33 sig_type=std_logic lab=c6}
N 220 600 260 600 {lab=VSS}
C {lab_pin.sym} 260 600 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 540 600 0 0 {name=R2 w=1e-6 l=55e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 540 570 540 530 {lab=c6}
C {lab_pin.sym} 540 530 0 0 {name=l35 sig_type=std_logic lab=c6}
N 540 630 540 670 {lab=VSS}
C {lab_pin.sym} 540 670 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 600 0 0 {name=MS1 l=80u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 900 630 900 670 {lab=x}
C {lab_pin.sym} 900 670 0 0 {name=l37 sig_type=std_logic lab=x}
N 860 600 820 600 {lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l38 sig_type=std_logic lab=VSS}
N 900 570 900 530 {lab=VDD}
C {lab_pin.sym} 900 530 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 900 600 940 600 {lab=VDD}
C {lab_pin.sym} 940 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 600 0 0 {name=MS2 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 570 1240 530 {lab=x}
C {lab_pin.sym} 1240 530 0 0 {name=l41 sig_type=std_logic lab=x}
N 1200 600 1160 600 {lab=gn}
C {lab_pin.sym} 1160 600 0 0 {name=l42 sig_type=std_logic lab=gn}
N 1240 630 1240 670 {lab=VSS}
C {lab_pin.sym} 1240 670 0 0 {name=l43 sig_type=std_logic lab=VSS}
N 1240 600 1280 600 {lab=VSS}
C {lab_pin.sym} 1280 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 600 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 570 1580 530 {lab=dp}
C {lab_pin.sym} 1580 530 0 0 {name=l45 sig_type=std_logic lab=dp}
N 1540 600 1500 600 {lab=x}
C {lab_pin.sym} 1500 600 0 0 {name=l46 sig_type=std_logic lab=x}
N 1580 630 1580 670 {lab=VSS}
C {lab_pin.sym} 1580 670 0 0 {name=l47 sig_type=std_logic lab=VSS}
N 1580 600 1620 600 {lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 600 0 0 {name=MP8 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 630 1920 670 {lab=vc0}
C {lab_pin.sym} 1920 670 0 0 {name=l49 sig_type=std_logic lab=vc0}
N 1880 600 1840 600 {lab=dp}
C {lab_pin.sym} 1840 600 0 0 {name=l50 sig_type=std_logic lab=dp}
N 1920 570 1920 530 {lab=VDD}
C {lab_pin.sym} 1920 530 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 1920 600 1960 600 {lab=VDD}
C {lab_pin.sym} 1960 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 600 0 0 {name=MP9 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2260 630 2260 670 {lab=vc0}
C {lab_pin.sym} 2260 670 0 0 {name=l53 sig_type=std_logic lab=vc0}
N 2220 600 2180 600 {lab=vc0}
C {lab_pin.sym} 2180 600 0 0 {name=l54 sig_type=std_logic lab=vc0}
N 2260 570 2260 530 {lab=vc1}
C {lab_pin.sym} 2260 530 0 0 {name=l55 sig_type=std_logic lab=vc1}
N 2260 600 2300 600 {lab=vc1}
C {lab_pin.sym} 2300 600 0 1 {name=l56 sig_type=std_logic lab=vc1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 600 0 0 {name=MN10 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2600 570 2600 530 {lab=vc1}
C {lab_pin.sym} 2600 530 0 0 {name=l57 sig_type=std_logic lab=vc1}
N 2560 600 2520 600 {lab=vc1}
C {lab_pin.sym} 2520 600 0 0 {name=l58 sig_type=std_logic lab=vc1}
N 2600 630 2600 670 {lab=VSS}
C {lab_pin.sym} 2600 670 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 2600 600 2640 600 {lab=VSS}
C {lab_pin.sym} 2640 600 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 200 900 0 0 {name=R3 w=0.5e-6 l=67e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 200 870 200 830 {lab=vc0}
C {lab_pin.sym} 200 830 0 0 {name=l61 sig_type=std_logic lab=vc0}
N 200 930 200 970 {lab=VCM}
C {lab_pin.sym} 200 970 0 0 {name=l62 sig_type=std_logic lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 540 900 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
N 540 870 540 830 {lab=VCM}
C {lab_pin.sym} 540 830 0 0 {name=l63 sig_type=std_logic lab=VCM}
N 540 930 540 970 {lab=VSS}
C {lab_pin.sym} 540 970 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 900 0 0 {name=MO1 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 870 900 830 {lab=o1}
C {lab_pin.sym} 900 830 0 0 {name=l65 sig_type=std_logic lab=o1}
N 860 900 820 900 {lab=gn}
C {lab_pin.sym} 820 900 0 0 {name=l66 sig_type=std_logic lab=gn}
N 900 930 900 970 {lab=VSS}
C {lab_pin.sym} 900 970 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 900 900 940 900 {lab=VSS}
C {lab_pin.sym} 940 900 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 900 0 0 {name=MO1C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 870 1240 830 {lab=IBIN}
C {lab_pin.sym} 1240 830 0 0 {name=l69 sig_type=std_logic lab=IBIN}
N 1200 900 1160 900 {lab=cn}
C {lab_pin.sym} 1160 900 0 0 {name=l70 sig_type=std_logic lab=cn}
N 1240 930 1240 970 {lab=o1}
C {lab_pin.sym} 1240 970 0 0 {name=l71 sig_type=std_logic lab=o1}
N 1240 900 1280 900 {lab=VSS}
C {lab_pin.sym} 1280 900 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 900 0 0 {name=MO2 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 870 1580 830 {lab=o2}
C {lab_pin.sym} 1580 830 0 0 {name=l73 sig_type=std_logic lab=o2}
N 1540 900 1500 900 {lab=gn}
C {lab_pin.sym} 1500 900 0 0 {name=l74 sig_type=std_logic lab=gn}
N 1580 930 1580 970 {lab=VSS}
C {lab_pin.sym} 1580 970 0 0 {name=l75 sig_type=std_logic lab=VSS}
N 1580 900 1620 900 {lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 900 0 0 {name=MO2C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 870 1920 830 {lab=IBOUT}
C {lab_pin.sym} 1920 830 0 0 {name=l77 sig_type=std_logic lab=IBOUT}
N 1880 900 1840 900 {lab=cn}
C {lab_pin.sym} 1840 900 0 0 {name=l78 sig_type=std_logic lab=cn}
N 1920 930 1920 970 {lab=o2}
C {lab_pin.sym} 1920 970 0 0 {name=l79 sig_type=std_logic lab=o2}
N 1920 900 1960 900 {lab=VSS}
C {lab_pin.sym} 1960 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 900 0 0 {name=MO3 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 870 2260 830 {lab=o3}
C {lab_pin.sym} 2260 830 0 0 {name=l81 sig_type=std_logic lab=o3}
N 2220 900 2180 900 {lab=gn}
C {lab_pin.sym} 2180 900 0 0 {name=l82 sig_type=std_logic lab=gn}
N 2260 930 2260 970 {lab=VSS}
C {lab_pin.sym} 2260 970 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 2260 900 2300 900 {lab=VSS}
C {lab_pin.sym} 2300 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 900 0 0 {name=MO3C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2600 870 2600 830 {lab=IBT2}
C {lab_pin.sym} 2600 830 0 0 {name=l85 sig_type=std_logic lab=IBT2}
N 2560 900 2520 900 {lab=cn}
C {lab_pin.sym} 2520 900 0 0 {name=l86 sig_type=std_logic lab=cn}
N 2600 930 2600 970 {lab=o3}
C {lab_pin.sym} 2600 970 0 0 {name=l87 sig_type=std_logic lab=o3}
N 2600 900 2640 900 {lab=VSS}
C {lab_pin.sym} 2640 900 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MO4 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1170 220 1130 {lab=o4}
C {lab_pin.sym} 220 1130 0 0 {name=l89 sig_type=std_logic lab=o4}
N 180 1200 140 1200 {lab=gn}
C {lab_pin.sym} 140 1200 0 0 {name=l90 sig_type=std_logic lab=gn}
N 220 1230 220 1270 {lab=VSS}
C {lab_pin.sym} 220 1270 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 220 1200 260 1200 {lab=VSS}
C {lab_pin.sym} 260 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1200 0 0 {name=MO4C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 1170 560 1130 {lab=IBB2}
C {lab_pin.sym} 560 1130 0 0 {name=l93 sig_type=std_logic lab=IBB2}
N 520 1200 480 1200 {lab=cn}
C {lab_pin.sym} 480 1200 0 0 {name=l94 sig_type=std_logic lab=cn}
N 560 1230 560 1270 {lab=o4}
C {lab_pin.sym} 560 1270 0 0 {name=l95 sig_type=std_logic lab=o4}
N 560 1200 600 1200 {lab=VSS}
C {lab_pin.sym} 600 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1200 0 0 {name=MO5 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 1170 900 1130 {lab=o5}
C {lab_pin.sym} 900 1130 0 0 {name=l97 sig_type=std_logic lab=o5}
N 860 1200 820 1200 {lab=gn}
C {lab_pin.sym} 820 1200 0 0 {name=l98 sig_type=std_logic lab=gn}
N 900 1230 900 1270 {lab=VSS}
C {lab_pin.sym} 900 1270 0 0 {name=l99 sig_type=std_logic lab=VSS}
N 900 1200 940 1200 {lab=VSS}
C {lab_pin.sym} 940 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1200 0 0 {name=MO5C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 1170 1240 1130 {lab=IBG2}
C {lab_pin.sym} 1240 1130 0 0 {name=l101 sig_type=std_logic lab=IBG2}
N 1200 1200 1160 1200 {lab=cn}
C {lab_pin.sym} 1160 1200 0 0 {name=l102 sig_type=std_logic lab=cn}
N 1240 1230 1240 1270 {lab=o5}
C {lab_pin.sym} 1240 1270 0 0 {name=l103 sig_type=std_logic lab=o5}
N 1240 1200 1280 1200 {lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1200 0 0 {name=MO6 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 1170 1580 1130 {lab=o6}
C {lab_pin.sym} 1580 1130 0 0 {name=l105 sig_type=std_logic lab=o6}
N 1540 1200 1500 1200 {lab=gn}
C {lab_pin.sym} 1500 1200 0 0 {name=l106 sig_type=std_logic lab=gn}
N 1580 1230 1580 1270 {lab=VSS}
C {lab_pin.sym} 1580 1270 0 0 {name=l107 sig_type=std_logic lab=VSS}
N 1580 1200 1620 1200 {lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1200 0 0 {name=MO6C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 1170 1920 1130 {lab=IBT3}
C {lab_pin.sym} 1920 1130 0 0 {name=l109 sig_type=std_logic lab=IBT3}
N 1880 1200 1840 1200 {lab=cn}
C {lab_pin.sym} 1840 1200 0 0 {name=l110 sig_type=std_logic lab=cn}
N 1920 1230 1920 1270 {lab=o6}
C {lab_pin.sym} 1920 1270 0 0 {name=l111 sig_type=std_logic lab=o6}
N 1920 1200 1960 1200 {lab=VSS}
C {lab_pin.sym} 1960 1200 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1200 0 0 {name=MO7 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 1170 2260 1130 {lab=o7}
C {lab_pin.sym} 2260 1130 0 0 {name=l113 sig_type=std_logic lab=o7}
N 2220 1200 2180 1200 {lab=gn}
C {lab_pin.sym} 2180 1200 0 0 {name=l114 sig_type=std_logic lab=gn}
N 2260 1230 2260 1270 {lab=VSS}
C {lab_pin.sym} 2260 1270 0 0 {name=l115 sig_type=std_logic lab=VSS}
N 2260 1200 2300 1200 {lab=VSS}
C {lab_pin.sym} 2300 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 1200 0 0 {name=MO7C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2600 1170 2600 1130 {lab=IBB3}
C {lab_pin.sym} 2600 1130 0 0 {name=l117 sig_type=std_logic lab=IBB3}
N 2560 1200 2520 1200 {lab=cn}
C {lab_pin.sym} 2520 1200 0 0 {name=l118 sig_type=std_logic lab=cn}
N 2600 1230 2600 1270 {lab=o7}
C {lab_pin.sym} 2600 1270 0 0 {name=l119 sig_type=std_logic lab=o7}
N 2600 1200 2640 1200 {lab=VSS}
C {lab_pin.sym} 2640 1200 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1500 0 0 {name=MO8 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1470 220 1430 {lab=o8}
C {lab_pin.sym} 220 1430 0 0 {name=l121 sig_type=std_logic lab=o8}
N 180 1500 140 1500 {lab=gn}
C {lab_pin.sym} 140 1500 0 0 {name=l122 sig_type=std_logic lab=gn}
N 220 1530 220 1570 {lab=VSS}
C {lab_pin.sym} 220 1570 0 0 {name=l123 sig_type=std_logic lab=VSS}
N 220 1500 260 1500 {lab=VSS}
C {lab_pin.sym} 260 1500 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1500 0 0 {name=MO8C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 1470 560 1430 {lab=IBG3}
C {lab_pin.sym} 560 1430 0 0 {name=l125 sig_type=std_logic lab=IBG3}
N 520 1500 480 1500 {lab=cn}
C {lab_pin.sym} 480 1500 0 0 {name=l126 sig_type=std_logic lab=cn}
N 560 1530 560 1570 {lab=o8}
C {lab_pin.sym} 560 1570 0 0 {name=l127 sig_type=std_logic lab=o8}
N 560 1500 600 1500 {lab=VSS}
C {lab_pin.sym} 600 1500 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1500 0 0 {name=MO9 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 1470 900 1430 {lab=o9}
C {lab_pin.sym} 900 1430 0 0 {name=l129 sig_type=std_logic lab=o9}
N 860 1500 820 1500 {lab=gn}
C {lab_pin.sym} 820 1500 0 0 {name=l130 sig_type=std_logic lab=gn}
N 900 1530 900 1570 {lab=VSS}
C {lab_pin.sym} 900 1570 0 0 {name=l131 sig_type=std_logic lab=VSS}
N 900 1500 940 1500 {lab=VSS}
C {lab_pin.sym} 940 1500 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1500 0 0 {name=MO9C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 1470 1240 1430 {lab=IBT4}
C {lab_pin.sym} 1240 1430 0 0 {name=l133 sig_type=std_logic lab=IBT4}
N 1200 1500 1160 1500 {lab=cn}
C {lab_pin.sym} 1160 1500 0 0 {name=l134 sig_type=std_logic lab=cn}
N 1240 1530 1240 1570 {lab=o9}
C {lab_pin.sym} 1240 1570 0 0 {name=l135 sig_type=std_logic lab=o9}
N 1240 1500 1280 1500 {lab=VSS}
C {lab_pin.sym} 1280 1500 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1500 0 0 {name=MO10 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 1470 1580 1430 {lab=o10}
C {lab_pin.sym} 1580 1430 0 0 {name=l137 sig_type=std_logic lab=o10}
N 1540 1500 1500 1500 {lab=gn}
C {lab_pin.sym} 1500 1500 0 0 {name=l138 sig_type=std_logic lab=gn}
N 1580 1530 1580 1570 {lab=VSS}
C {lab_pin.sym} 1580 1570 0 0 {name=l139 sig_type=std_logic lab=VSS}
N 1580 1500 1620 1500 {lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1500 0 0 {name=MO10C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 1470 1920 1430 {lab=IBB4}
C {lab_pin.sym} 1920 1430 0 0 {name=l141 sig_type=std_logic lab=IBB4}
N 1880 1500 1840 1500 {lab=cn}
C {lab_pin.sym} 1840 1500 0 0 {name=l142 sig_type=std_logic lab=cn}
N 1920 1530 1920 1570 {lab=o10}
C {lab_pin.sym} 1920 1570 0 0 {name=l143 sig_type=std_logic lab=o10}
N 1920 1500 1960 1500 {lab=VSS}
C {lab_pin.sym} 1960 1500 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1500 0 0 {name=MO11 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 1470 2260 1430 {lab=o11}
C {lab_pin.sym} 2260 1430 0 0 {name=l145 sig_type=std_logic lab=o11}
N 2220 1500 2180 1500 {lab=gn}
C {lab_pin.sym} 2180 1500 0 0 {name=l146 sig_type=std_logic lab=gn}
N 2260 1530 2260 1570 {lab=VSS}
C {lab_pin.sym} 2260 1570 0 0 {name=l147 sig_type=std_logic lab=VSS}
N 2260 1500 2300 1500 {lab=VSS}
C {lab_pin.sym} 2300 1500 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 1500 0 0 {name=MO11C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2600 1470 2600 1430 {lab=IBG4}
C {lab_pin.sym} 2600 1430 0 0 {name=l149 sig_type=std_logic lab=IBG4}
N 2560 1500 2520 1500 {lab=cn}
C {lab_pin.sym} 2520 1500 0 0 {name=l150 sig_type=std_logic lab=cn}
N 2600 1530 2600 1570 {lab=o11}
C {lab_pin.sym} 2600 1570 0 0 {name=l151 sig_type=std_logic lab=o11}
N 2600 1500 2640 1500 {lab=VSS}
C {lab_pin.sym} 2640 1500 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MO12 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 1770 220 1730 {lab=o12}
C {lab_pin.sym} 220 1730 0 0 {name=l153 sig_type=std_logic lab=o12}
N 180 1800 140 1800 {lab=gn}
C {lab_pin.sym} 140 1800 0 0 {name=l154 sig_type=std_logic lab=gn}
N 220 1830 220 1870 {lab=VSS}
C {lab_pin.sym} 220 1870 0 0 {name=l155 sig_type=std_logic lab=VSS}
N 220 1800 260 1800 {lab=VSS}
C {lab_pin.sym} 260 1800 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1800 0 0 {name=MO12C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 1770 560 1730 {lab=IBT5}
C {lab_pin.sym} 560 1730 0 0 {name=l157 sig_type=std_logic lab=IBT5}
N 520 1800 480 1800 {lab=cn}
C {lab_pin.sym} 480 1800 0 0 {name=l158 sig_type=std_logic lab=cn}
N 560 1830 560 1870 {lab=o12}
C {lab_pin.sym} 560 1870 0 0 {name=l159 sig_type=std_logic lab=o12}
N 560 1800 600 1800 {lab=VSS}
C {lab_pin.sym} 600 1800 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1800 0 0 {name=MO13 l=5u w=25u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 1770 900 1730 {lab=o13}
C {lab_pin.sym} 900 1730 0 0 {name=l161 sig_type=std_logic lab=o13}
N 860 1800 820 1800 {lab=gn}
C {lab_pin.sym} 820 1800 0 0 {name=l162 sig_type=std_logic lab=gn}
N 900 1830 900 1870 {lab=VSS}
C {lab_pin.sym} 900 1870 0 0 {name=l163 sig_type=std_logic lab=VSS}
N 900 1800 940 1800 {lab=VSS}
C {lab_pin.sym} 940 1800 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1800 0 0 {name=MO13C l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 1770 1240 1730 {lab=IBB5}
C {lab_pin.sym} 1240 1730 0 0 {name=l165 sig_type=std_logic lab=IBB5}
N 1200 1800 1160 1800 {lab=cn}
C {lab_pin.sym} 1160 1800 0 0 {name=l166 sig_type=std_logic lab=cn}
N 1240 1830 1240 1870 {lab=o13}
C {lab_pin.sym} 1240 1870 0 0 {name=l167 sig_type=std_logic lab=o13}
N 1240 1800 1280 1800 {lab=VSS}
C {lab_pin.sym} 1280 1800 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 1800 0 0 {name=CP1 model=cparasitic C=10f spiceprefix=X}
N 1560 1770 1560 1730 {lab=gn}
C {lab_pin.sym} 1560 1730 0 0 {name=l169 sig_type=std_logic lab=gn}
N 1560 1830 1560 1870 {lab=VSS}
C {lab_pin.sym} 1560 1870 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1900 1800 0 0 {name=CP2 model=cparasitic C=10f spiceprefix=X}
N 1900 1770 1900 1730 {lab=cn}
C {lab_pin.sym} 1900 1730 0 0 {name=l171 sig_type=std_logic lab=cn}
N 1900 1830 1900 1870 {lab=VSS}
C {lab_pin.sym} 1900 1870 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 100 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 140 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 180 0 1 {name=l175 sig_type=std_logic lab=IBIN}
C {lab_pin.sym} -240 220 0 1 {name=l176 sig_type=std_logic lab=IBOUT}
C {lab_pin.sym} -240 260 0 1 {name=l177 sig_type=std_logic lab=IBT2}
C {lab_pin.sym} -240 300 0 1 {name=l178 sig_type=std_logic lab=IBB2}
C {lab_pin.sym} -240 340 0 1 {name=l179 sig_type=std_logic lab=IBG2}
C {lab_pin.sym} -240 380 0 1 {name=l180 sig_type=std_logic lab=IBT3}
C {lab_pin.sym} -240 420 0 1 {name=l181 sig_type=std_logic lab=IBB3}
C {lab_pin.sym} -240 460 0 1 {name=l182 sig_type=std_logic lab=IBG3}
C {lab_pin.sym} -240 500 0 1 {name=l183 sig_type=std_logic lab=IBT4}
C {lab_pin.sym} -240 540 0 1 {name=l184 sig_type=std_logic lab=IBB4}
C {lab_pin.sym} -240 580 0 1 {name=l185 sig_type=std_logic lab=IBG4}
C {lab_pin.sym} -240 620 0 1 {name=l186 sig_type=std_logic lab=IBT5}
C {lab_pin.sym} -240 660 0 1 {name=l187 sig_type=std_logic lab=IBB5}
C {lab_pin.sym} -240 700 0 1 {name=l188 sig_type=std_logic lab=VCM}
T {sisfeed_bias: constant-gm beta multiplier on rhigh, start-up, 13 cascoded 5 uA sinks, VCM from the bias current} -300 -200 0 0 0.3 0.3 {}
T {Generated by scripts/gen_schematics.py; edit the generator, not this file.} -300 -140 0 0 0.2 0.2 {}
T {MN1: beta-multiplier unit, 5 uA, 25u/5u: moderate inversion, matches the sinks} 140 375 0 0 0.14 0.14 {}
T {MN1C: cascode of MN1 (wide-swing: gate of MN1 at its drain), holds MN1 like the sinks} 480 375 0 0 0.14 0.14 {}
T {MN2: K = 4 units: I = 1/(2 uCox (W/L) R^2), gm(MN1) = 1/R} 820 375 0 0 0.14 0.14 {}
T {MN2C: cascode of MN2, 4 units, fixes MN2's drain against VDD} 1160 375 0 0 0.14 0.14 {}
T {R1: rhigh 1u x 10u, about 15 kOhm: sets 5 uA at tt (constant gm = 1/R)} 1500 375 0 0 0.14 0.14 {}
T {MP3: PMOS mirror diode, 8u/6u: long for output resistance (VDD 3.0-3.6 V)} 1840 375 0 0 0.14 0.14 {}
T {MP4: PMOS mirror to MN1, same as MP3} 2180 375 0 0 0.14 0.14 {}
T {MP5: 5 uA into the cascode-gate stack} 2520 375 0 0 0.14 0.14 {}
T {MN6: cascode replica diode, as the cascodes (same body effect)} 140 675 0 0 0.14 0.14 {}
T {R2: about 80 kOhm: 0.4 V under the cascodes at tt (2-3 Vdsat of the units; I R tracks Vov)} 480 675 0 0 0.14 0.14 {}
T {MS1: weak pull-up 0.5u/80u, about 0.6 uA: the start-up's only static current} 820 675 0 0 0.14 0.14 {}
T {MS2: unit mirror: sinks 5 uA once running and holds X near VSS} 1160 675 0 0 0.14 0.14 {}
T {MS3: start-up pull-down on the PMOS gate while X is high; off (Vgs ~ 0) when running} 1500 675 0 0 0.14 0.14 {}
T {MP8: 5 uA into the VCM stack (supply independent current)} 1840 675 0 0 0.14 0.14 {}
T {MP9: PMOS diode, own well; 16u/2u: Vsg tracks the NMOS so the sum stays 1.5 V} 2180 675 0 0 0.14 0.14 {}
T {MN10: NMOS diode 16u/2u: Vth + small Vov, sum with MP9 about 1.5 V at tt} 2520 675 0 0 0.14 0.14 {}
T {R3: about 200 kOhm: RC 1 us with C1 (up well within 20 us)} 140 975 0 0 0.14 0.14 {}
T {C1: 5 pF cmim: filters the stack's noise above 100 kHz, >> 1 pF of CMFB gates} 480 975 0 0 0.14 0.14 {}
T {MO1: IBIN sink, unit: 5 uA (1:1 with MN1)} 820 975 0 0 0.14 0.14 {}
T {MO1C: IBIN cascode: port stays saturated above ~0.7 V} 1160 975 0 0 0.14 0.14 {}
T {MO2: IBOUT sink, unit: 5 uA (1:1 with MN1)} 1500 975 0 0 0.14 0.14 {}
T {MO2C: IBOUT cascode: port stays saturated above ~0.7 V} 1840 975 0 0 0.14 0.14 {}
T {MO3: IBT2 sink, unit: 5 uA (1:1 with MN1)} 2180 975 0 0 0.14 0.14 {}
T {MO3C: IBT2 cascode: port stays saturated above ~0.7 V} 2520 975 0 0 0.14 0.14 {}
T {MO4: IBB2 sink, unit: 5 uA (1:1 with MN1)} 140 1275 0 0 0.14 0.14 {}
T {MO4C: IBB2 cascode: port stays saturated above ~0.7 V} 480 1275 0 0 0.14 0.14 {}
T {MO5: IBG2 sink, unit: 5 uA (1:1 with MN1)} 820 1275 0 0 0.14 0.14 {}
T {MO5C: IBG2 cascode: port stays saturated above ~0.7 V} 1160 1275 0 0 0.14 0.14 {}
T {MO6: IBT3 sink, unit: 5 uA (1:1 with MN1)} 1500 1275 0 0 0.14 0.14 {}
T {MO6C: IBT3 cascode: port stays saturated above ~0.7 V} 1840 1275 0 0 0.14 0.14 {}
T {MO7: IBB3 sink, unit: 5 uA (1:1 with MN1)} 2180 1275 0 0 0.14 0.14 {}
T {MO7C: IBB3 cascode: port stays saturated above ~0.7 V} 2520 1275 0 0 0.14 0.14 {}
T {MO8: IBG3 sink, unit: 5 uA (1:1 with MN1)} 140 1575 0 0 0.14 0.14 {}
T {MO8C: IBG3 cascode: port stays saturated above ~0.7 V} 480 1575 0 0 0.14 0.14 {}
T {MO9: IBT4 sink, unit: 5 uA (1:1 with MN1)} 820 1575 0 0 0.14 0.14 {}
T {MO9C: IBT4 cascode: port stays saturated above ~0.7 V} 1160 1575 0 0 0.14 0.14 {}
T {MO10: IBB4 sink, unit: 5 uA (1:1 with MN1)} 1500 1575 0 0 0.14 0.14 {}
T {MO10C: IBB4 cascode: port stays saturated above ~0.7 V} 1840 1575 0 0 0.14 0.14 {}
T {MO11: IBG4 sink, unit: 5 uA (1:1 with MN1)} 2180 1575 0 0 0.14 0.14 {}
T {MO11C: IBG4 cascode: port stays saturated above ~0.7 V} 2520 1575 0 0 0.14 0.14 {}
T {MO12: IBT5 sink, unit: 5 uA (1:1 with MN1)} 140 1875 0 0 0.14 0.14 {}
T {MO12C: IBT5 cascode: port stays saturated above ~0.7 V} 480 1875 0 0 0.14 0.14 {}
T {MO13: IBB5 sink, unit: 5 uA (1:1 with MN1)} 820 1875 0 0 0.14 0.14 {}
T {MO13C: IBB5 cascode: port stays saturated above ~0.7 V} 1160 1875 0 0 0.14 0.14 {}
T {CP1: wire load on the mirror gate line} 1500 1875 0 0 0.14 0.14 {}
T {CP2: wire load on the cascode gate line} 1840 1875 0 0 0.14 0.14 {}
