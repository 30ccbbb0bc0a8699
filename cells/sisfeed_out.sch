v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 1040 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1720 790 0 0 {name=p3 lab=IP}
C {ipin.sym} 3020 790 0 0 {name=p4 lab=IN}
C {opin.sym} 4060 520 0 0 {name=p5 lab=OUTP}
C {opin.sym} 2760 520 0 0 {name=p6 lab=OUTN}
C {iopin.sym} 100 180 0 1 {name=p7 lab=IBIAS}
C {ipin.sym} 5640 700 0 1 {name=p8 lab=VCM}
N 40 0 5540 0 {lab=VDD}
N 40 1040 5410 1040 {lab=VSS}
T {sisfeed_out (I5): folded-cascode first stage on the folding nodes IP, IN (fed by S5), floating class-AB control, push-pull outputs, Miller capacitors, output CMFB to VCM} 40 -120 0 0 0.5 0.5 {}
L 4 20 20 1110 20 {dash=8}
L 4 1110 20 1110 1020 {dash=8}
L 4 1110 1020 20 1020 {dash=8}
L 4 20 1020 20 20 {dash=8}
T {bias} 40 970 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 120 0 1 {name=MB0 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 90 180 0 {lab=VDD}
N 180 120 120 120 {lab=VDD}
C {lab_pin.sym} 120 120 0 0 {name=lb1 sig_type=std_logic lab=VDD}
N 220 120 260 120 {lab=IBIAS}
N 260 40 260 120 {lab=IBIAS}
N 260 120 260 180 {lab=IBIAS}
N 260 180 180 180 {lab=IBIAS}
N 180 150 180 180 {lab=IBIAS}
N 100 180 180 180 {lab=IBIAS}
N 260 40 1420 40 {lab=IBIAS}
T {IBIAS diode, 5 uA:
gate of the PMOS
sources, VDD-referred} 40 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 120 0 0 {name=MB3 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 90 440 0 {lab=VDD}
N 440 120 500 120 {lab=VDD}
C {lab_pin.sym} 500 120 0 1 {name=lb2 sig_type=std_logic lab=VDD}
N 400 120 380 120 {lab=IBIAS}
N 380 120 380 40 {lab=IBIAS}
T {5 uA into the ncb stack} 450 180 0 0 0.25 0.25 {}
N 440 150 440 430 {lab=ncb}
N 440 330 500 330 {lab=ncb}
C {lab_pin.sym} 500 330 0 1 {name=lb3 sig_type=std_logic lab=ncb}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 460 0 0 {name=MB4 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 400 460 380 460 {lab=ncb}
N 380 460 380 400 {lab=ncb}
N 380 400 440 400 {lab=ncb}
N 440 460 500 460 {lab=VSS}
C {lab_pin.sym} 500 460 0 1 {name=lb4 sig_type=std_logic lab=VSS}
T {1/2.25 replica of MNC:
same Vgs} 450 520 0 0 0.25 0.25 {}
N 440 490 440 570 {lab=nr4}
C {lab_wire.sym} 440 530 0 0 {name=lw1 sig_type=std_logic lab=nr4}
C {sg13g2_pr/rhigh.sym} 440 600 0 0 {name=RB1 w=1e-6 l=42e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 440 630 440 1040 {lab=VSS}
T {~60 kOhm: folding nodes
IP, IN at 0.3 V at tt
(0.2-0.45 V over corners)} 450 660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 120 0 0 {name=MB1 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 700 90 700 0 {lab=VDD}
N 700 120 760 120 {lab=VDD}
C {lab_pin.sym} 760 120 0 1 {name=lb5 sig_type=std_logic lab=VDD}
N 660 120 640 120 {lab=IBIAS}
N 640 120 640 40 {lab=IBIAS}
T {5 uA into MB2} 710 180 0 0 0.25 0.25 {}
N 700 150 700 830 {lab=vsn}
N 700 480 760 480 {lab=vsn}
C {lab_pin.sym} 760 480 0 1 {name=lb6 sig_type=std_logic lab=vsn}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 860 0 1 {name=MB2 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 740 860 760 860 {lab=vsn}
N 760 860 760 800 {lab=vsn}
N 760 800 700 800 {lab=vsn}
N 760 860 760 960 {lab=vsn}
N 760 960 1160 960 {lab=vsn}
N 700 860 640 860 {lab=VSS}
C {lab_pin.sym} 640 860 0 0 {name=lb7 sig_type=std_logic lab=VSS}
N 700 890 700 1040 {lab=VSS}
T {NMOS reference diode, 5 uA:
gate of the sinks and tails} 710 720 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 960 420 0 0 {name=RB2 w=1e-6 l=42e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 960 390 960 0 {lab=VDD}
T {~60 kOhm: 0.3 V across
the top sources MT1, MT2
(Vdsat ~0.1-0.15 V)} 720 370 0 0 0.25 0.25 {}
N 960 450 960 530 {lab=pr6}
C {lab_wire.sym} 960 490 0 0 {name=lw2 sig_type=std_logic lab=pr6}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 560 0 0 {name=MB6 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 920 560 900 560 {lab=pcb}
N 900 560 900 620 {lab=pcb}
N 900 620 960 620 {lab=pcb}
N 960 560 1020 560 {lab=VDD}
C {lab_pin.sym} 1020 560 0 1 {name=lb8 sig_type=std_logic lab=VDD}
T {1/2.25 replica
of MTC} 720 560 0 0 0.25 0.25 {}
N 960 590 960 830 {lab=pcb}
N 960 720 1020 720 {lab=pcb}
C {lab_pin.sym} 1020 720 0 1 {name=lb9 sig_type=std_logic lab=pcb}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 860 0 0 {name=MB5 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 920 860 900 860 {lab=vsn}
N 900 860 900 960 {lab=vsn}
N 960 860 1020 860 {lab=VSS}
C {lab_pin.sym} 1020 860 0 1 {name=lb10 sig_type=std_logic lab=VSS}
N 960 890 960 1040 {lab=VSS}
T {5 uA out of
the pcb stack} 970 770 0 0 0.25 0.25 {}
L 4 1130 20 1640 20 {dash=8}
L 4 1640 20 1640 1020 {dash=8}
L 4 1640 1020 1130 1020 {dash=8}
L 4 1130 1020 1130 20 {dash=8}
T {class-AB bias} 1240 970 0 0 0.5 0.5 {}
T {translinear loops:
MPO+MBP = MB8+MB9,
MNO+MBN = MB12+MB11} 1240 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 120 0 0 {name=MB8 l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1220 90 1220 0 {lab=VDD}
N 1220 120 1280 120 {lab=VDD}
C {lab_pin.sym} 1280 120 0 1 {name=lb11 sig_type=std_logic lab=VDD}
N 1180 120 1160 120 {lab=pd1}
N 1160 120 1160 180 {lab=pd1}
N 1160 180 1220 180 {lab=pd1}
N 1220 150 1220 270 {lab=pd1}
C {lab_wire.sym} 1220 240 0 0 {name=lw3 sig_type=std_logic lab=pd1}
T {1/20 replica
of MPO: 100 uA
quiescent} 1230 180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MB9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1180 300 1160 300 {lab=vfp}
N 1160 300 1160 360 {lab=vfp}
N 1160 360 1220 360 {lab=vfp}
N 1220 300 1280 300 {lab=VDD}
C {lab_pin.sym} 1280 300 0 1 {name=lb12 sig_type=std_logic lab=VDD}
T {MBP replica: same
size, body at VDD} 1230 360 0 0 0.25 0.25 {}
N 1220 330 1220 830 {lab=vfp}
N 1220 580 1280 580 {lab=vfp}
C {lab_pin.sym} 1280 580 0 1 {name=lb13 sig_type=std_logic lab=vfp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 860 0 0 {name=MB7 l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1180 860 1160 860 {lab=vsn}
N 1160 860 1160 960 {lab=vsn}
N 1220 860 1280 860 {lab=VSS}
C {lab_pin.sym} 1280 860 0 1 {name=lb14 sig_type=std_logic lab=VSS}
N 1220 890 1220 1040 {lab=VSS}
T {5 uA through
the vfp stack} 1230 770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 120 0 0 {name=MB10 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1480 90 1480 0 {lab=VDD}
N 1480 120 1540 120 {lab=VDD}
C {lab_pin.sym} 1540 120 0 1 {name=lb15 sig_type=std_logic lab=VDD}
N 1440 120 1420 120 {lab=IBIAS}
N 1420 120 1420 40 {lab=IBIAS}
T {5 uA into
the vfn stack} 1490 180 0 0 0.25 0.25 {}
N 1480 150 1480 590 {lab=vfn}
N 1480 400 1540 400 {lab=vfn}
C {lab_pin.sym} 1540 400 0 1 {name=lb16 sig_type=std_logic lab=vfn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 620 0 0 {name=MB11 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 620 1420 620 {lab=vfn}
N 1420 620 1420 560 {lab=vfn}
N 1420 560 1480 560 {lab=vfn}
N 1480 620 1540 620 {lab=VSS}
C {lab_pin.sym} 1540 620 0 1 {name=lb17 sig_type=std_logic lab=VSS}
T {MBN replica:
same size and
source level} 1490 680 0 0 0.25 0.25 {}
N 1480 650 1480 830 {lab=nd1}
C {lab_wire.sym} 1480 760 0 0 {name=lw4 sig_type=std_logic lab=nd1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 860 0 0 {name=MB12 l=0.5u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1440 860 1420 860 {lab=nd1}
N 1420 860 1420 800 {lab=nd1}
N 1420 800 1480 800 {lab=nd1}
N 1480 860 1540 860 {lab=VSS}
C {lab_pin.sym} 1540 860 0 1 {name=lb18 sig_type=std_logic lab=VSS}
N 1480 890 1480 1040 {lab=VSS}
T {1/20 replica
of MNO: 100 uA
quiescent} 1490 920 0 0 0.25 0.25 {}
L 4 1660 20 2940 20 {dash=8}
L 4 2940 20 2940 1020 {dash=8}
L 4 2940 1020 1660 1020 {dash=8}
L 4 1660 1020 1660 20 {dash=8}
T {side a: IP in, OUTN out} 1950 980 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 120 0 0 {name=MT1a l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1920 90 1920 0 {lab=VDD}
N 1920 120 1980 120 {lab=VDD}
C {lab_pin.sym} 1980 120 0 1 {name=la1 sig_type=std_logic lab=VDD}
N 1880 120 1840 120 {lab=IBIAS}
C {lab_pin.sym} 1840 120 0 0 {name=la2 sig_type=std_logic lab=IBIAS}
T {fixed top source 6 uA
(1.2 x IBIAS)} 1950 180 0 0 0.25 0.25 {}
N 1920 150 1920 260 {lab=ta}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 120 0 0 {name=MT2a l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2160 90 2160 0 {lab=VDD}
N 2160 120 2220 120 {lab=VDD}
C {lab_pin.sym} 2220 120 0 1 {name=la3 sig_type=std_logic lab=VDD}
N 2120 120 2080 120 {lab=c3}
C {lab_pin.sym} 2080 120 0 0 {name=la4 sig_type=std_logic lab=c3}
T {CMFB-controlled, 5 uA
(1:1 with MC3)} 2190 180 0 0 0.25 0.25 {}
N 2160 150 2160 220 {lab=ta}
N 2160 220 1920 220 {lab=ta}
C {lab_wire.sym} 2100 220 0 0 {name=lw5 sig_type=std_logic lab=ta}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 290 0 0 {name=MTCa l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 290 1840 290 {lab=pcb}
C {lab_pin.sym} 1840 290 0 0 {name=la6 sig_type=std_logic lab=pcb}
N 1920 290 1980 290 {lab=VDD}
C {lab_pin.sym} 1980 290 0 1 {name=la7 sig_type=std_logic lab=VDD}
T {cascode, 11 uA: output
resistance of stage one} 1950 350 0 0 0.25 0.25 {}
N 1920 320 1920 440 {lab=gpa}
N 1920 400 2160 400 {lab=gpa}
N 2160 400 2160 440 {lab=gpa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 470 0 0 {name=MBPa l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 1880 470 1840 470 {lab=vfp}
C {lab_pin.sym} 1840 470 0 0 {name=la8 sig_type=std_logic lab=vfp}
N 1920 470 1980 470 {lab=VDD}
C {lab_pin.sym} 1980 470 0 1 {name=la9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 470 0 0 {name=MBNa l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2120 470 2080 470 {lab=vfn}
C {lab_pin.sym} 2080 470 0 0 {name=la10 sig_type=std_logic lab=vfn}
N 2160 470 2220 470 {lab=VSS}
C {lab_pin.sym} 2220 470 0 1 {name=la11 sig_type=std_logic lab=VSS}
T {floating class-AB
pair, ~5.5 uA each
(half the branch)} 1950 530 0 0 0.25 0.25 {}
N 1920 500 1920 660 {lab=gna}
N 1920 620 2160 620 {lab=gna}
N 2160 500 2160 620 {lab=gna}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 690 0 0 {name=MNCa l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 690 1840 690 {lab=ncb}
C {lab_pin.sym} 1840 690 0 0 {name=la12 sig_type=std_logic lab=ncb}
N 1920 690 1980 690 {lab=VSS}
C {lab_pin.sym} 1980 690 0 1 {name=la13 sig_type=std_logic lab=VSS}
T {cascode, 11 uA; its source
is the folding node} 1950 750 0 0 0.25 0.25 {}
N 1920 720 1920 840 {lab=IP}
N 1720 790 1920 790 {lab=IP}
C {sg13g2_pr/cap_cpara.sym} 1760 830 0 0 {name=CPFa model=cparasitic C=20f spiceprefix=X}
N 1760 790 1760 800 {lab=IP}
N 1760 860 1760 1040 {lab=VSS}
T {wire load:
folding node,
lines to S5} 1770 900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 870 0 0 {name=MSa l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1880 870 1840 870 {lab=vsn}
C {lab_pin.sym} 1840 870 0 0 {name=la14 sig_type=std_logic lab=vsn}
N 1920 870 1980 870 {lab=VSS}
C {lab_pin.sym} 1980 870 0 1 {name=la15 sig_type=std_logic lab=VSS}
N 1920 900 1920 1040 {lab=VSS}
T {folding sink 20 uA (4 units):
S5's ~9 uA + the 11 uA branch} 1950 930 0 0 0.25 0.25 {}
N 2160 400 2560 400 {lab=gpa}
C {lab_wire.sym} 2420 400 0 0 {name=lw6 sig_type=std_logic lab=gpa}
C {sg13g2_pr/cap_cpara.sym} 2320 460 0 0 {name=CPPa model=cparasitic C=10f spiceprefix=X}
N 2320 400 2320 430 {lab=gpa}
N 2320 490 2320 510 {lab=VSS}
N 2320 510 2360 510 {lab=VSS}
C {lab_pin.sym} 2360 510 0 1 {name=la17 sig_type=std_logic lab=VSS}
T {wire load} 2340 530 0 0 0.25 0.25 {}
N 2160 620 2460 620 {lab=gna}
C {lab_wire.sym} 2420 620 0 0 {name=lw7 sig_type=std_logic lab=gna}
C {sg13g2_pr/cap_cpara.sym} 2320 680 0 0 {name=CPNa model=cparasitic C=10f spiceprefix=X}
N 2320 620 2320 650 {lab=gna}
N 2320 710 2320 1040 {lab=VSS}
T {wire load} 2340 730 0 0 0.25 0.25 {}
N 2460 400 2460 120 {lab=gpa}
N 2460 120 2640 120 {lab=gpa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 120 0 0 {name=MPOa l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 2680 90 2680 0 {lab=VDD}
N 2680 120 2740 120 {lab=VDD}
C {lab_pin.sym} 2740 120 0 1 {name=la19 sig_type=std_logic lab=VDD}
T {100 uA quiescent near
weak inversion (gm ~2 mS);
>3 mA at Vsg ~2 V} 2710 180 0 0 0.25 0.25 {}
N 2680 150 2680 840 {lab=OUTN}
N 2680 520 2760 520 {lab=OUTN}
N 2460 620 2460 870 {lab=gna}
N 2460 870 2640 870 {lab=gna}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 870 0 0 {name=MNOa l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 2680 870 2740 870 {lab=VSS}
C {lab_pin.sym} 2740 870 0 1 {name=la20 sig_type=std_logic lab=VSS}
N 2680 900 2680 1040 {lab=VSS}
T {100 uA quiescent
(gm ~1.8 mS); >3 mA
sunk, gate driven up} 2710 930 0 0 0.25 0.25 {}
L 4 2470 240 2670 240 {dash=8}
L 4 2670 240 2670 820 {dash=8}
L 4 2670 820 2470 820 {dash=8}
L 4 2470 820 2470 240 {dash=8}
T {Miller caps} 2490 430 0 0 0.4 0.4 {}
T {Cm = 1.9 pF a side
(0.94 pF each) sets
w5 = (gt5/Cm) gm2 RL
/ (1 + gm2 RL),
RL = 500 Ohm (R5);
2.7 pF gave 4.4 MHz
tt, 2.3 MHz ss_cold,
pm_30db 44.5 deg} 2490 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2560 330 0 0 {name=CMPa model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 2680 260 2560 260 {lab=OUTN}
N 2560 260 2560 300 {lab=OUTN}
N 2560 360 2560 400 {lab=gpa}
C {sg13g2_pr/cap_cmim.sym} 2560 740 0 0 {name=CMNa model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 2680 670 2560 670 {lab=OUTN}
N 2560 670 2560 710 {lab=OUTN}
N 2560 770 2560 800 {lab=gna}
N 2560 800 2460 800 {lab=gna}
L 4 2960 20 4240 20 {dash=8}
L 4 4240 20 4240 1020 {dash=8}
L 4 4240 1020 2960 1020 {dash=8}
L 4 2960 1020 2960 20 {dash=8}
T {side b: IN in, OUTP out} 3250 980 0 0 0.4 0.4 {}
T {matched to side a:
same sizes and reasons} 3250 930 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 120 0 0 {name=MT1b l=2u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3220 90 3220 0 {lab=VDD}
N 3220 120 3280 120 {lab=VDD}
C {lab_pin.sym} 3280 120 0 1 {name=lc1 sig_type=std_logic lab=VDD}
N 3180 120 3140 120 {lab=IBIAS}
C {lab_pin.sym} 3140 120 0 0 {name=lc2 sig_type=std_logic lab=IBIAS}
N 3220 150 3220 260 {lab=tb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 120 0 0 {name=MT2b l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3460 90 3460 0 {lab=VDD}
N 3460 120 3520 120 {lab=VDD}
C {lab_pin.sym} 3520 120 0 1 {name=lc3 sig_type=std_logic lab=VDD}
N 3420 120 3380 120 {lab=c3}
C {lab_pin.sym} 3380 120 0 0 {name=lc4 sig_type=std_logic lab=c3}
N 3460 150 3460 220 {lab=tb}
N 3460 220 3220 220 {lab=tb}
C {lab_wire.sym} 3400 220 0 0 {name=lw8 sig_type=std_logic lab=tb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 290 0 0 {name=MTCb l=1u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3180 290 3140 290 {lab=pcb}
C {lab_pin.sym} 3140 290 0 0 {name=lc6 sig_type=std_logic lab=pcb}
N 3220 290 3280 290 {lab=VDD}
C {lab_pin.sym} 3280 290 0 1 {name=lc7 sig_type=std_logic lab=VDD}
N 3220 320 3220 440 {lab=gpb}
N 3220 400 3460 400 {lab=gpb}
N 3460 400 3460 440 {lab=gpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 470 0 0 {name=MBPb l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3180 470 3140 470 {lab=vfp}
C {lab_pin.sym} 3140 470 0 0 {name=lc8 sig_type=std_logic lab=vfp}
N 3220 470 3280 470 {lab=VDD}
C {lab_pin.sym} 3280 470 0 1 {name=lc9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 470 0 0 {name=MBNb l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3420 470 3380 470 {lab=vfn}
C {lab_pin.sym} 3380 470 0 0 {name=lc10 sig_type=std_logic lab=vfn}
N 3460 470 3520 470 {lab=VSS}
C {lab_pin.sym} 3520 470 0 1 {name=lc11 sig_type=std_logic lab=VSS}
N 3220 500 3220 660 {lab=gnb}
N 3220 620 3460 620 {lab=gnb}
N 3460 500 3460 620 {lab=gnb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 690 0 0 {name=MNCb l=1u w=18u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3180 690 3140 690 {lab=ncb}
C {lab_pin.sym} 3140 690 0 0 {name=lc12 sig_type=std_logic lab=ncb}
N 3220 690 3280 690 {lab=VSS}
C {lab_pin.sym} 3280 690 0 1 {name=lc13 sig_type=std_logic lab=VSS}
N 3220 720 3220 840 {lab=IN}
N 3020 790 3220 790 {lab=IN}
C {sg13g2_pr/cap_cpara.sym} 3060 830 0 0 {name=CPFb model=cparasitic C=20f spiceprefix=X}
N 3060 790 3060 800 {lab=IN}
N 3060 860 3060 1040 {lab=VSS}
T {wire load:
folding node,
lines to S5} 3070 900 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 870 0 0 {name=MSb l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3180 870 3140 870 {lab=vsn}
C {lab_pin.sym} 3140 870 0 0 {name=lc14 sig_type=std_logic lab=vsn}
N 3220 870 3280 870 {lab=VSS}
C {lab_pin.sym} 3280 870 0 1 {name=lc15 sig_type=std_logic lab=VSS}
N 3220 900 3220 1040 {lab=VSS}
N 3460 400 3860 400 {lab=gpb}
C {lab_wire.sym} 3720 400 0 0 {name=lw9 sig_type=std_logic lab=gpb}
C {sg13g2_pr/cap_cpara.sym} 3620 460 0 0 {name=CPPb model=cparasitic C=10f spiceprefix=X}
N 3620 400 3620 430 {lab=gpb}
N 3620 490 3620 510 {lab=VSS}
N 3620 510 3660 510 {lab=VSS}
C {lab_pin.sym} 3660 510 0 1 {name=lc17 sig_type=std_logic lab=VSS}
T {wire load} 3640 530 0 0 0.25 0.25 {}
N 3460 620 3760 620 {lab=gnb}
C {lab_wire.sym} 3720 620 0 0 {name=lw10 sig_type=std_logic lab=gnb}
C {sg13g2_pr/cap_cpara.sym} 3620 680 0 0 {name=CPNb model=cparasitic C=10f spiceprefix=X}
N 3620 620 3620 650 {lab=gnb}
N 3620 710 3620 1040 {lab=VSS}
T {wire load} 3640 730 0 0 0.25 0.25 {}
N 3760 400 3760 120 {lab=gpb}
N 3760 120 3940 120 {lab=gpb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3960 120 0 0 {name=MPOb l=0.5u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3980 90 3980 0 {lab=VDD}
N 3980 120 4040 120 {lab=VDD}
C {lab_pin.sym} 4040 120 0 1 {name=lc19 sig_type=std_logic lab=VDD}
N 3980 150 3980 840 {lab=OUTP}
N 3980 520 4060 520 {lab=OUTP}
N 3760 620 3760 870 {lab=gnb}
N 3760 870 3940 870 {lab=gnb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3960 870 0 0 {name=MNOb l=0.5u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3980 870 4040 870 {lab=VSS}
C {lab_pin.sym} 4040 870 0 1 {name=lc20 sig_type=std_logic lab=VSS}
N 3980 900 3980 1040 {lab=VSS}
L 4 3770 240 3970 240 {dash=8}
L 4 3970 240 3970 820 {dash=8}
L 4 3970 820 3770 820 {dash=8}
L 4 3770 820 3770 240 {dash=8}
T {Miller caps} 3790 430 0 0 0.4 0.4 {}
T {as side a} 3790 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3860 330 0 0 {name=CMPb model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 3980 260 3860 260 {lab=OUTP}
N 3860 260 3860 300 {lab=OUTP}
N 3860 360 3860 400 {lab=gpb}
C {sg13g2_pr/cap_cmim.sym} 3860 740 0 0 {name=CMNb model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
N 3980 670 3860 670 {lab=OUTP}
N 3860 670 3860 710 {lab=OUTP}
N 3860 770 3860 800 {lab=gnb}
N 3860 800 3760 800 {lab=gnb}
L 4 4280 20 5720 20 {dash=8}
L 4 5720 20 5720 1020 {dash=8}
L 4 5720 1020 4280 1020 {dash=8}
L 4 4280 1020 4280 20 {dash=8}
T {CMFB} 4300 970 0 0 0.5 0.5 {}
N 4340 240 4580 240 {lab=OUTP}
C {lab_pin.sym} 4340 240 0 0 {name=ld1 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 4420 300 0 0 {name=CS1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
N 4420 240 4420 270 {lab=OUTP}
C {sg13g2_pr/rhigh.sym} 4580 300 0 0 {name=RS1 w=1e-6 l=73e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 4580 240 4580 270 {lab=OUTP}
N 4420 330 4420 430 {lab=cms}
N 4580 330 4580 430 {lab=cms}
N 4420 380 4580 380 {lab=cms}
N 4580 380 5200 380 {lab=cms}
C {lab_wire.sym} 4760 380 0 0 {name=lw11 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 4420 460 2 1 {name=CS2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 4580 460 2 1 {name=RS2 w=1e-6 l=73e-6 model=rhigh body=VSS b=0 m=1 spiceprefix=X}
N 4340 520 4580 520 {lab=OUTN}
C {lab_pin.sym} 4340 520 0 0 {name=ld3 sig_type=std_logic lab=OUTN}
N 4420 490 4420 520 {lab=OUTN}
N 4580 490 4580 520 {lab=OUTN}
T {RS1, RS2: 100 kOhm CM sense,
matched: 0.2 % extra load
on 410 Ohm} 4300 580 0 0 0.25 0.25 {}
T {CS1, CS2: 0.2 pF across
each RS: no pole at cms} 4300 660 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 4860 470 0 0 {name=CPS model=cparasitic C=5f spiceprefix=X}
N 4860 380 4860 440 {lab=cms}
N 4860 500 4860 1040 {lab=VSS}
T {wire load} 4880 510 0 0 0.25 0.25 {}
N 5200 380 5200 700 {lab=cms}
N 5200 700 5240 700 {lab=cms}
C {sg13g2_pr/sg13_hv_pmos.sym} 5260 120 0 0 {name=MC3 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5280 90 5280 0 {lab=VDD}
N 5280 120 5340 120 {lab=VDD}
C {lab_pin.sym} 5340 120 0 1 {name=ld4 sig_type=std_logic lab=VDD}
N 5240 120 5220 120 {lab=c3}
N 5220 120 5220 180 {lab=c3}
N 5220 180 5280 180 {lab=c3}
N 5220 120 5180 120 {lab=c3}
C {lab_pin.sym} 5180 120 0 0 {name=ld5 sig_type=std_logic lab=c3}
N 5280 150 5280 670 {lab=c3}
C {sg13g2_pr/sg13_hv_pmos.sym} 5560 120 0 1 {name=MC4 l=2u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5540 90 5540 0 {lab=VDD}
N 5540 120 5480 120 {lab=VDD}
C {lab_pin.sym} 5480 120 0 0 {name=ld6 sig_type=std_logic lab=VDD}
N 5580 120 5600 120 {lab=c4}
N 5600 120 5600 180 {lab=c4}
N 5600 180 5540 180 {lab=c4}
N 5540 150 5540 670 {lab=c4}
C {lab_wire.sym} 5540 450 0 0 {name=lw13 sig_type=std_logic lab=c4}
T {diode loads; MC3 mirrors
the error 1:1 into MT2a/b} 5310 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5260 700 0 0 {name=MC1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5280 700 5340 700 {lab=VSS}
C {lab_pin.sym} 5340 700 0 1 {name=ld8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5560 700 0 1 {name=MC2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5540 700 5480 700 {lab=VSS}
C {lab_pin.sym} 5480 700 0 0 {name=ld9 sig_type=std_logic lab=VSS}
N 5580 700 5640 700 {lab=VCM}
T {error pair, 5 uA each:
gm ~80 uS, CM crossover
~1-2 MHz on 3.2 pF} 5310 560 0 0 0.25 0.25 {}
N 5280 730 5280 760 {lab=ct}
N 5280 760 5540 760 {lab=ct}
N 5540 730 5540 760 {lab=ct}
N 5410 760 5410 830 {lab=ct}
C {lab_wire.sym} 5360 760 0 0 {name=lw12 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_hv_nmos.sym} 5390 860 0 0 {name=MCT l=2u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
N 5370 860 5330 860 {lab=vsn}
C {lab_pin.sym} 5330 860 0 0 {name=ld11 sig_type=std_logic lab=vsn}
N 5410 860 5470 860 {lab=VSS}
C {lab_pin.sym} 5470 860 0 1 {name=ld12 sig_type=std_logic lab=VSS}
N 5410 890 5410 1040 {lab=VSS}
T {tail, 10 uA (2 units)} 5440 920 0 0 0.25 0.25 {}
