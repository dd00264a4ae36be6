v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20/20, 1 uA with vsg under 0.85 V
at sf cold, 400 um2} 390 100 0 0 0.25 0.25 {}
T {one unit, centre of
the 5 x 5 array} 420 690 0 0 0.25 0.25 {}
T {20 units of r2 above the va tap} 515 270 0 0 0.25 0.25 {}
T {75 units of r2 below the va tap} 515 430 0 0 0.25 0.25 {}
T {20/20, matched to m1} 990 100 0 0 0.25 0.25 {}
T {24 units, dvbe 82 mV} 1020 690 0 0 0.25 0.25 {}
T {20 units of r2 above the vb tap} 1115 270 0 0 0.25 0.25 {}
T {75 units of r2 below the vb tap} 1115 430 0 0 0.25 0.25 {}
T {13 units of r1, r2/r1 near 7.3
for zero slope} 1115 590 0 0 0.25 0.25 {}
T {20/20, copy into rref} 1590 100 0 0 0.25 0.25 {}
T {rref, one unit per tap,
13.33 mV at 1 uA} 1715 290 0 0 0.25 0.25 {}
T {rref, units 1 to 34} 1715 460 0 0 0.25 0.25 {}
T {4/20, 200 nA to lands_bias} 2190 100 0 0 0.25 0.25 {}
T {four 8/20 in series, tail bias
100 nA, same density as the loads} 2540 90 0 0 0.25 0.25 {}
T {2/10, tail bias diode} 2200 530 0 0 0.25 0.25 {}
T {2/10, tail 100 nA,
0.15 V across it when hot} 2740 530 0 0 0.25 0.25 {}
T {four 4/20 in series, load
diode, matched to mla} 2700 250 0 0 0.25 0.25 {}
T {four 4/20 in series, load
at mirror density, 320 um2} 3340 90 0 0 0.25 0.25 {}
T {16/10, matched to mna} 2700 390 0 0 0.25 0.25 {}
T {16/10, subthreshold
pair, 160 um2} 3340 390 0 0 0.25 0.25 {}
T {one window pair trips when va rises above vb (current low), the other when vb rises above va (overshoot)
refok is high inside the window, with the supply above the replica comparator's trip and no kick} 40 920 0 0 0.3 0.3 {}
T {4/20, load diode as mdlp} 150 1100 0 0 0.25 0.25 {}
T {4/20, low gm/id load} 740 1100 0 0 0.25 0.25 {}
T {19.2/10, offset well above
the detector's own 1.5 mV sigma} 40 1390 0 0 0.25 0.25 {}
T {16/10, 5 to 6 ratio with mdlb,
about 6.5 mV built-in offset} 760 1390 0 0 0.25 0.25 {}
T {0.5/10, 25 nA tail} 620 1550 0 0 0.25 0.25 {}
T {4/20, as the low side} 1490 1100 0 0 0.25 0.25 {}
T {mdha 16/10 and mdhb 19.2/10,
mirror image of the low side} 1510 1390 0 0 0.25 0.25 {}
T {0.5/10, 25 nA tail} 1370 1550 0 0 0.25 0.25 {}
T {nand of the two window
outputs, 0.84/1 pfets
and 0.42/1 nfets} 2210 1290 0 0 0.25 0.25 {}
T {three-input nor, 1.26/1 pfets
wide for the series stack,
0.42/1 nfets} 2800 1100 0 0 0.25 0.25 {}
N 0 0 3400 0 {}
N 0 820 3400 820 {}
N 60 1000 3300 1000 {}
N 60 1700 3300 1700 {}
N 0 40 2410 40 {}
N 300 110 330 110 {}
N 300 0 300 80 {}
N 260 40 260 110 {}
N 300 730 300 820 {}
N 260 700 260 760 {}
N 260 760 300 760 {}
N 300 140 300 670 {}
N 350 280 380 280 {}
N 400 230 400 250 {}
N 400 310 400 330 {}
N 350 440 380 440 {}
N 400 390 400 410 {}
N 400 470 400 490 {}
N 900 110 930 110 {}
N 900 0 900 80 {}
N 860 40 860 110 {}
N 900 140 900 200 {}
N 900 730 900 820 {}
N 860 700 860 760 {}
N 860 760 900 760 {}
N 900 630 900 670 {}
N 950 280 980 280 {}
N 1000 230 1000 250 {}
N 1000 310 1000 330 {}
N 950 440 980 440 {}
N 1000 390 1000 410 {}
N 1000 470 1000 490 {}
N 950 600 980 600 {}
N 1000 550 1000 570 {}
N 1000 630 1000 650 {}
N 1500 110 1530 110 {}
N 1500 0 1500 80 {}
N 1460 40 1460 110 {}
N 1500 140 1500 200 {}
N 1550 300 1580 300 {}
N 1600 250 1600 270 {}
N 1600 330 1600 350 {}
N 1550 470 1580 470 {}
N 1600 420 1600 440 {}
N 1600 500 1600 520 {}
N 2100 110 2130 110 {}
N 2100 0 2100 80 {}
N 2060 40 2060 110 {}
N 2100 140 2100 200 {}
N 2450 110 2480 110 {}
N 2410 40 2410 110 {}
N 2450 60 2450 80 {}
N 2450 140 2450 160 {}
N 2420 540 2450 540 {}
N 2450 220 2450 510 {}
N 2450 570 2450 820 {}
N 2450 480 2530 480 {}
N 2530 480 2530 540 {}
N 2650 540 2680 540 {}
N 2490 540 2610 540 {}
N 2650 570 2650 820 {}
N 2970 110 3000 110 {}
N 3250 110 3280 110 {}
N 3000 400 3030 400 {}
N 3220 400 3250 400 {}
N 3000 60 3000 80 {}
N 3250 60 3250 80 {}
N 3040 110 3210 110 {}
N 3000 220 3000 370 {}
N 3000 250 3080 250 {}
N 3080 110 3080 250 {}
N 3250 220 3250 370 {}
N 3250 300 3700 300 {}
N 2650 460 2650 510 {}
N 2650 460 3250 460 {}
N 3250 430 3250 460 {}
N 3000 430 3000 460 {}
N 370 1110 400 1110 {}
N 650 1110 680 1110 {}
N 400 1400 430 1400 {}
N 620 1400 650 1400 {}
N 525 1560 555 1560 {}
N 400 1000 400 1080 {}
N 650 1000 650 1080 {}
N 440 1110 610 1110 {}
N 400 1140 400 1370 {}
N 400 1250 520 1250 {}
N 520 1110 520 1250 {}
N 650 1140 650 1370 {}
N 400 1430 400 1460 {}
N 400 1460 650 1460 {}
N 650 1430 650 1460 {}
N 525 1460 525 1530 {}
N 525 1590 525 1700 {}
N 650 1250 740 1250 {}
N 1120 1110 1150 1110 {}
N 1400 1110 1430 1110 {}
N 1150 1400 1180 1400 {}
N 1370 1400 1400 1400 {}
N 1275 1560 1305 1560 {}
N 1150 1000 1150 1080 {}
N 1400 1000 1400 1080 {}
N 1190 1110 1360 1110 {}
N 1150 1140 1150 1370 {}
N 1150 1250 1270 1250 {}
N 1270 1110 1270 1250 {}
N 1400 1140 1400 1370 {}
N 1150 1430 1150 1460 {}
N 1150 1460 1400 1460 {}
N 1400 1430 1400 1460 {}
N 1275 1460 1275 1530 {}
N 1275 1590 1275 1700 {}
N 1960 1110 1990 1110 {}
N 2120 1110 2150 1110 {}
N 2120 1270 2150 1270 {}
N 2120 1400 2150 1400 {}
N 1960 1000 1960 1080 {}
N 2120 1000 2120 1080 {}
N 1960 1140 1960 1190 {}
N 1960 1190 2120 1190 {}
N 2120 1140 2120 1240 {}
N 2120 1300 2120 1370 {}
N 2120 1430 2120 1700 {}
N 1880 1110 1920 1110 {}
N 1880 1110 1880 1270 {}
N 1880 1270 2080 1270 {}
N 2060 1110 2080 1110 {}
N 2060 1040 2060 1110 {}
N 1800 1040 2060 1040 {}
N 1800 1040 1800 1400 {}
N 1800 1400 2080 1400 {}
N 1400 1250 1800 1250 {}
N 2600 1110 2630 1110 {}
N 2570 1230 2600 1230 {}
N 2570 1350 2600 1350 {}
N 2600 1000 2600 1080 {}
N 2600 1140 2600 1200 {}
N 2600 1260 2600 1320 {}
N 2600 1560 2630 1560 {}
N 2880 1560 2910 1560 {}
N 3160 1560 3190 1560 {}
N 2600 1380 2600 1470 {}
N 2600 1470 3700 1470 {}
N 2600 1470 2600 1530 {}
N 2880 1470 2880 1530 {}
N 3160 1470 3160 1530 {}
N 2600 1590 2600 1700 {}
N 2880 1590 2880 1700 {}
N 3160 1590 3160 1700 {}
N 2120 1190 2480 1190 {}
N 2480 1110 2560 1110 {}
N 2480 1110 2480 1560 {}
N 2480 1560 2560 1560 {}
N 1820 1590 1820 1700 {}
N 1820 1560 1850 1560 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 820 0 1 {name=p2 lab=VSS}
C {opin.sym} 3700 300 0 0 {name=p3 lab=EAO}
C {ipin.sym} 0 40 0 0 {name=p4 lab=PG}
C {ipin.sym} 0 1350 0 0 {name=p5 lab=KICK}
C {ipin.sym} 0 1230 0 0 {name=p6 lab=SUPPLYLOW}
C {opin.sym} 3700 200 0 0 {name=p7 lab=IBIAS}
C {opin.sym} 3700 1470 0 0 {name=p8 lab=REFOK}
C {opin.sym} 3700 360 0 0 {name=p9 lab=TAP1}
C {opin.sym} 3700 390 0 0 {name=p10 lab=TAP2}
C {opin.sym} 3700 420 0 0 {name=p11 lab=TAP3}
C {opin.sym} 3700 450 0 0 {name=p12 lab=TAP4}
C {opin.sym} 3700 480 0 0 {name=p13 lab=TAP5}
C {opin.sym} 3700 510 0 0 {name=p14 lab=TAP6}
C {opin.sym} 3700 540 0 0 {name=p15 lab=TAP7}
C {opin.sym} 3700 570 0 0 {name=p16 lab=TAP8}
C {opin.sym} 3700 600 0 0 {name=p17 lab=TAP9}
C {opin.sym} 3700 630 0 0 {name=p18 lab=TAP10}
C {opin.sym} 3700 660 0 0 {name=p19 lab=TAP11}
C {opin.sym} 3700 690 0 0 {name=p20 lab=TAP12}
C {opin.sym} 3700 720 0 0 {name=p21 lab=TAP13}
C {opin.sym} 3700 750 0 0 {name=p22 lab=TAP14}
C {opin.sym} 3700 780 0 0 {name=p23 lab=TAP15}
C {lab_pin.sym} 60 1000 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 60 1700 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 110 0 0 {name=M1 model=pfet_01v8_lvt spiceprefix=X W=20 L=20 nf=1 mult=1}
C {lab_pin.sym} 330 110 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} 280 700 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=1}
C {lab_pin.sym} 300 200 0 0 {name=l4 lab=EA}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 280 0 0 {name=RA2[19:0] model=res_high_po_0p69 spiceprefix=X L=27.2 mult=1}
C {lab_pin.sym} 350 280 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 400 230 0 1 {name=l6 lab=EA,rat[18:0]}
C {lab_pin.sym} 400 330 0 1 {name=l7 lab=rat[18:0],VA}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 440 0 0 {name=RA1[74:0] model=res_high_po_0p69 spiceprefix=X L=27.2 mult=1}
C {lab_pin.sym} 350 440 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 400 390 0 1 {name=l9 lab=VA,ra[73:0]}
C {lab_pin.sym} 400 490 0 1 {name=l10 lab=ra[73:0],VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 110 0 0 {name=M2 model=pfet_01v8_lvt spiceprefix=X W=20 L=20 nf=1 mult=1}
C {lab_pin.sym} 930 110 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 900 200 0 1 {name=l12 lab=EB}
C {sky130_fd_pr/pnp_05v5.sym} 880 700 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 spiceprefix=X m=24}
C {lab_pin.sym} 900 630 0 0 {name=l13 lab=EQ2}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 280 0 0 {name=RB2[19:0] model=res_high_po_0p69 spiceprefix=X L=27.2 mult=1}
C {lab_pin.sym} 950 280 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1000 230 0 1 {name=l15 lab=EB,rbt[18:0]}
C {lab_pin.sym} 1000 330 0 1 {name=l16 lab=rbt[18:0],VB}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 440 0 0 {name=RB1[74:0] model=res_high_po_0p69 spiceprefix=X L=27.2 mult=1}
C {lab_pin.sym} 950 440 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1000 390 0 1 {name=l18 lab=VB,rb[73:0]}
C {lab_pin.sym} 1000 490 0 1 {name=l19 lab=rb[73:0],VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 600 0 0 {name=RC[12:0] model=res_high_po_0p69 spiceprefix=X L=27.2 mult=1}
C {lab_pin.sym} 950 600 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 1000 550 0 1 {name=l21 lab=EB,rc[11:0]}
C {lab_pin.sym} 1000 650 0 1 {name=l22 lab=rc[11:0],EQ2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 110 0 0 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=20 L=20 nf=1 mult=1}
C {lab_pin.sym} 1530 110 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1500 200 0 1 {name=l24 lab=TAP15}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 300 0 0 {name=RR[14:1] model=res_high_po_0p69 spiceprefix=X L=27.2 mult=1}
C {lab_pin.sym} 1550 300 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1600 250 0 1 {name=l26 lab=TAP15,TAP14,TAP13,TAP12,TAP11,TAP10,TAP9,TAP8,TAP7,TAP6,TAP5,TAP4,TAP3,TAP2}
C {lab_pin.sym} 1600 350 0 1 {name=l27 lab=TAP14,TAP13,TAP12,TAP11,TAP10,TAP9,TAP8,TAP7,TAP6,TAP5,TAP4,TAP3,TAP2,TAP1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 470 0 0 {name=RR0[33:0] model=res_high_po_0p69 spiceprefix=X L=27.2 mult=1}
C {lab_pin.sym} 1550 470 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 1600 420 0 1 {name=l29 lab=TAP1,rr[32:0]}
C {lab_pin.sym} 1600 520 0 1 {name=l30 lab=rr[32:0],VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 110 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=4 L=20 nf=1 mult=1}
C {lab_pin.sym} 2130 110 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2100 200 0 1 {name=l32 lab=IBIAS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2430 110 0 0 {name=M5[3:0] model=pfet_01v8_lvt spiceprefix=X W=8 L=20 nf=1 mult=1}
C {lab_pin.sym} 2480 110 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2450 60 0 1 {name=l34 lab=VDD,s5[2:0]}
C {lab_pin.sym} 2450 160 0 1 {name=l35 lab=s5[2:0],KS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2470 540 0 1 {name=M6 model=nfet_01v8_lvt spiceprefix=X W=2 L=10 nf=1 mult=1}
C {lab_pin.sym} 2420 540 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 2450 220 0 1 {name=l37 lab=KS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2630 540 0 0 {name=M7 model=nfet_01v8_lvt spiceprefix=X W=2 L=10 nf=1 mult=1}
C {lab_pin.sym} 2680 540 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3020 110 0 1 {name=MLB[3:0] model=pfet_01v8_lvt spiceprefix=X W=4 L=20 nf=1 mult=1}
C {lab_pin.sym} 2970 110 0 0 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3230 110 0 0 {name=MLA[3:0] model=pfet_01v8_lvt spiceprefix=X W=4 L=20 nf=1 mult=1}
C {lab_pin.sym} 3280 110 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 400 0 0 {name=MNB model=nfet_01v8_lvt spiceprefix=X W=16 L=10 nf=1 mult=1}
C {lab_pin.sym} 3030 400 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3270 400 0 1 {name=MNA model=nfet_01v8_lvt spiceprefix=X W=16 L=10 nf=1 mult=1}
C {lab_pin.sym} 3220 400 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 3000 60 0 1 {name=l43 lab=VDD,lb[2:0]}
C {lab_pin.sym} 3000 140 0 1 {name=l44 lab=lb[2:0],DN}
C {lab_pin.sym} 3250 60 0 1 {name=l45 lab=VDD,la[2:0]}
C {lab_pin.sym} 3250 140 0 0 {name=l46 lab=la[2:0],EAO}
C {lab_pin.sym} 3000 220 0 0 {name=l47 lab=DN}
C {lab_pin.sym} 3250 220 0 1 {name=l48 lab=EAO}
C {lab_wire.sym} 2700 460 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 2960 400 0 0 {name=l50 lab=VB}
C {lab_pin.sym} 3290 400 0 1 {name=l51 lab=VA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1110 0 1 {name=MDLD model=pfet_01v8_lvt spiceprefix=X W=4 L=20 nf=1 mult=1}
C {lab_pin.sym} 370 1110 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 630 1110 0 0 {name=MDLP model=pfet_01v8_lvt spiceprefix=X W=4 L=20 nf=1 mult=1}
C {lab_pin.sym} 680 1110 0 1 {name=l53 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 1400 0 0 {name=MDLB model=nfet_01v8_lvt spiceprefix=X W=19.2 L=10 nf=1 mult=1}
C {lab_pin.sym} 430 1400 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 670 1400 0 1 {name=MDLA model=nfet_01v8_lvt spiceprefix=X W=16 L=10 nf=1 mult=1}
C {lab_pin.sym} 620 1400 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 505 1560 0 0 {name=MDLT model=nfet_01v8_lvt spiceprefix=X W=0.5 L=10 nf=1 mult=1}
C {lab_pin.sym} 555 1560 0 1 {name=l56 lab=VSS}
C {lab_wire.sym} 410 1250 0 1 {name=l57 lab=DLOW}
C {lab_wire.sym} 410 1460 0 1 {name=l58 lab=DTLOW}
C {lab_pin.sym} 485 1560 0 0 {name=l59 lab=KS}
C {lab_pin.sym} 360 1400 0 0 {name=l60 lab=VB}
C {lab_pin.sym} 690 1400 0 1 {name=l61 lab=VA}
C {lab_wire.sym} 660 1250 0 1 {name=l62 lab=OKLOW}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1170 1110 0 1 {name=MDHD model=pfet_01v8_lvt spiceprefix=X W=4 L=20 nf=1 mult=1}
C {lab_pin.sym} 1120 1110 0 0 {name=l63 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 1110 0 0 {name=MDHP model=pfet_01v8_lvt spiceprefix=X W=4 L=20 nf=1 mult=1}
C {lab_pin.sym} 1430 1110 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1130 1400 0 0 {name=MDHB model=nfet_01v8_lvt spiceprefix=X W=19.2 L=10 nf=1 mult=1}
C {lab_pin.sym} 1180 1400 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1420 1400 0 1 {name=MDHA model=nfet_01v8_lvt spiceprefix=X W=16 L=10 nf=1 mult=1}
C {lab_pin.sym} 1370 1400 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1255 1560 0 0 {name=MDHT model=nfet_01v8_lvt spiceprefix=X W=0.5 L=10 nf=1 mult=1}
C {lab_pin.sym} 1305 1560 0 1 {name=l67 lab=VSS}
C {lab_wire.sym} 1160 1250 0 1 {name=l68 lab=DHIGH}
C {lab_wire.sym} 1160 1460 0 1 {name=l69 lab=DTHIGH}
C {lab_pin.sym} 1235 1560 0 0 {name=l70 lab=KS}
C {lab_pin.sym} 1110 1400 0 0 {name=l71 lab=VA}
C {lab_pin.sym} 1440 1400 0 1 {name=l72 lab=VB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 1110 0 0 {name=MGAP model=pfet_01v8_lvt spiceprefix=X W=0.84 L=1 nf=1 mult=1}
C {lab_pin.sym} 1990 1110 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1110 0 0 {name=MGBP model=pfet_01v8_lvt spiceprefix=X W=0.84 L=1 nf=1 mult=1}
C {lab_pin.sym} 2150 1110 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1270 0 0 {name=MGAN model=nfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2150 1270 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1400 0 0 {name=MGBN model=nfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2150 1400 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2120 1335 0 0 {name=l77 lab=GNA}
C {lab_pin.sym} 1880 1190 0 0 {name=l78 lab=OKLOW}
C {lab_wire.sym} 1410 1250 0 1 {name=l79 lab=OKHIGH}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 1110 0 0 {name=MRAP model=pfet_01v8_lvt spiceprefix=X W=1.26 L=1 nf=1 mult=1}
C {lab_pin.sym} 2630 1110 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 1230 0 1 {name=MRBP model=pfet_01v8_lvt spiceprefix=X W=1.26 L=1 nf=1 mult=1}
C {lab_pin.sym} 2570 1230 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 1350 0 1 {name=MRCP model=pfet_01v8_lvt spiceprefix=X W=1.26 L=1 nf=1 mult=1}
C {lab_pin.sym} 2570 1350 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 2600 1170 0 1 {name=l83 lab=RPA}
C {lab_pin.sym} 2600 1290 0 1 {name=l84 lab=RPB}
C {lab_pin.sym} 2640 1230 0 1 {name=l85 lab=SUPPLYLOW}
C {lab_pin.sym} 2640 1350 0 1 {name=l86 lab=KICK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 1560 0 0 {name=MRAN model=nfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2630 1560 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 1560 0 0 {name=MRBN model=nfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2910 1560 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 1560 0 0 {name=MRCN model=nfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 3190 1560 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2840 1560 0 0 {name=l90 lab=SUPPLYLOW}
C {lab_pin.sym} 3120 1560 0 0 {name=l91 lab=KICK}
C {lab_wire.sym} 2130 1190 0 1 {name=l92 lab=WBAD}
T {0.42/1, holds oklow low while supplylow
is high, which includes power-down, so the
nand of the window outputs never sits between
its thresholds with the window's tails off} 1860 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1560 0 0 {name=MSL model=nfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1820 1530 0 1 {name=l93 lab=OKLOW}
C {lab_pin.sym} 1780 1560 0 0 {name=l94 lab=SUPPLYLOW}
C {lab_pin.sym} 1850 1560 0 1 {name=l95 lab=VSS}
