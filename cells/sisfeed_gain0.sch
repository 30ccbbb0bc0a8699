v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=VIP}
N -300 100 -240 100 {lab=VIP}
C {ipin.sym} -300 140 0 0 {name=p2 lab=VIN}
N -300 140 -240 140 {lab=VIN}
C {iopin.sym} -300 180 0 0 {name=p3 lab=INP}
N -300 180 -240 180 {lab=INP}
C {iopin.sym} -300 220 0 0 {name=p4 lab=INN}
N -300 220 -240 220 {lab=INN}
C {iopin.sym} -300 260 0 0 {name=p5 lab=OUTP}
N -300 260 -240 260 {lab=OUTP}
C {iopin.sym} -300 300 0 0 {name=p6 lab=OUTN}
N -300 300 -240 300 {lab=OUTN}
C {iopin.sym} -300 340 0 0 {name=p7 lab=VSS}
N -300 340 -240 340 {lab=VSS}
C {sg13g2_pr/rsil.sym} 200 300 0 0 {name=RD1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 200 270 200 230 {lab=VSS}
C {lab_pin.sym} 200 230 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 200 330 200 370 {lab=VSS}
C {lab_pin.sym} 200 370 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 540 300 0 0 {name=RFP1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 540 270 540 230 {lab=OUTP}
C {lab_pin.sym} 540 230 0 0 {name=l3 sig_type=std_logic lab=OUTP}
N 540 330 540 370 {lab=rfp_1}
C {lab_pin.sym} 540 370 0 0 {name=l4 sig_type=std_logic lab=rfp_1}
C {sg13g2_pr/rsil.sym} 880 300 0 0 {name=RFN1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 880 270 880 230 {lab=OUTN}
C {lab_pin.sym} 880 230 0 0 {name=l5 sig_type=std_logic lab=OUTN}
N 880 330 880 370 {lab=rfn_1}
C {lab_pin.sym} 880 370 0 0 {name=l6 sig_type=std_logic lab=rfn_1}
C {sg13g2_pr/rsil.sym} 1220 300 0 0 {name=RFP2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1220 270 1220 230 {lab=rfp_1}
C {lab_pin.sym} 1220 230 0 0 {name=l7 sig_type=std_logic lab=rfp_1}
N 1220 330 1220 370 {lab=rfp_2}
C {lab_pin.sym} 1220 370 0 0 {name=l8 sig_type=std_logic lab=rfp_2}
C {sg13g2_pr/rsil.sym} 1560 300 0 0 {name=RFN2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1560 270 1560 230 {lab=rfn_1}
C {lab_pin.sym} 1560 230 0 0 {name=l9 sig_type=std_logic lab=rfn_1}
N 1560 330 1560 370 {lab=rfn_2}
C {lab_pin.sym} 1560 370 0 0 {name=l10 sig_type=std_logic lab=rfn_2}
C {sg13g2_pr/rsil.sym} 1900 300 0 0 {name=RFP3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1900 270 1900 230 {lab=rfp_2}
C {lab_pin.sym} 1900 230 0 0 {name=l11 sig_type=std_logic lab=rfp_2}
N 1900 330 1900 370 {lab=rfp_3}
C {lab_pin.sym} 1900 370 0 0 {name=l12 sig_type=std_logic lab=rfp_3}
C {sg13g2_pr/rsil.sym} 2240 300 0 0 {name=RFN3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2240 270 2240 230 {lab=rfn_2}
C {lab_pin.sym} 2240 230 0 0 {name=l13 sig_type=std_logic lab=rfn_2}
N 2240 330 2240 370 {lab=rfn_3}
C {lab_pin.sym} 2240 370 0 0 {name=l14 sig_type=std_logic lab=rfn_3}
C {sg13g2_pr/rsil.sym} 2580 300 0 0 {name=RFP4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2580 270 2580 230 {lab=rfp_3}
C {lab_pin.sym} 2580 230 0 0 {name=l15 sig_type=std_logic lab=rfp_3}
N 2580 330 2580 370 {lab=rfp_4}
C {lab_pin.sym} 2580 370 0 0 {name=l16 sig_type=std_logic lab=rfp_4}
C {sg13g2_pr/rsil.sym} 2920 300 0 0 {name=RFN4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2920 270 2920 230 {lab=rfn_3}
C {lab_pin.sym} 2920 230 0 0 {name=l17 sig_type=std_logic lab=rfn_3}
N 2920 330 2920 370 {lab=rfn_4}
C {lab_pin.sym} 2920 370 0 0 {name=l18 sig_type=std_logic lab=rfn_4}
C {sg13g2_pr/rsil.sym} 3260 300 0 0 {name=RFP5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 3260 270 3260 230 {lab=rfp_4}
C {lab_pin.sym} 3260 230 0 0 {name=l19 sig_type=std_logic lab=rfp_4}
N 3260 330 3260 370 {lab=rfp_5}
C {lab_pin.sym} 3260 370 0 0 {name=l20 sig_type=std_logic lab=rfp_5}
C {sg13g2_pr/rsil.sym} 200 600 0 0 {name=RFN5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 200 570 200 530 {lab=rfn_4}
C {lab_pin.sym} 200 530 0 0 {name=l21 sig_type=std_logic lab=rfn_4}
N 200 630 200 670 {lab=rfn_5}
C {lab_pin.sym} 200 670 0 0 {name=l22 sig_type=std_logic lab=rfn_5}
C {sg13g2_pr/rsil.sym} 540 600 0 0 {name=RFP6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 540 570 540 530 {lab=rfp_5}
C {lab_pin.sym} 540 530 0 0 {name=l23 sig_type=std_logic lab=rfp_5}
N 540 630 540 670 {lab=rfp_6}
C {lab_pin.sym} 540 670 0 0 {name=l24 sig_type=std_logic lab=rfp_6}
C {sg13g2_pr/rsil.sym} 880 600 0 0 {name=RFN6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 880 570 880 530 {lab=rfn_5}
C {lab_pin.sym} 880 530 0 0 {name=l25 sig_type=std_logic lab=rfn_5}
N 880 630 880 670 {lab=rfn_6}
C {lab_pin.sym} 880 670 0 0 {name=l26 sig_type=std_logic lab=rfn_6}
C {sg13g2_pr/rsil.sym} 1220 600 0 0 {name=RFP7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1220 570 1220 530 {lab=rfp_6}
C {lab_pin.sym} 1220 530 0 0 {name=l27 sig_type=std_logic lab=rfp_6}
N 1220 630 1220 670 {lab=rfp_7}
C {lab_pin.sym} 1220 670 0 0 {name=l28 sig_type=std_logic lab=rfp_7}
C {sg13g2_pr/rsil.sym} 1560 600 0 0 {name=RFN7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1560 570 1560 530 {lab=rfn_6}
C {lab_pin.sym} 1560 530 0 0 {name=l29 sig_type=std_logic lab=rfn_6}
N 1560 630 1560 670 {lab=rfn_7}
C {lab_pin.sym} 1560 670 0 0 {name=l30 sig_type=std_logic lab=rfn_7}
C {sg13g2_pr/rsil.sym} 1900 600 0 0 {name=RFP8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1900 570 1900 530 {lab=rfp_7}
C {lab_pin.sym} 1900 530 0 0 {name=l31 sig_type=std_logic lab=rfp_7}
N 1900 630 1900 670 {lab=rfp_8}
C {lab_pin.sym} 1900 670 0 0 {name=l32 sig_type=std_logic lab=rfp_8}
C {sg13g2_pr/rsil.sym} 2240 600 0 0 {name=RFN8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2240 570 2240 530 {lab=rfn_7}
C {lab_pin.sym} 2240 530 0 0 {name=l33 sig_type=std_logic lab=rfn_7}
N 2240 630 2240 670 {lab=rfn_8}
C {lab_pin.sym} 2240 670 0 0 {name=l34 sig_type=std_logic lab=rfn_8}
C {sg13g2_pr/rsil.sym} 2580 600 0 0 {name=RFP9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2580 570 2580 530 {lab=rfp_8}
C {lab_pin.sym} 2580 530 0 0 {name=l35 sig_type=std_logic lab=rfp_8}
N 2580 630 2580 670 {lab=rfp_9}
C {lab_pin.sym} 2580 670 0 0 {name=l36 sig_type=std_logic lab=rfp_9}
C {sg13g2_pr/rsil.sym} 2920 600 0 0 {name=RFN9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2920 570 2920 530 {lab=rfn_8}
C {lab_pin.sym} 2920 530 0 0 {name=l37 sig_type=std_logic lab=rfn_8}
N 2920 630 2920 670 {lab=rfn_9}
C {lab_pin.sym} 2920 670 0 0 {name=l38 sig_type=std_logic lab=rfn_9}
C {sg13g2_pr/rsil.sym} 3260 600 0 0 {name=RFP10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 3260 570 3260 530 {lab=rfp_9}
C {lab_pin.sym} 3260 530 0 0 {name=l39 sig_type=std_logic lab=rfp_9}
N 3260 630 3260 670 {lab=rfp_10}
C {lab_pin.sym} 3260 670 0 0 {name=l40 sig_type=std_logic lab=rfp_10}
C {sg13g2_pr/rsil.sym} 200 900 0 0 {name=RFN10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 200 870 200 830 {lab=rfn_9}
C {lab_pin.sym} 200 830 0 0 {name=l41 sig_type=std_logic lab=rfn_9}
N 200 930 200 970 {lab=rfn_10}
C {lab_pin.sym} 200 970 0 0 {name=l42 sig_type=std_logic lab=rfn_10}
C {sg13g2_pr/rsil.sym} 540 900 0 0 {name=RFP11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 540 870 540 830 {lab=rfp_10}
C {lab_pin.sym} 540 830 0 0 {name=l43 sig_type=std_logic lab=rfp_10}
N 540 930 540 970 {lab=rfp_11}
C {lab_pin.sym} 540 970 0 0 {name=l44 sig_type=std_logic lab=rfp_11}
C {sg13g2_pr/rsil.sym} 880 900 0 0 {name=RFN11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 880 870 880 830 {lab=rfn_10}
C {lab_pin.sym} 880 830 0 0 {name=l45 sig_type=std_logic lab=rfn_10}
N 880 930 880 970 {lab=rfn_11}
C {lab_pin.sym} 880 970 0 0 {name=l46 sig_type=std_logic lab=rfn_11}
C {sg13g2_pr/rsil.sym} 1220 900 0 0 {name=RFP12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1220 870 1220 830 {lab=rfp_11}
C {lab_pin.sym} 1220 830 0 0 {name=l47 sig_type=std_logic lab=rfp_11}
N 1220 930 1220 970 {lab=rfp_12}
C {lab_pin.sym} 1220 970 0 0 {name=l48 sig_type=std_logic lab=rfp_12}
C {sg13g2_pr/rsil.sym} 1560 900 0 0 {name=RFN12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1560 870 1560 830 {lab=rfn_11}
C {lab_pin.sym} 1560 830 0 0 {name=l49 sig_type=std_logic lab=rfn_11}
N 1560 930 1560 970 {lab=rfn_12}
C {lab_pin.sym} 1560 970 0 0 {name=l50 sig_type=std_logic lab=rfn_12}
C {sg13g2_pr/rsil.sym} 1900 900 0 0 {name=RFP13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1900 870 1900 830 {lab=rfp_12}
C {lab_pin.sym} 1900 830 0 0 {name=l51 sig_type=std_logic lab=rfp_12}
N 1900 930 1900 970 {lab=rfp_13}
C {lab_pin.sym} 1900 970 0 0 {name=l52 sig_type=std_logic lab=rfp_13}
C {sg13g2_pr/rsil.sym} 2240 900 0 0 {name=RFN13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2240 870 2240 830 {lab=rfn_12}
C {lab_pin.sym} 2240 830 0 0 {name=l53 sig_type=std_logic lab=rfn_12}
N 2240 930 2240 970 {lab=rfn_13}
C {lab_pin.sym} 2240 970 0 0 {name=l54 sig_type=std_logic lab=rfn_13}
C {sg13g2_pr/rsil.sym} 2580 900 0 0 {name=RFP14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2580 870 2580 830 {lab=rfp_13}
C {lab_pin.sym} 2580 830 0 0 {name=l55 sig_type=std_logic lab=rfp_13}
N 2580 930 2580 970 {lab=rfp_14}
C {lab_pin.sym} 2580 970 0 0 {name=l56 sig_type=std_logic lab=rfp_14}
C {sg13g2_pr/rsil.sym} 2920 900 0 0 {name=RFN14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2920 870 2920 830 {lab=rfn_13}
C {lab_pin.sym} 2920 830 0 0 {name=l57 sig_type=std_logic lab=rfn_13}
N 2920 930 2920 970 {lab=rfn_14}
C {lab_pin.sym} 2920 970 0 0 {name=l58 sig_type=std_logic lab=rfn_14}
C {sg13g2_pr/rsil.sym} 3260 900 0 0 {name=RFP15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 3260 870 3260 830 {lab=rfp_14}
C {lab_pin.sym} 3260 830 0 0 {name=l59 sig_type=std_logic lab=rfp_14}
N 3260 930 3260 970 {lab=rfp_15}
C {lab_pin.sym} 3260 970 0 0 {name=l60 sig_type=std_logic lab=rfp_15}
C {sg13g2_pr/rsil.sym} 200 1200 0 0 {name=RFN15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 200 1170 200 1130 {lab=rfn_14}
C {lab_pin.sym} 200 1130 0 0 {name=l61 sig_type=std_logic lab=rfn_14}
N 200 1230 200 1270 {lab=rfn_15}
C {lab_pin.sym} 200 1270 0 0 {name=l62 sig_type=std_logic lab=rfn_15}
C {sg13g2_pr/rsil.sym} 540 1200 0 0 {name=RFP16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 540 1170 540 1130 {lab=rfp_15}
C {lab_pin.sym} 540 1130 0 0 {name=l63 sig_type=std_logic lab=rfp_15}
N 540 1230 540 1270 {lab=rfp_16}
C {lab_pin.sym} 540 1270 0 0 {name=l64 sig_type=std_logic lab=rfp_16}
C {sg13g2_pr/rsil.sym} 880 1200 0 0 {name=RFN16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 880 1170 880 1130 {lab=rfn_15}
C {lab_pin.sym} 880 1130 0 0 {name=l65 sig_type=std_logic lab=rfn_15}
N 880 1230 880 1270 {lab=rfn_16}
C {lab_pin.sym} 880 1270 0 0 {name=l66 sig_type=std_logic lab=rfn_16}
C {sg13g2_pr/rsil.sym} 1220 1200 0 0 {name=RFP17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1220 1170 1220 1130 {lab=rfp_16}
C {lab_pin.sym} 1220 1130 0 0 {name=l67 sig_type=std_logic lab=rfp_16}
N 1220 1230 1220 1270 {lab=rfp_17}
C {lab_pin.sym} 1220 1270 0 0 {name=l68 sig_type=std_logic lab=rfp_17}
C {sg13g2_pr/rsil.sym} 1560 1200 0 0 {name=RFN17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1560 1170 1560 1130 {lab=rfn_16}
C {lab_pin.sym} 1560 1130 0 0 {name=l69 sig_type=std_logic lab=rfn_16}
N 1560 1230 1560 1270 {lab=rfn_17}
C {lab_pin.sym} 1560 1270 0 0 {name=l70 sig_type=std_logic lab=rfn_17}
C {sg13g2_pr/rsil.sym} 1900 1200 0 0 {name=RFP18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1900 1170 1900 1130 {lab=rfp_17}
C {lab_pin.sym} 1900 1130 0 0 {name=l71 sig_type=std_logic lab=rfp_17}
N 1900 1230 1900 1270 {lab=rfp_18}
C {lab_pin.sym} 1900 1270 0 0 {name=l72 sig_type=std_logic lab=rfp_18}
C {sg13g2_pr/rsil.sym} 2240 1200 0 0 {name=RFN18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2240 1170 2240 1130 {lab=rfn_17}
C {lab_pin.sym} 2240 1130 0 0 {name=l73 sig_type=std_logic lab=rfn_17}
N 2240 1230 2240 1270 {lab=rfn_18}
C {lab_pin.sym} 2240 1270 0 0 {name=l74 sig_type=std_logic lab=rfn_18}
C {sg13g2_pr/rsil.sym} 2580 1200 0 0 {name=RFP19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2580 1170 2580 1130 {lab=rfp_18}
C {lab_pin.sym} 2580 1130 0 0 {name=l75 sig_type=std_logic lab=rfp_18}
N 2580 1230 2580 1270 {lab=INN}
C {lab_pin.sym} 2580 1270 0 0 {name=l76 sig_type=std_logic lab=INN}
C {sg13g2_pr/rsil.sym} 2920 1200 0 0 {name=RFN19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2920 1170 2920 1130 {lab=rfn_18}
C {lab_pin.sym} 2920 1130 0 0 {name=l77 sig_type=std_logic lab=rfn_18}
N 2920 1230 2920 1270 {lab=INP}
C {lab_pin.sym} 2920 1270 0 0 {name=l78 sig_type=std_logic lab=INP}
C {sg13g2_pr/rsil.sym} 3260 1200 0 0 {name=RD2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 3260 1170 3260 1130 {lab=VSS}
C {lab_pin.sym} 3260 1130 0 0 {name=l79 sig_type=std_logic lab=VSS}
N 3260 1230 3260 1270 {lab=VSS}
C {lab_pin.sym} 3260 1270 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 200 1500 0 0 {name=RD3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 200 1470 200 1430 {lab=VSS}
C {lab_pin.sym} 200 1430 0 0 {name=l81 sig_type=std_logic lab=VSS}
N 200 1530 200 1570 {lab=VSS}
C {lab_pin.sym} 200 1570 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rsil.sym} 540 1500 0 0 {name=RIP1_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 540 1470 540 1430 {lab=VIP}
C {lab_pin.sym} 540 1430 0 0 {name=l83 sig_type=std_logic lab=VIP}
N 540 1530 540 1570 {lab=rip1_1}
C {lab_pin.sym} 540 1570 0 0 {name=l84 sig_type=std_logic lab=rip1_1}
C {sg13g2_pr/rsil.sym} 880 1500 0 0 {name=RIN1_1 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 880 1470 880 1430 {lab=VIN}
C {lab_pin.sym} 880 1430 0 0 {name=l85 sig_type=std_logic lab=VIN}
N 880 1530 880 1570 {lab=rin1_1}
C {lab_pin.sym} 880 1570 0 0 {name=l86 sig_type=std_logic lab=rin1_1}
C {sg13g2_pr/rsil.sym} 1220 1500 0 0 {name=RIP1_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1220 1470 1220 1430 {lab=rip1_1}
C {lab_pin.sym} 1220 1430 0 0 {name=l87 sig_type=std_logic lab=rip1_1}
N 1220 1530 1220 1570 {lab=rip1_2}
C {lab_pin.sym} 1220 1570 0 0 {name=l88 sig_type=std_logic lab=rip1_2}
C {sg13g2_pr/rsil.sym} 1560 1500 0 0 {name=RIN1_2 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1560 1470 1560 1430 {lab=rin1_1}
C {lab_pin.sym} 1560 1430 0 0 {name=l89 sig_type=std_logic lab=rin1_1}
N 1560 1530 1560 1570 {lab=rin1_2}
C {lab_pin.sym} 1560 1570 0 0 {name=l90 sig_type=std_logic lab=rin1_2}
C {sg13g2_pr/rsil.sym} 1900 1500 0 0 {name=RIP1_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1900 1470 1900 1430 {lab=rip1_2}
C {lab_pin.sym} 1900 1430 0 0 {name=l91 sig_type=std_logic lab=rip1_2}
N 1900 1530 1900 1570 {lab=rip1_3}
C {lab_pin.sym} 1900 1570 0 0 {name=l92 sig_type=std_logic lab=rip1_3}
C {sg13g2_pr/rsil.sym} 2240 1500 0 0 {name=RIN1_3 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2240 1470 2240 1430 {lab=rin1_2}
C {lab_pin.sym} 2240 1430 0 0 {name=l93 sig_type=std_logic lab=rin1_2}
N 2240 1530 2240 1570 {lab=rin1_3}
C {lab_pin.sym} 2240 1570 0 0 {name=l94 sig_type=std_logic lab=rin1_3}
C {sg13g2_pr/rsil.sym} 2580 1500 0 0 {name=RIP1_4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2580 1470 2580 1430 {lab=rip1_3}
C {lab_pin.sym} 2580 1430 0 0 {name=l95 sig_type=std_logic lab=rip1_3}
N 2580 1530 2580 1570 {lab=rip1_4}
C {lab_pin.sym} 2580 1570 0 0 {name=l96 sig_type=std_logic lab=rip1_4}
C {sg13g2_pr/rsil.sym} 2920 1500 0 0 {name=RIN1_4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2920 1470 2920 1430 {lab=rin1_3}
C {lab_pin.sym} 2920 1430 0 0 {name=l97 sig_type=std_logic lab=rin1_3}
N 2920 1530 2920 1570 {lab=rin1_4}
C {lab_pin.sym} 2920 1570 0 0 {name=l98 sig_type=std_logic lab=rin1_4}
C {sg13g2_pr/rsil.sym} 3260 1500 0 0 {name=RIP1_5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 3260 1470 3260 1430 {lab=rip1_4}
C {lab_pin.sym} 3260 1430 0 0 {name=l99 sig_type=std_logic lab=rip1_4}
N 3260 1530 3260 1570 {lab=rip1_5}
C {lab_pin.sym} 3260 1570 0 0 {name=l100 sig_type=std_logic lab=rip1_5}
C {sg13g2_pr/rsil.sym} 200 1800 0 0 {name=RIN1_5 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 200 1770 200 1730 {lab=rin1_4}
C {lab_pin.sym} 200 1730 0 0 {name=l101 sig_type=std_logic lab=rin1_4}
N 200 1830 200 1870 {lab=rin1_5}
C {lab_pin.sym} 200 1870 0 0 {name=l102 sig_type=std_logic lab=rin1_5}
C {sg13g2_pr/rsil.sym} 540 1800 0 0 {name=RIP1_6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 540 1770 540 1730 {lab=rip1_5}
C {lab_pin.sym} 540 1730 0 0 {name=l103 sig_type=std_logic lab=rip1_5}
N 540 1830 540 1870 {lab=rip1_6}
C {lab_pin.sym} 540 1870 0 0 {name=l104 sig_type=std_logic lab=rip1_6}
C {sg13g2_pr/rsil.sym} 880 1800 0 0 {name=RIN1_6 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 880 1770 880 1730 {lab=rin1_5}
C {lab_pin.sym} 880 1730 0 0 {name=l105 sig_type=std_logic lab=rin1_5}
N 880 1830 880 1870 {lab=rin1_6}
C {lab_pin.sym} 880 1870 0 0 {name=l106 sig_type=std_logic lab=rin1_6}
C {sg13g2_pr/rsil.sym} 1220 1800 0 0 {name=RIP1_7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1220 1770 1220 1730 {lab=rip1_6}
C {lab_pin.sym} 1220 1730 0 0 {name=l107 sig_type=std_logic lab=rip1_6}
N 1220 1830 1220 1870 {lab=rip1_7}
C {lab_pin.sym} 1220 1870 0 0 {name=l108 sig_type=std_logic lab=rip1_7}
C {sg13g2_pr/rsil.sym} 1560 1800 0 0 {name=RIN1_7 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1560 1770 1560 1730 {lab=rin1_6}
C {lab_pin.sym} 1560 1730 0 0 {name=l109 sig_type=std_logic lab=rin1_6}
N 1560 1830 1560 1870 {lab=rin1_7}
C {lab_pin.sym} 1560 1870 0 0 {name=l110 sig_type=std_logic lab=rin1_7}
C {sg13g2_pr/rsil.sym} 1900 1800 0 0 {name=RIP1_8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1900 1770 1900 1730 {lab=rip1_7}
C {lab_pin.sym} 1900 1730 0 0 {name=l111 sig_type=std_logic lab=rip1_7}
N 1900 1830 1900 1870 {lab=rip1_8}
C {lab_pin.sym} 1900 1870 0 0 {name=l112 sig_type=std_logic lab=rip1_8}
C {sg13g2_pr/rsil.sym} 2240 1800 0 0 {name=RIN1_8 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2240 1770 2240 1730 {lab=rin1_7}
C {lab_pin.sym} 2240 1730 0 0 {name=l113 sig_type=std_logic lab=rin1_7}
N 2240 1830 2240 1870 {lab=rin1_8}
C {lab_pin.sym} 2240 1870 0 0 {name=l114 sig_type=std_logic lab=rin1_8}
C {sg13g2_pr/rsil.sym} 2580 1800 0 0 {name=RIP1_9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2580 1770 2580 1730 {lab=rip1_8}
C {lab_pin.sym} 2580 1730 0 0 {name=l115 sig_type=std_logic lab=rip1_8}
N 2580 1830 2580 1870 {lab=rip1_9}
C {lab_pin.sym} 2580 1870 0 0 {name=l116 sig_type=std_logic lab=rip1_9}
C {sg13g2_pr/rsil.sym} 2920 1800 0 0 {name=RIN1_9 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2920 1770 2920 1730 {lab=rin1_8}
C {lab_pin.sym} 2920 1730 0 0 {name=l117 sig_type=std_logic lab=rin1_8}
N 2920 1830 2920 1870 {lab=rin1_9}
C {lab_pin.sym} 2920 1870 0 0 {name=l118 sig_type=std_logic lab=rin1_9}
C {sg13g2_pr/rsil.sym} 3260 1800 0 0 {name=RIP1_10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 3260 1770 3260 1730 {lab=rip1_9}
C {lab_pin.sym} 3260 1730 0 0 {name=l119 sig_type=std_logic lab=rip1_9}
N 3260 1830 3260 1870 {lab=rip1_10}
C {lab_pin.sym} 3260 1870 0 0 {name=l120 sig_type=std_logic lab=rip1_10}
C {sg13g2_pr/rsil.sym} 200 2100 0 0 {name=RIN1_10 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 200 2070 200 2030 {lab=rin1_9}
C {lab_pin.sym} 200 2030 0 0 {name=l121 sig_type=std_logic lab=rin1_9}
N 200 2130 200 2170 {lab=rin1_10}
C {lab_pin.sym} 200 2170 0 0 {name=l122 sig_type=std_logic lab=rin1_10}
C {sg13g2_pr/rsil.sym} 540 2100 0 0 {name=RIP1_11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 540 2070 540 2030 {lab=rip1_10}
C {lab_pin.sym} 540 2030 0 0 {name=l123 sig_type=std_logic lab=rip1_10}
N 540 2130 540 2170 {lab=rip1_11}
C {lab_pin.sym} 540 2170 0 0 {name=l124 sig_type=std_logic lab=rip1_11}
C {sg13g2_pr/rsil.sym} 880 2100 0 0 {name=RIN1_11 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 880 2070 880 2030 {lab=rin1_10}
C {lab_pin.sym} 880 2030 0 0 {name=l125 sig_type=std_logic lab=rin1_10}
N 880 2130 880 2170 {lab=rin1_11}
C {lab_pin.sym} 880 2170 0 0 {name=l126 sig_type=std_logic lab=rin1_11}
C {sg13g2_pr/rsil.sym} 1220 2100 0 0 {name=RIP1_12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1220 2070 1220 2030 {lab=rip1_11}
C {lab_pin.sym} 1220 2030 0 0 {name=l127 sig_type=std_logic lab=rip1_11}
N 1220 2130 1220 2170 {lab=rip1_12}
C {lab_pin.sym} 1220 2170 0 0 {name=l128 sig_type=std_logic lab=rip1_12}
C {sg13g2_pr/rsil.sym} 1560 2100 0 0 {name=RIN1_12 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1560 2070 1560 2030 {lab=rin1_11}
C {lab_pin.sym} 1560 2030 0 0 {name=l129 sig_type=std_logic lab=rin1_11}
N 1560 2130 1560 2170 {lab=rin1_12}
C {lab_pin.sym} 1560 2170 0 0 {name=l130 sig_type=std_logic lab=rin1_12}
C {sg13g2_pr/rsil.sym} 1900 2100 0 0 {name=RIP1_13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1900 2070 1900 2030 {lab=rip1_12}
C {lab_pin.sym} 1900 2030 0 0 {name=l131 sig_type=std_logic lab=rip1_12}
N 1900 2130 1900 2170 {lab=rip1_13}
C {lab_pin.sym} 1900 2170 0 0 {name=l132 sig_type=std_logic lab=rip1_13}
C {sg13g2_pr/rsil.sym} 2240 2100 0 0 {name=RIN1_13 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2240 2070 2240 2030 {lab=rin1_12}
C {lab_pin.sym} 2240 2030 0 0 {name=l133 sig_type=std_logic lab=rin1_12}
N 2240 2130 2240 2170 {lab=rin1_13}
C {lab_pin.sym} 2240 2170 0 0 {name=l134 sig_type=std_logic lab=rin1_13}
C {sg13g2_pr/rsil.sym} 2580 2100 0 0 {name=RIP1_14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2580 2070 2580 2030 {lab=rip1_13}
C {lab_pin.sym} 2580 2030 0 0 {name=l135 sig_type=std_logic lab=rip1_13}
N 2580 2130 2580 2170 {lab=rip1_14}
C {lab_pin.sym} 2580 2170 0 0 {name=l136 sig_type=std_logic lab=rip1_14}
C {sg13g2_pr/rsil.sym} 2920 2100 0 0 {name=RIN1_14 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2920 2070 2920 2030 {lab=rin1_13}
C {lab_pin.sym} 2920 2030 0 0 {name=l137 sig_type=std_logic lab=rin1_13}
N 2920 2130 2920 2170 {lab=rin1_14}
C {lab_pin.sym} 2920 2170 0 0 {name=l138 sig_type=std_logic lab=rin1_14}
C {sg13g2_pr/rsil.sym} 3260 2100 0 0 {name=RIP1_15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 3260 2070 3260 2030 {lab=rip1_14}
C {lab_pin.sym} 3260 2030 0 0 {name=l139 sig_type=std_logic lab=rip1_14}
N 3260 2130 3260 2170 {lab=rip1_15}
C {lab_pin.sym} 3260 2170 0 0 {name=l140 sig_type=std_logic lab=rip1_15}
C {sg13g2_pr/rsil.sym} 200 2400 0 0 {name=RIN1_15 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 200 2370 200 2330 {lab=rin1_14}
C {lab_pin.sym} 200 2330 0 0 {name=l141 sig_type=std_logic lab=rin1_14}
N 200 2430 200 2470 {lab=rin1_15}
C {lab_pin.sym} 200 2470 0 0 {name=l142 sig_type=std_logic lab=rin1_15}
C {sg13g2_pr/rsil.sym} 540 2400 0 0 {name=RIP1_16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 540 2370 540 2330 {lab=rip1_15}
C {lab_pin.sym} 540 2330 0 0 {name=l143 sig_type=std_logic lab=rip1_15}
N 540 2430 540 2470 {lab=rip1_16}
C {lab_pin.sym} 540 2470 0 0 {name=l144 sig_type=std_logic lab=rip1_16}
C {sg13g2_pr/rsil.sym} 880 2400 0 0 {name=RIN1_16 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 880 2370 880 2330 {lab=rin1_15}
C {lab_pin.sym} 880 2330 0 0 {name=l145 sig_type=std_logic lab=rin1_15}
N 880 2430 880 2470 {lab=rin1_16}
C {lab_pin.sym} 880 2470 0 0 {name=l146 sig_type=std_logic lab=rin1_16}
C {sg13g2_pr/rsil.sym} 1220 2400 0 0 {name=RIP1_17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1220 2370 1220 2330 {lab=rip1_16}
C {lab_pin.sym} 1220 2330 0 0 {name=l147 sig_type=std_logic lab=rip1_16}
N 1220 2430 1220 2470 {lab=rip1_17}
C {lab_pin.sym} 1220 2470 0 0 {name=l148 sig_type=std_logic lab=rip1_17}
C {sg13g2_pr/rsil.sym} 1560 2400 0 0 {name=RIN1_17 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1560 2370 1560 2330 {lab=rin1_16}
C {lab_pin.sym} 1560 2330 0 0 {name=l149 sig_type=std_logic lab=rin1_16}
N 1560 2430 1560 2470 {lab=rin1_17}
C {lab_pin.sym} 1560 2470 0 0 {name=l150 sig_type=std_logic lab=rin1_17}
C {sg13g2_pr/rsil.sym} 1900 2400 0 0 {name=RIP1_18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 1900 2370 1900 2330 {lab=rip1_17}
C {lab_pin.sym} 1900 2330 0 0 {name=l151 sig_type=std_logic lab=rip1_17}
N 1900 2430 1900 2470 {lab=rip1_18}
C {lab_pin.sym} 1900 2470 0 0 {name=l152 sig_type=std_logic lab=rip1_18}
C {sg13g2_pr/rsil.sym} 2240 2400 0 0 {name=RIN1_18 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2240 2370 2240 2330 {lab=rin1_17}
C {lab_pin.sym} 2240 2330 0 0 {name=l153 sig_type=std_logic lab=rin1_17}
N 2240 2430 2240 2470 {lab=rin1_18}
C {lab_pin.sym} 2240 2470 0 0 {name=l154 sig_type=std_logic lab=rin1_18}
C {sg13g2_pr/rsil.sym} 2580 2400 0 0 {name=RIP1_19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2580 2370 2580 2330 {lab=rip1_18}
C {lab_pin.sym} 2580 2330 0 0 {name=l155 sig_type=std_logic lab=rip1_18}
N 2580 2430 2580 2470 {lab=INN}
C {lab_pin.sym} 2580 2470 0 0 {name=l156 sig_type=std_logic lab=INN}
C {sg13g2_pr/rsil.sym} 2920 2400 0 0 {name=RIN1_19 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 2920 2370 2920 2330 {lab=rin1_18}
C {lab_pin.sym} 2920 2330 0 0 {name=l157 sig_type=std_logic lab=rin1_18}
N 2920 2430 2920 2470 {lab=INP}
C {lab_pin.sym} 2920 2470 0 0 {name=l158 sig_type=std_logic lab=INP}
C {sg13g2_pr/rsil.sym} 3260 2400 0 0 {name=RD4 w=10e-6 l=149.4e-6 model=rsil body=VSS b=0 m=1 spiceprefix=X}
N 3260 2370 3260 2330 {lab=VSS}
C {lab_pin.sym} 3260 2330 0 0 {name=l159 sig_type=std_logic lab=VSS}
N 3260 2430 3260 2470 {lab=VSS}
C {lab_pin.sym} 3260 2470 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 100 0 1 {name=l161 sig_type=std_logic lab=VIP}
C {lab_pin.sym} -240 140 0 1 {name=l162 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -240 180 0 1 {name=l163 sig_type=std_logic lab=INP}
C {lab_pin.sym} -240 220 0 1 {name=l164 sig_type=std_logic lab=INN}
C {lab_pin.sym} -240 260 0 1 {name=l165 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -240 300 0 1 {name=l166 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -240 340 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {sisfeed_gain0: inverting network, VIP-Rin-INN, OUTP-Rf-INN, VIN-Rin-INP, OUTN-Rf-INP; one rsil unit, the two sides interdigitated (P N P N ...), dummies at each row end} -300 -200 0 0 0.3 0.3 {}
T {Generated by scripts/gen_schematics.py; edit the generator, not this file.} -300 -140 0 0 0.2 0.2 {}
T {RD1: dummy unit, both ends at VSS: keeps the row ends alike} 140 375 0 0 0.14 0.14 {}
T {RFP1: Rf unit (1/19 of 2 kOhm)} 480 375 0 0 0.14 0.14 {}
T {RFN1: Rf unit (1/19 of 2 kOhm)} 820 375 0 0 0.14 0.14 {}
T {RFP2: Rf unit (2/19 of 2 kOhm)} 1160 375 0 0 0.14 0.14 {}
T {RFN2: Rf unit (2/19 of 2 kOhm)} 1500 375 0 0 0.14 0.14 {}
T {RFP3: Rf unit (3/19 of 2 kOhm)} 1840 375 0 0 0.14 0.14 {}
T {RFN3: Rf unit (3/19 of 2 kOhm)} 2180 375 0 0 0.14 0.14 {}
T {RFP4: Rf unit (4/19 of 2 kOhm)} 2520 375 0 0 0.14 0.14 {}
T {RFN4: Rf unit (4/19 of 2 kOhm)} 2860 375 0 0 0.14 0.14 {}
T {RFP5: Rf unit (5/19 of 2 kOhm)} 3200 375 0 0 0.14 0.14 {}
T {RFN5: Rf unit (5/19 of 2 kOhm)} 140 675 0 0 0.14 0.14 {}
T {RFP6: Rf unit (6/19 of 2 kOhm)} 480 675 0 0 0.14 0.14 {}
T {RFN6: Rf unit (6/19 of 2 kOhm)} 820 675 0 0 0.14 0.14 {}
T {RFP7: Rf unit (7/19 of 2 kOhm)} 1160 675 0 0 0.14 0.14 {}
T {RFN7: Rf unit (7/19 of 2 kOhm)} 1500 675 0 0 0.14 0.14 {}
T {RFP8: Rf unit (8/19 of 2 kOhm)} 1840 675 0 0 0.14 0.14 {}
T {RFN8: Rf unit (8/19 of 2 kOhm)} 2180 675 0 0 0.14 0.14 {}
T {RFP9: Rf unit (9/19 of 2 kOhm)} 2520 675 0 0 0.14 0.14 {}
T {RFN9: Rf unit (9/19 of 2 kOhm)} 2860 675 0 0 0.14 0.14 {}
T {RFP10: Rf unit (10/19 of 2 kOhm)} 3200 675 0 0 0.14 0.14 {}
T {RFN10: Rf unit (10/19 of 2 kOhm)} 140 975 0 0 0.14 0.14 {}
T {RFP11: Rf unit (11/19 of 2 kOhm)} 480 975 0 0 0.14 0.14 {}
T {RFN11: Rf unit (11/19 of 2 kOhm)} 820 975 0 0 0.14 0.14 {}
T {RFP12: Rf unit (12/19 of 2 kOhm)} 1160 975 0 0 0.14 0.14 {}
T {RFN12: Rf unit (12/19 of 2 kOhm)} 1500 975 0 0 0.14 0.14 {}
T {RFP13: Rf unit (13/19 of 2 kOhm)} 1840 975 0 0 0.14 0.14 {}
T {RFN13: Rf unit (13/19 of 2 kOhm)} 2180 975 0 0 0.14 0.14 {}
T {RFP14: Rf unit (14/19 of 2 kOhm)} 2520 975 0 0 0.14 0.14 {}
T {RFN14: Rf unit (14/19 of 2 kOhm)} 2860 975 0 0 0.14 0.14 {}
T {RFP15: Rf unit (15/19 of 2 kOhm)} 3200 975 0 0 0.14 0.14 {}
T {RFN15: Rf unit (15/19 of 2 kOhm)} 140 1275 0 0 0.14 0.14 {}
T {RFP16: Rf unit (16/19 of 2 kOhm)} 480 1275 0 0 0.14 0.14 {}
T {RFN16: Rf unit (16/19 of 2 kOhm)} 820 1275 0 0 0.14 0.14 {}
T {RFP17: Rf unit (17/19 of 2 kOhm)} 1160 1275 0 0 0.14 0.14 {}
T {RFN17: Rf unit (17/19 of 2 kOhm)} 1500 1275 0 0 0.14 0.14 {}
T {RFP18: Rf unit (18/19 of 2 kOhm)} 1840 1275 0 0 0.14 0.14 {}
T {RFN18: Rf unit (18/19 of 2 kOhm)} 2180 1275 0 0 0.14 0.14 {}
T {RFP19: Rf unit (19/19 of 2 kOhm)} 2520 1275 0 0 0.14 0.14 {}
T {RFN19: Rf unit (19/19 of 2 kOhm)} 2860 1275 0 0 0.14 0.14 {}
T {RD2: dummy unit, both ends at VSS: keeps the row ends alike} 3200 1275 0 0 0.14 0.14 {}
T {RD3: dummy unit, both ends at VSS: keeps the row ends alike} 140 1575 0 0 0.14 0.14 {}
T {RIP1_1: Rin unit (19 in series)} 480 1575 0 0 0.14 0.14 {}
T {RIN1_1: Rin unit (19 in series)} 820 1575 0 0 0.14 0.14 {}
T {RIP1_2: Rin unit (19 in series)} 1160 1575 0 0 0.14 0.14 {}
T {RIN1_2: Rin unit (19 in series)} 1500 1575 0 0 0.14 0.14 {}
T {RIP1_3: Rin unit (19 in series)} 1840 1575 0 0 0.14 0.14 {}
T {RIN1_3: Rin unit (19 in series)} 2180 1575 0 0 0.14 0.14 {}
T {RIP1_4: Rin unit (19 in series)} 2520 1575 0 0 0.14 0.14 {}
T {RIN1_4: Rin unit (19 in series)} 2860 1575 0 0 0.14 0.14 {}
T {RIP1_5: Rin unit (19 in series)} 3200 1575 0 0 0.14 0.14 {}
T {RIN1_5: Rin unit (19 in series)} 140 1875 0 0 0.14 0.14 {}
T {RIP1_6: Rin unit (19 in series)} 480 1875 0 0 0.14 0.14 {}
T {RIN1_6: Rin unit (19 in series)} 820 1875 0 0 0.14 0.14 {}
T {RIP1_7: Rin unit (19 in series)} 1160 1875 0 0 0.14 0.14 {}
T {RIN1_7: Rin unit (19 in series)} 1500 1875 0 0 0.14 0.14 {}
T {RIP1_8: Rin unit (19 in series)} 1840 1875 0 0 0.14 0.14 {}
T {RIN1_8: Rin unit (19 in series)} 2180 1875 0 0 0.14 0.14 {}
T {RIP1_9: Rin unit (19 in series)} 2520 1875 0 0 0.14 0.14 {}
T {RIN1_9: Rin unit (19 in series)} 2860 1875 0 0 0.14 0.14 {}
T {RIP1_10: Rin unit (19 in series)} 3200 1875 0 0 0.14 0.14 {}
T {RIN1_10: Rin unit (19 in series)} 140 2175 0 0 0.14 0.14 {}
T {RIP1_11: Rin unit (19 in series)} 480 2175 0 0 0.14 0.14 {}
T {RIN1_11: Rin unit (19 in series)} 820 2175 0 0 0.14 0.14 {}
T {RIP1_12: Rin unit (19 in series)} 1160 2175 0 0 0.14 0.14 {}
T {RIN1_12: Rin unit (19 in series)} 1500 2175 0 0 0.14 0.14 {}
T {RIP1_13: Rin unit (19 in series)} 1840 2175 0 0 0.14 0.14 {}
T {RIN1_13: Rin unit (19 in series)} 2180 2175 0 0 0.14 0.14 {}
T {RIP1_14: Rin unit (19 in series)} 2520 2175 0 0 0.14 0.14 {}
T {RIN1_14: Rin unit (19 in series)} 2860 2175 0 0 0.14 0.14 {}
T {RIP1_15: Rin unit (19 in series)} 3200 2175 0 0 0.14 0.14 {}
T {RIN1_15: Rin unit (19 in series)} 140 2475 0 0 0.14 0.14 {}
T {RIP1_16: Rin unit (19 in series)} 480 2475 0 0 0.14 0.14 {}
T {RIN1_16: Rin unit (19 in series)} 820 2475 0 0 0.14 0.14 {}
T {RIP1_17: Rin unit (19 in series)} 1160 2475 0 0 0.14 0.14 {}
T {RIN1_17: Rin unit (19 in series)} 1500 2475 0 0 0.14 0.14 {}
T {RIP1_18: Rin unit (19 in series)} 1840 2475 0 0 0.14 0.14 {}
T {RIN1_18: Rin unit (19 in series)} 2180 2475 0 0 0.14 0.14 {}
T {RIP1_19: Rin unit (19 in series)} 2520 2475 0 0 0.14 0.14 {}
T {RIN1_19: Rin unit (19 in series)} 2860 2475 0 0 0.14 0.14 {}
T {RD4: dummy unit, both ends at VSS: keeps the row ends alike} 3200 2475 0 0 0.14 0.14 {}
T {Unit: rsil unit 10u x 149.4u, 105.26 Ohm: wide against end-resistance spread (R4). Placement order is the instance order: dummy, P, N, P, N, ..., dummy in each row.}} -300 -100 0 0 0.2 0.2 {{}}
