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
C {ipin.sym} -300 180 0 0 {name=p3 lab=IP}
N -300 180 -240 180 {lab=IP}
C {ipin.sym} -300 220 0 0 {name=p4 lab=IN}
N -300 220 -240 220 {lab=IN}
C {opin.sym} -300 260 0 0 {name=p5 lab=OUTP}
N -300 260 -240 260 {lab=OUTP}
C {opin.sym} -300 300 0 0 {name=p6 lab=OUTN}
N -300 300 -240 300 {lab=OUTN}
C {iopin.sym} -300 340 0 0 {name=p7 lab=IBIAS}
N -300 340 -240 340 {lab=IBIAS}
C {ipin.sym} -300 380 0 0 {name=p8 lab=VCM}
N -300 380 -240 380 {lab=VCM}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MB0 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 330 220 370 {lab=IBIAS}
C {lab_pin.sym} 220 370 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
N 180 300 140 300 {lab=IBIAS}
C {lab_pin.sym} 140 300 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
N 220 270 220 230 {lab=VDD}
C {lab_pin.sym} 220 230 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 220 300 260 300 {lab=VDD}
C {lab_pin.sym} 260 300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 300 0 0 {name=MB1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 330 560 370 {lab=vsn}
C {lab_pin.sym} 560 370 0 0 {name=l5 sig_type=std_logic lab=vsn}
N 520 300 480 300 {lab=IBIAS}
C {lab_pin.sym} 480 300 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
N 560 270 560 230 {lab=VDD}
C {lab_pin.sym} 560 230 0 0 {name=l7 sig_type=std_logic lab=VDD}
N 560 300 600 300 {lab=VDD}
C {lab_pin.sym} 600 300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 300 0 0 {name=MB2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 270 900 230 {lab=vsn}
C {lab_pin.sym} 900 230 0 0 {name=l9 sig_type=std_logic lab=vsn}
N 860 300 820 300 {lab=vsn}
C {lab_pin.sym} 820 300 0 0 {name=l10 sig_type=std_logic lab=vsn}
N 900 330 900 370 {lab=VSS}
C {lab_pin.sym} 900 370 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 900 300 940 300 {lab=VSS}
C {lab_pin.sym} 940 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 300 0 0 {name=MB3 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1240 330 1240 370 {lab=ncb}
C {lab_pin.sym} 1240 370 0 0 {name=l13 sig_type=std_logic lab=ncb}
N 1200 300 1160 300 {lab=IBIAS}
C {lab_pin.sym} 1160 300 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
N 1240 270 1240 230 {lab=VDD}
C {lab_pin.sym} 1240 230 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 1240 300 1280 300 {lab=VDD}
C {lab_pin.sym} 1280 300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 300 0 0 {name=MB4 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 270 1580 230 {lab=ncb}
C {lab_pin.sym} 1580 230 0 0 {name=l17 sig_type=std_logic lab=ncb}
N 1540 300 1500 300 {lab=ncb}
C {lab_pin.sym} 1500 300 0 0 {name=l18 sig_type=std_logic lab=ncb}
N 1580 330 1580 370 {lab=nr4}
C {lab_pin.sym} 1580 370 0 0 {name=l19 sig_type=std_logic lab=nr4}
N 1580 300 1620 300 {lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1900 300 0 0 {name=RB1 w=1e-6 l=42e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 1900 270 1900 230 {lab=nr4}
C {lab_pin.sym} 1900 230 0 0 {name=l21 sig_type=std_logic lab=nr4}
N 1900 330 1900 370 {lab=VSS}
C {lab_pin.sym} 1900 370 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 300 0 0 {name=MB5 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 270 2260 230 {lab=pcb}
C {lab_pin.sym} 2260 230 0 0 {name=l23 sig_type=std_logic lab=pcb}
N 2220 300 2180 300 {lab=vsn}
C {lab_pin.sym} 2180 300 0 0 {name=l24 sig_type=std_logic lab=vsn}
N 2260 330 2260 370 {lab=VSS}
C {lab_pin.sym} 2260 370 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 2260 300 2300 300 {lab=VSS}
C {lab_pin.sym} 2300 300 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 300 0 0 {name=MB6 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2600 330 2600 370 {lab=pcb}
C {lab_pin.sym} 2600 370 0 0 {name=l27 sig_type=std_logic lab=pcb}
N 2560 300 2520 300 {lab=pcb}
C {lab_pin.sym} 2520 300 0 0 {name=l28 sig_type=std_logic lab=pcb}
N 2600 270 2600 230 {lab=pr6}
C {lab_pin.sym} 2600 230 0 0 {name=l29 sig_type=std_logic lab=pr6}
N 2600 300 2640 300 {lab=VDD}
C {lab_pin.sym} 2640 300 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 200 600 0 0 {name=RB2 w=1e-6 l=42e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 200 570 200 530 {lab=VDD}
C {lab_pin.sym} 200 530 0 0 {name=l31 sig_type=std_logic lab=VDD}
N 200 630 200 670 {lab=pr6}
C {lab_pin.sym} 200 670 0 0 {name=l32 sig_type=std_logic lab=pr6}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 600 0 0 {name=MB7 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 570 560 530 {lab=vfp}
C {lab_pin.sym} 560 530 0 0 {name=l33 sig_type=std_logic lab=vfp}
N 520 600 480 600 {lab=vsn}
C {lab_pin.sym} 480 600 0 0 {name=l34 sig_type=std_logic lab=vsn}
N 560 630 560 670 {lab=VSS}
C {lab_pin.sym} 560 670 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 560 600 600 600 {lab=VSS}
C {lab_pin.sym} 600 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 600 0 0 {name=MB8 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 900 630 900 670 {lab=pd1}
C {lab_pin.sym} 900 670 0 0 {name=l37 sig_type=std_logic lab=pd1}
N 860 600 820 600 {lab=pd1}
C {lab_pin.sym} 820 600 0 0 {name=l38 sig_type=std_logic lab=pd1}
N 900 570 900 530 {lab=VDD}
C {lab_pin.sym} 900 530 0 0 {name=l39 sig_type=std_logic lab=VDD}
N 900 600 940 600 {lab=VDD}
C {lab_pin.sym} 940 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 600 0 0 {name=MB9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1240 630 1240 670 {lab=vfp}
C {lab_pin.sym} 1240 670 0 0 {name=l41 sig_type=std_logic lab=vfp}
N 1200 600 1160 600 {lab=vfp}
C {lab_pin.sym} 1160 600 0 0 {name=l42 sig_type=std_logic lab=vfp}
N 1240 570 1240 530 {lab=pd1}
C {lab_pin.sym} 1240 530 0 0 {name=l43 sig_type=std_logic lab=pd1}
N 1240 600 1280 600 {lab=VDD}
C {lab_pin.sym} 1280 600 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 600 0 0 {name=MB10 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 630 1580 670 {lab=vfn}
C {lab_pin.sym} 1580 670 0 0 {name=l45 sig_type=std_logic lab=vfn}
N 1540 600 1500 600 {lab=IBIAS}
C {lab_pin.sym} 1500 600 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
N 1580 570 1580 530 {lab=VDD}
C {lab_pin.sym} 1580 530 0 0 {name=l47 sig_type=std_logic lab=VDD}
N 1580 600 1620 600 {lab=VDD}
C {lab_pin.sym} 1620 600 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 600 0 0 {name=MB11 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 570 1920 530 {lab=vfn}
C {lab_pin.sym} 1920 530 0 0 {name=l49 sig_type=std_logic lab=vfn}
N 1880 600 1840 600 {lab=vfn}
C {lab_pin.sym} 1840 600 0 0 {name=l50 sig_type=std_logic lab=vfn}
N 1920 630 1920 670 {lab=nd1}
C {lab_pin.sym} 1920 670 0 0 {name=l51 sig_type=std_logic lab=nd1}
N 1920 600 1960 600 {lab=VSS}
C {lab_pin.sym} 1960 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 600 0 0 {name=MB12 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2260 570 2260 530 {lab=nd1}
C {lab_pin.sym} 2260 530 0 0 {name=l53 sig_type=std_logic lab=nd1}
N 2220 600 2180 600 {lab=nd1}
C {lab_pin.sym} 2180 600 0 0 {name=l54 sig_type=std_logic lab=nd1}
N 2260 630 2260 670 {lab=VSS}
C {lab_pin.sym} 2260 670 0 0 {name=l55 sig_type=std_logic lab=VSS}
N 2260 600 2300 600 {lab=VSS}
C {lab_pin.sym} 2300 600 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 600 0 0 {name=MT1a l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2600 630 2600 670 {lab=ta}
C {lab_pin.sym} 2600 670 0 0 {name=l57 sig_type=std_logic lab=ta}
N 2560 600 2520 600 {lab=IBIAS}
C {lab_pin.sym} 2520 600 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
N 2600 570 2600 530 {lab=VDD}
C {lab_pin.sym} 2600 530 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 2600 600 2640 600 {lab=VDD}
C {lab_pin.sym} 2640 600 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=MT2a l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 930 220 970 {lab=ta}
C {lab_pin.sym} 220 970 0 0 {name=l61 sig_type=std_logic lab=ta}
N 180 900 140 900 {lab=c3}
C {lab_pin.sym} 140 900 0 0 {name=l62 sig_type=std_logic lab=c3}
N 220 870 220 830 {lab=VDD}
C {lab_pin.sym} 220 830 0 0 {name=l63 sig_type=std_logic lab=VDD}
N 220 900 260 900 {lab=VDD}
C {lab_pin.sym} 260 900 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 900 0 0 {name=MTCa l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 930 560 970 {lab=gpa}
C {lab_pin.sym} 560 970 0 0 {name=l65 sig_type=std_logic lab=gpa}
N 520 900 480 900 {lab=pcb}
C {lab_pin.sym} 480 900 0 0 {name=l66 sig_type=std_logic lab=pcb}
N 560 870 560 830 {lab=ta}
C {lab_pin.sym} 560 830 0 0 {name=l67 sig_type=std_logic lab=ta}
N 560 900 600 900 {lab=VDD}
C {lab_pin.sym} 600 900 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 900 0 0 {name=MBPa l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 900 930 900 970 {lab=gna}
C {lab_pin.sym} 900 970 0 0 {name=l69 sig_type=std_logic lab=gna}
N 860 900 820 900 {lab=vfp}
C {lab_pin.sym} 820 900 0 0 {name=l70 sig_type=std_logic lab=vfp}
N 900 870 900 830 {lab=gpa}
C {lab_pin.sym} 900 830 0 0 {name=l71 sig_type=std_logic lab=gpa}
N 900 900 940 900 {lab=VDD}
C {lab_pin.sym} 940 900 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 900 0 0 {name=MBNa l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 870 1240 830 {lab=gpa}
C {lab_pin.sym} 1240 830 0 0 {name=l73 sig_type=std_logic lab=gpa}
N 1200 900 1160 900 {lab=vfn}
C {lab_pin.sym} 1160 900 0 0 {name=l74 sig_type=std_logic lab=vfn}
N 1240 930 1240 970 {lab=gna}
C {lab_pin.sym} 1240 970 0 0 {name=l75 sig_type=std_logic lab=gna}
N 1240 900 1280 900 {lab=VSS}
C {lab_pin.sym} 1280 900 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 900 0 0 {name=MNCa l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1580 870 1580 830 {lab=gna}
C {lab_pin.sym} 1580 830 0 0 {name=l77 sig_type=std_logic lab=gna}
N 1540 900 1500 900 {lab=ncb}
C {lab_pin.sym} 1500 900 0 0 {name=l78 sig_type=std_logic lab=ncb}
N 1580 930 1580 970 {lab=IP}
C {lab_pin.sym} 1580 970 0 0 {name=l79 sig_type=std_logic lab=IP}
N 1580 900 1620 900 {lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 900 0 0 {name=MSa l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 870 1920 830 {lab=IP}
C {lab_pin.sym} 1920 830 0 0 {name=l81 sig_type=std_logic lab=IP}
N 1880 900 1840 900 {lab=vsn}
C {lab_pin.sym} 1840 900 0 0 {name=l82 sig_type=std_logic lab=vsn}
N 1920 930 1920 970 {lab=VSS}
C {lab_pin.sym} 1920 970 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 1920 900 1960 900 {lab=VSS}
C {lab_pin.sym} 1960 900 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 900 0 0 {name=MPOa l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2260 930 2260 970 {lab=OUTN}
C {lab_pin.sym} 2260 970 0 0 {name=l85 sig_type=std_logic lab=OUTN}
N 2220 900 2180 900 {lab=gpa}
C {lab_pin.sym} 2180 900 0 0 {name=l86 sig_type=std_logic lab=gpa}
N 2260 870 2260 830 {lab=VDD}
C {lab_pin.sym} 2260 830 0 0 {name=l87 sig_type=std_logic lab=VDD}
N 2260 900 2300 900 {lab=VDD}
C {lab_pin.sym} 2300 900 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 900 0 0 {name=MNOa l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2600 870 2600 830 {lab=OUTN}
C {lab_pin.sym} 2600 830 0 0 {name=l89 sig_type=std_logic lab=OUTN}
N 2560 900 2520 900 {lab=gna}
C {lab_pin.sym} 2520 900 0 0 {name=l90 sig_type=std_logic lab=gna}
N 2600 930 2600 970 {lab=VSS}
C {lab_pin.sym} 2600 970 0 0 {name=l91 sig_type=std_logic lab=VSS}
N 2600 900 2640 900 {lab=VSS}
C {lab_pin.sym} 2640 900 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 1200 0 0 {name=CMPa model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 200 1170 200 1130 {lab=OUTN}
C {lab_pin.sym} 200 1130 0 0 {name=l93 sig_type=std_logic lab=OUTN}
N 200 1230 200 1270 {lab=gpa}
C {lab_pin.sym} 200 1270 0 0 {name=l94 sig_type=std_logic lab=gpa}
C {sg13g2_pr/cap_cmim.sym} 540 1200 0 0 {name=CMNa model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 540 1170 540 1130 {lab=OUTN}
C {lab_pin.sym} 540 1130 0 0 {name=l95 sig_type=std_logic lab=OUTN}
N 540 1230 540 1270 {lab=gna}
C {lab_pin.sym} 540 1270 0 0 {name=l96 sig_type=std_logic lab=gna}
C {sg13g2_pr/cap_cpara.sym} 880 1200 0 0 {name=CPPa model=cparasitic C=10f spiceprefix=X}
N 880 1170 880 1130 {lab=gpa}
C {lab_pin.sym} 880 1130 0 0 {name=l97 sig_type=std_logic lab=gpa}
N 880 1230 880 1270 {lab=VSS}
C {lab_pin.sym} 880 1270 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1220 1200 0 0 {name=CPNa model=cparasitic C=10f spiceprefix=X}
N 1220 1170 1220 1130 {lab=gna}
C {lab_pin.sym} 1220 1130 0 0 {name=l99 sig_type=std_logic lab=gna}
N 1220 1230 1220 1270 {lab=VSS}
C {lab_pin.sym} 1220 1270 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1560 1200 0 0 {name=CPFa model=cparasitic C=20f spiceprefix=X}
N 1560 1170 1560 1130 {lab=IP}
C {lab_pin.sym} 1560 1130 0 0 {name=l101 sig_type=std_logic lab=IP}
N 1560 1230 1560 1270 {lab=VSS}
C {lab_pin.sym} 1560 1270 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1200 0 0 {name=MT1b l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 1230 1920 1270 {lab=tb}
C {lab_pin.sym} 1920 1270 0 0 {name=l103 sig_type=std_logic lab=tb}
N 1880 1200 1840 1200 {lab=IBIAS}
C {lab_pin.sym} 1840 1200 0 0 {name=l104 sig_type=std_logic lab=IBIAS}
N 1920 1170 1920 1130 {lab=VDD}
C {lab_pin.sym} 1920 1130 0 0 {name=l105 sig_type=std_logic lab=VDD}
N 1920 1200 1960 1200 {lab=VDD}
C {lab_pin.sym} 1960 1200 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 1200 0 0 {name=MT2b l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2260 1230 2260 1270 {lab=tb}
C {lab_pin.sym} 2260 1270 0 0 {name=l107 sig_type=std_logic lab=tb}
N 2220 1200 2180 1200 {lab=c3}
C {lab_pin.sym} 2180 1200 0 0 {name=l108 sig_type=std_logic lab=c3}
N 2260 1170 2260 1130 {lab=VDD}
C {lab_pin.sym} 2260 1130 0 0 {name=l109 sig_type=std_logic lab=VDD}
N 2260 1200 2300 1200 {lab=VDD}
C {lab_pin.sym} 2300 1200 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 1200 0 0 {name=MTCb l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2600 1230 2600 1270 {lab=gpb}
C {lab_pin.sym} 2600 1270 0 0 {name=l111 sig_type=std_logic lab=gpb}
N 2560 1200 2520 1200 {lab=pcb}
C {lab_pin.sym} 2520 1200 0 0 {name=l112 sig_type=std_logic lab=pcb}
N 2600 1170 2600 1130 {lab=tb}
C {lab_pin.sym} 2600 1130 0 0 {name=l113 sig_type=std_logic lab=tb}
N 2600 1200 2640 1200 {lab=VDD}
C {lab_pin.sym} 2640 1200 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1500 0 0 {name=MBPb l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 1530 220 1570 {lab=gnb}
C {lab_pin.sym} 220 1570 0 0 {name=l115 sig_type=std_logic lab=gnb}
N 180 1500 140 1500 {lab=vfp}
C {lab_pin.sym} 140 1500 0 0 {name=l116 sig_type=std_logic lab=vfp}
N 220 1470 220 1430 {lab=gpb}
C {lab_pin.sym} 220 1430 0 0 {name=l117 sig_type=std_logic lab=gpb}
N 220 1500 260 1500 {lab=VDD}
C {lab_pin.sym} 260 1500 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1500 0 0 {name=MBNb l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 1470 560 1430 {lab=gpb}
C {lab_pin.sym} 560 1430 0 0 {name=l119 sig_type=std_logic lab=gpb}
N 520 1500 480 1500 {lab=vfn}
C {lab_pin.sym} 480 1500 0 0 {name=l120 sig_type=std_logic lab=vfn}
N 560 1530 560 1570 {lab=gnb}
C {lab_pin.sym} 560 1570 0 0 {name=l121 sig_type=std_logic lab=gnb}
N 560 1500 600 1500 {lab=VSS}
C {lab_pin.sym} 600 1500 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1500 0 0 {name=MNCb l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 900 1470 900 1430 {lab=gnb}
C {lab_pin.sym} 900 1430 0 0 {name=l123 sig_type=std_logic lab=gnb}
N 860 1500 820 1500 {lab=ncb}
C {lab_pin.sym} 820 1500 0 0 {name=l124 sig_type=std_logic lab=ncb}
N 900 1530 900 1570 {lab=IN}
C {lab_pin.sym} 900 1570 0 0 {name=l125 sig_type=std_logic lab=IN}
N 900 1500 940 1500 {lab=VSS}
C {lab_pin.sym} 940 1500 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 1500 0 0 {name=MSb l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1240 1470 1240 1430 {lab=IN}
C {lab_pin.sym} 1240 1430 0 0 {name=l127 sig_type=std_logic lab=IN}
N 1200 1500 1160 1500 {lab=vsn}
C {lab_pin.sym} 1160 1500 0 0 {name=l128 sig_type=std_logic lab=vsn}
N 1240 1530 1240 1570 {lab=VSS}
C {lab_pin.sym} 1240 1570 0 0 {name=l129 sig_type=std_logic lab=VSS}
N 1240 1500 1280 1500 {lab=VSS}
C {lab_pin.sym} 1280 1500 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1500 0 0 {name=MPOb l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1580 1530 1580 1570 {lab=OUTP}
C {lab_pin.sym} 1580 1570 0 0 {name=l131 sig_type=std_logic lab=OUTP}
N 1540 1500 1500 1500 {lab=gpb}
C {lab_pin.sym} 1500 1500 0 0 {name=l132 sig_type=std_logic lab=gpb}
N 1580 1470 1580 1430 {lab=VDD}
C {lab_pin.sym} 1580 1430 0 0 {name=l133 sig_type=std_logic lab=VDD}
N 1580 1500 1620 1500 {lab=VDD}
C {lab_pin.sym} 1620 1500 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1500 0 0 {name=MNOb l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1920 1470 1920 1430 {lab=OUTP}
C {lab_pin.sym} 1920 1430 0 0 {name=l135 sig_type=std_logic lab=OUTP}
N 1880 1500 1840 1500 {lab=gnb}
C {lab_pin.sym} 1840 1500 0 0 {name=l136 sig_type=std_logic lab=gnb}
N 1920 1530 1920 1570 {lab=VSS}
C {lab_pin.sym} 1920 1570 0 0 {name=l137 sig_type=std_logic lab=VSS}
N 1920 1500 1960 1500 {lab=VSS}
C {lab_pin.sym} 1960 1500 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2240 1500 0 0 {name=CMPb model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 2240 1470 2240 1430 {lab=OUTP}
C {lab_pin.sym} 2240 1430 0 0 {name=l139 sig_type=std_logic lab=OUTP}
N 2240 1530 2240 1570 {lab=gpb}
C {lab_pin.sym} 2240 1570 0 0 {name=l140 sig_type=std_logic lab=gpb}
C {sg13g2_pr/cap_cmim.sym} 2580 1500 0 0 {name=CMNb model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 2580 1470 2580 1430 {lab=OUTP}
C {lab_pin.sym} 2580 1430 0 0 {name=l141 sig_type=std_logic lab=OUTP}
N 2580 1530 2580 1570 {lab=gnb}
C {lab_pin.sym} 2580 1570 0 0 {name=l142 sig_type=std_logic lab=gnb}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=CPPb model=cparasitic C=10f spiceprefix=X}
N 200 1770 200 1730 {lab=gpb}
C {lab_pin.sym} 200 1730 0 0 {name=l143 sig_type=std_logic lab=gpb}
N 200 1830 200 1870 {lab=VSS}
C {lab_pin.sym} 200 1870 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 540 1800 0 0 {name=CPNb model=cparasitic C=10f spiceprefix=X}
N 540 1770 540 1730 {lab=gnb}
C {lab_pin.sym} 540 1730 0 0 {name=l145 sig_type=std_logic lab=gnb}
N 540 1830 540 1870 {lab=VSS}
C {lab_pin.sym} 540 1870 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 880 1800 0 0 {name=CPFb model=cparasitic C=20f spiceprefix=X}
N 880 1770 880 1730 {lab=IN}
C {lab_pin.sym} 880 1730 0 0 {name=l147 sig_type=std_logic lab=IN}
N 880 1830 880 1870 {lab=VSS}
C {lab_pin.sym} 880 1870 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 1220 1800 0 0 {name=RS1 w=1e-6 l=73e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 1220 1770 1220 1730 {lab=OUTP}
C {lab_pin.sym} 1220 1730 0 0 {name=l149 sig_type=std_logic lab=OUTP}
N 1220 1830 1220 1870 {lab=cms}
C {lab_pin.sym} 1220 1870 0 0 {name=l150 sig_type=std_logic lab=cms}
C {sg13g2_pr/rhigh.sym} 1560 1800 0 0 {name=RS2 w=1e-6 l=73e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 1560 1770 1560 1730 {lab=OUTN}
C {lab_pin.sym} 1560 1730 0 0 {name=l151 sig_type=std_logic lab=OUTN}
N 1560 1830 1560 1870 {lab=cms}
C {lab_pin.sym} 1560 1870 0 0 {name=l152 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 1900 1800 0 0 {name=CS1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 1900 1770 1900 1730 {lab=OUTP}
C {lab_pin.sym} 1900 1730 0 0 {name=l153 sig_type=std_logic lab=OUTP}
N 1900 1830 1900 1870 {lab=cms}
C {lab_pin.sym} 1900 1870 0 0 {name=l154 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 2240 1800 0 0 {name=CS2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 2240 1770 2240 1730 {lab=OUTN}
C {lab_pin.sym} 2240 1730 0 0 {name=l155 sig_type=std_logic lab=OUTN}
N 2240 1830 2240 1870 {lab=cms}
C {lab_pin.sym} 2240 1870 0 0 {name=l156 sig_type=std_logic lab=cms}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 1800 0 0 {name=MC1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2600 1770 2600 1730 {lab=c3}
C {lab_pin.sym} 2600 1730 0 0 {name=l157 sig_type=std_logic lab=c3}
N 2560 1800 2520 1800 {lab=cms}
C {lab_pin.sym} 2520 1800 0 0 {name=l158 sig_type=std_logic lab=cms}
N 2600 1830 2600 1870 {lab=ct}
C {lab_pin.sym} 2600 1870 0 0 {name=l159 sig_type=std_logic lab=ct}
N 2600 1800 2640 1800 {lab=VSS}
C {lab_pin.sym} 2640 1800 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2100 0 0 {name=MC2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 220 2070 220 2030 {lab=c4}
C {lab_pin.sym} 220 2030 0 0 {name=l161 sig_type=std_logic lab=c4}
N 180 2100 140 2100 {lab=VCM}
C {lab_pin.sym} 140 2100 0 0 {name=l162 sig_type=std_logic lab=VCM}
N 220 2130 220 2170 {lab=ct}
C {lab_pin.sym} 220 2170 0 0 {name=l163 sig_type=std_logic lab=ct}
N 220 2100 260 2100 {lab=VSS}
C {lab_pin.sym} 260 2100 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 2100 0 0 {name=MCT l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 560 2070 560 2030 {lab=ct}
C {lab_pin.sym} 560 2030 0 0 {name=l165 sig_type=std_logic lab=ct}
N 520 2100 480 2100 {lab=vsn}
C {lab_pin.sym} 480 2100 0 0 {name=l166 sig_type=std_logic lab=vsn}
N 560 2130 560 2170 {lab=VSS}
C {lab_pin.sym} 560 2170 0 0 {name=l167 sig_type=std_logic lab=VSS}
N 560 2100 600 2100 {lab=VSS}
C {lab_pin.sym} 600 2100 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2100 0 0 {name=MC3 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 900 2130 900 2170 {lab=c3}
C {lab_pin.sym} 900 2170 0 0 {name=l169 sig_type=std_logic lab=c3}
N 860 2100 820 2100 {lab=c3}
C {lab_pin.sym} 820 2100 0 0 {name=l170 sig_type=std_logic lab=c3}
N 900 2070 900 2030 {lab=VDD}
C {lab_pin.sym} 900 2030 0 0 {name=l171 sig_type=std_logic lab=VDD}
N 900 2100 940 2100 {lab=VDD}
C {lab_pin.sym} 940 2100 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 2100 0 0 {name=MC4 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1240 2130 1240 2170 {lab=c4}
C {lab_pin.sym} 1240 2170 0 0 {name=l173 sig_type=std_logic lab=c4}
N 1200 2100 1160 2100 {lab=c4}
C {lab_pin.sym} 1160 2100 0 0 {name=l174 sig_type=std_logic lab=c4}
N 1240 2070 1240 2030 {lab=VDD}
C {lab_pin.sym} 1240 2030 0 0 {name=l175 sig_type=std_logic lab=VDD}
N 1240 2100 1280 2100 {lab=VDD}
C {lab_pin.sym} 1280 2100 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 1560 2100 0 0 {name=CPS model=cparasitic C=5f spiceprefix=X}
N 1560 2070 1560 2030 {lab=cms}
C {lab_pin.sym} 1560 2030 0 0 {name=l177 sig_type=std_logic lab=cms}
N 1560 2130 1560 2170 {lab=VSS}
C {lab_pin.sym} 1560 2170 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 100 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -240 140 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 180 0 1 {name=l181 sig_type=std_logic lab=IP}
C {lab_pin.sym} -240 220 0 1 {name=l182 sig_type=std_logic lab=IN}
C {lab_pin.sym} -240 260 0 1 {name=l183 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -240 300 0 1 {name=l184 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -240 340 0 1 {name=l185 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -240 380 0 1 {name=l186 sig_type=std_logic lab=VCM}
T {sisfeed_out (I5): folded-cascode first stage on IP/IN, floating class-AB control, push-pull outputs, Miller Cm, output CMFB to VCM} -300 -200 0 0 0.3 0.3 {}
T {Generated by scripts/gen_schematics.py; edit the generator, not this file.} -300 -140 0 0 0.2 0.2 {}
T {MB0: IBIAS diode, 10u/2u: 5 uA, VDD-referred gate for all PMOS sources} 140 375 0 0 0.14 0.14 {}
T {MB1: 5 uA into MB2} 480 375 0 0 0.14 0.14 {}
T {MB2: NMOS reference diode, 5 uA: gate line of the sinks, tails and stack sinks} 820 375 0 0 0.14 0.14 {}
T {MB3: 5 uA into the NMOS cascode-gate stack} 1160 375 0 0 0.14 0.14 {}
T {MB4: replica of MNCa/b at 1/2.25 of their current: same Vgs} 1500 375 0 0 0.14 0.14 {}
T {RB1: about 60 kOhm: folding nodes IP/IN at I R = 0.3 V at tt (0.2-0.45 V over corners)} 1840 375 0 0 0.14 0.14 {}
T {MB5: 5 uA out of the PMOS cascode-gate stack} 2180 375 0 0 0.14 0.14 {}
T {MB6: replica of MTCa/b at 1/2.25 of their current} 2520 375 0 0 0.14 0.14 {}
T {RB2: about 60 kOhm: 0.3 V across the top sources MT1/MT2 (Vdsat ~0.1-0.15 V)} 140 675 0 0 0.14 0.14 {}
T {MB7: 5 uA through the PMOS class-AB stack} 480 675 0 0 0.14 0.14 {}
T {MB8: replica of MPOa/b at 1/20: sets 100 uA quiescent in the PMOS outputs} 820 675 0 0 0.14 0.14 {}
T {MB9: replica of MBPa/b (same size, body at VDD like them)} 1160 675 0 0 0.14 0.14 {}
T {MB10: 5 uA into the NMOS class-AB stack} 1500 675 0 0 0.14 0.14 {}
T {MB11: replica of MBNa/b (same size, same source level)} 1840 675 0 0 0.14 0.14 {}
T {MB12: replica of MNOa/b at 1/20: sets 100 uA quiescent in the NMOS outputs} 2180 675 0 0 0.14 0.14 {}
T {MT1a: fixed top source 6 uA (1.2 x IBIAS)} 2520 675 0 0 0.14 0.14 {}
T {MT2a: CMFB-controlled top source, 5 uA nominal (1:1 with MC3)} 140 975 0 0 0.14 0.14 {}
T {MTCa: PMOS cascode, 11 uA: output resistance of the first stage} 480 975 0 0 0.14 0.14 {}
T {MBPa: floating class-AB PMOS, about 5.5 uA (half the branch)} 820 975 0 0 0.14 0.14 {}
T {MBNa: floating class-AB NMOS, about 5.5 uA} 1160 975 0 0 0.14 0.14 {}
T {MNCa: NMOS cascode, 11 uA; its source is the folding node} 1500 975 0 0 0.14 0.14 {}
T {MSa: folding sink 20 uA (4 units): S5's ~9 uA plus the 11 uA branch} 1840 975 0 0 0.14 0.14 {}
T {MPOa: PMOS output: 100 uA quiescent near weak inversion (gm ~2 mS); >3 mA at Vsg ~2 V} 2180 975 0 0 0.14 0.14 {}
T {MNOa: NMOS output: 100 uA quiescent (gm ~1.8 mS); >3 mA sunk with gate driven up} 2520 975 0 0 0.14 0.14 {}
T {CMPa: Miller 0.94 pF to the PMOS gate; with CMN Cm = 1.9 pF a side: w5 = (gt5/Cm) gm2 RL/(1 + gm2 RL) loaded by 500 Ohm (R5); 2.7 pF gave w5 4.4 MHz at tt, 2.3 MHz at ss_cold, pm_30db 44.5 deg there} 140 1275 0 0 0.14 0.14 {}
T {CMNa: Miller 0.94 pF to the NMOS gate, as CMP} 480 1275 0 0 0.14 0.14 {}
T {CPPa: wire load} 820 1275 0 0 0.14 0.14 {}
T {CPNa: wire load} 1160 1275 0 0 0.14 0.14 {}
T {CPFa: wire load of the folding node (lines to S5)} 1500 1275 0 0 0.14 0.14 {}
T {MT1b: fixed top source 6 uA (1.2 x IBIAS)} 1840 1275 0 0 0.14 0.14 {}
T {MT2b: CMFB-controlled top source, 5 uA nominal (1:1 with MC3)} 2180 1275 0 0 0.14 0.14 {}
T {MTCb: PMOS cascode, 11 uA: output resistance of the first stage} 2520 1275 0 0 0.14 0.14 {}
T {MBPb: floating class-AB PMOS, about 5.5 uA (half the branch)} 140 1575 0 0 0.14 0.14 {}
T {MBNb: floating class-AB NMOS, about 5.5 uA} 480 1575 0 0 0.14 0.14 {}
T {MNCb: NMOS cascode, 11 uA; its source is the folding node} 820 1575 0 0 0.14 0.14 {}
T {MSb: folding sink 20 uA (4 units): S5's ~9 uA plus the 11 uA branch} 1160 1575 0 0 0.14 0.14 {}
T {MPOb: PMOS output: 100 uA quiescent near weak inversion (gm ~2 mS); >3 mA at Vsg ~2 V} 1500 1575 0 0 0.14 0.14 {}
T {MNOb: NMOS output: 100 uA quiescent (gm ~1.8 mS); >3 mA sunk with gate driven up} 1840 1575 0 0 0.14 0.14 {}
T {CMPb: Miller 0.94 pF to the PMOS gate; with CMN Cm = 1.9 pF a side: w5 = (gt5/Cm) gm2 RL/(1 + gm2 RL) loaded by 500 Ohm (R5); 2.7 pF gave w5 4.4 MHz at tt, 2.3 MHz at ss_cold, pm_30db 44.5 deg there} 2180 1575 0 0 0.14 0.14 {}
T {CMNb: Miller 0.94 pF to the NMOS gate, as CMP} 2520 1575 0 0 0.14 0.14 {}
T {CPPb: wire load} 140 1875 0 0 0.14 0.14 {}
T {CPNb: wire load} 480 1875 0 0 0.14 0.14 {}
T {CPFb: wire load of the folding node (lines to S5)} 820 1875 0 0 0.14 0.14 {}
T {RS1: 100 kOhm CM sense: 0.2 % extra load on 410 Ohm} 1160 1875 0 0 0.14 0.14 {}
T {RS2: 100 kOhm CM sense, matched to RS1} 1500 1875 0 0 0.14 0.14 {}
T {CS1: 0.2 pF across RS1: no pole at cms} 1840 1875 0 0 0.14 0.14 {}
T {CS2: 0.2 pF across RS2} 2180 1875 0 0 0.14 0.14 {}
T {MC1: CMFB error pair, 5 uA: gm ~80 uS gives a CM crossover ~1-2 MHz on 3.2 pF} 2520 1875 0 0 0.14 0.14 {}
T {MC2: error pair, VCM side} 140 2175 0 0 0.14 0.14 {}
T {MCT: error pair tail, 10 uA (2 units)} 480 2175 0 0 0.14 0.14 {}
T {MC3: diode load; mirrors the error current 1:1 into MT2a/b} 820 2175 0 0 0.14 0.14 {}
T {MC4: diode load, balances MC3} 1160 2175 0 0 0.14 0.14 {}
T {CPS: wire load} 1500 2175 0 0 0.14 0.14 {}
