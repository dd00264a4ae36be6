v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {own inverters and gates, standard nfets for low leakage
l of 1 on every lvt pfet, because short lvt pfets leak when hot} 40 -110 0 0 0.3 0.3 {}
T {0.42/1 refout
inverter} 40 470 0 0 0.25 0.25 {}
T {0.42/1 nand of tm and
refout_b, low to take
sense from atest} 610 450 0 0 0.25 0.25 {}
T {0.42/1 en2 inverter} 820 470 0 0 0.25 0.25 {}
T {0.42/1 nand of tm and
refout, low to put
tap15 on atest} 1250 450 0 0 0.25 0.25 {}
T {0.42/1 en3 inverter} 1460 470 0 0 0.25 0.25 {}
T {1/1 lvt, because a gate at 1.3 V
over 0.45 to 0.66 V still conducts} 140 880 0 0 0.25 0.25 {}
T {1/1, parallel pfet for the upper taps} 300 930 0 0 0.25 0.25 {}
T {in the t switches the middle node sits at vss while off,
so no off device next to sense or tap15
has its gate and source at vdd} 1700 400 0 0 0.3 0.3 {}
T {0.42/1 standard nfet, leaks little
from sense, only gates load this path} 640 880 0 0 0.25 0.25 {}
T {1/1, parallel pfet as in mt1p} 800 930 0 0 0.25 0.25 {}
T {0.42/1 clamp} 1170 995 0 0 0.25 0.25 {}
T {0.42/1 standard nfet, leaks little
from atest in refout mode} 1200 880 0 0 0.25 0.25 {}
T {1/1, as mt4p} 1360 930 0 0 0.25 0.25 {}
T {1/1 lvt, the atest side
of the tap15 switch} 1740 880 0 0 0.25 0.25 {}
T {4/1, the atest side pfet} 1900 930 0 0 0.25 0.25 {}
T {0.42/1 clamp, standard nfet, leaks
little from the path in refout mode} 2270 995 0 0 0.25 0.25 {}
T {0.42/1 standard nfet, leaks little from
tap15, the pfet conducts at 1.3 V} 2300 880 0 0 0.25 0.25 {}
T {10/1, wide, its well at vdd raises the
threshold, 0.35 Mohm at 1.3 V cold
against the 1 Gohm tester load} 2460 930 0 0 0.25 0.25 {}
N 0 0 1600 0 {}
N 0 560 1600 560 {}
N 60 1100 2800 1100 {}
N 200 100 230 100 {}
N 200 400 230 400 {}
N 200 0 200 70 {}
N 200 130 200 370 {}
N 200 430 200 560 {}
N 120 100 160 100 {}
N 120 100 120 400 {}
N 120 400 160 400 {}
N 0 180 120 180 {}
N 200 180 280 180 {}
N 440 100 470 100 {}
N 600 100 630 100 {}
N 600 260 630 260 {}
N 600 400 630 400 {}
N 440 0 440 70 {}
N 600 0 600 70 {}
N 440 130 440 180 {}
N 440 180 600 180 {}
N 600 130 600 230 {}
N 600 290 600 370 {}
N 600 430 600 560 {}
N 360 100 400 100 {}
N 360 100 360 260 {}
N 360 260 560 260 {}
N 540 100 560 100 {}
N 540 40 540 100 {}
N 280 40 540 40 {}
N 280 40 280 400 {}
N 280 400 560 400 {}
N 600 180 720 180 {}
N 800 100 830 100 {}
N 800 400 830 400 {}
N 800 0 800 70 {}
N 800 130 800 370 {}
N 800 430 800 560 {}
N 720 100 760 100 {}
N 720 100 720 400 {}
N 720 400 760 400 {}
N 800 180 860 180 {}
N 1080 100 1110 100 {}
N 1240 100 1270 100 {}
N 1240 260 1270 260 {}
N 1240 400 1270 400 {}
N 1080 0 1080 70 {}
N 1240 0 1240 70 {}
N 1080 130 1080 180 {}
N 1080 180 1240 180 {}
N 1240 130 1240 230 {}
N 1240 290 1240 370 {}
N 1240 430 1240 560 {}
N 1000 100 1040 100 {}
N 1000 100 1000 260 {}
N 1000 260 1200 260 {}
N 1180 100 1200 100 {}
N 1180 40 1180 100 {}
N 920 40 1180 40 {}
N 920 40 920 400 {}
N 920 400 1200 400 {}
N 1240 180 1360 180 {}
N 1440 100 1470 100 {}
N 1440 400 1470 400 {}
N 1440 0 1440 70 {}
N 1440 130 1440 370 {}
N 1440 430 1440 560 {}
N 1360 100 1400 100 {}
N 1360 100 1360 400 {}
N 1360 400 1400 400 {}
N 1440 180 1500 180 {}
N 200 800 230 800 {}
N 370 800 400 800 {}
N 200 740 200 770 {}
N 200 740 400 740 {}
N 400 740 400 770 {}
N 200 830 200 860 {}
N 200 860 400 860 {}
N 400 830 400 860 {}
N 0 740 200 740 {}
N 400 860 520 860 {}
N 520 640 520 860 {}
N 520 640 2900 640 {}
N 700 800 730 800 {}
N 870 800 900 800 {}
N 700 740 700 770 {}
N 700 740 900 740 {}
N 900 740 900 770 {}
N 700 830 700 860 {}
N 700 860 900 860 {}
N 900 830 900 860 {}
N 800 640 800 740 {}
N 900 860 1260 860 {}
N 1080 990 1110 990 {}
N 1080 860 1080 960 {}
N 1080 1020 1080 1100 {}
N 1260 800 1290 800 {}
N 1430 800 1460 800 {}
N 1260 740 1260 770 {}
N 1260 740 1460 740 {}
N 1460 740 1460 770 {}
N 1260 830 1260 860 {}
N 1260 860 1460 860 {}
N 1460 830 1460 860 {}
N 1360 680 1360 740 {}
N 1360 680 2900 680 {}
N 1800 800 1830 800 {}
N 1970 800 2000 800 {}
N 1800 740 1800 770 {}
N 1800 740 2000 740 {}
N 2000 740 2000 770 {}
N 1800 830 1800 860 {}
N 1800 860 2000 860 {}
N 2000 830 2000 860 {}
N 1900 680 1900 740 {}
N 2000 860 2360 860 {}
N 2180 990 2210 990 {}
N 2180 860 2180 960 {}
N 2180 1020 2180 1100 {}
N 2360 800 2390 800 {}
N 2530 800 2560 800 {}
N 2360 740 2360 770 {}
N 2360 740 2560 740 {}
N 2560 740 2560 770 {}
N 2360 830 2360 860 {}
N 2360 860 2560 860 {}
N 2560 830 2560 860 {}
N 2560 740 2900 740 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 560 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 300 0 0 {name=p3 lab=TM}
C {ipin.sym} 0 180 0 0 {name=p4 lab=REFOUT}
C {iopin.sym} 0 740 0 1 {name=p5 lab=DIV}
C {iopin.sym} 2900 680 0 0 {name=p6 lab=ATEST}
C {iopin.sym} 2900 740 0 0 {name=p7 lab=TAP15}
C {opin.sym} 2900 640 0 0 {name=p8 lab=SENSE}
C {lab_pin.sym} 60 1100 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 100 0 0 {name=MRP model=pfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 230 100 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 180 400 0 0 {name=MRN model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 230 400 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 205 180 0 1 {name=l4 lab=REFOUT_B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 100 0 0 {name=MAP1 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 470 100 0 1 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 100 0 0 {name=MAP2 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 630 100 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 260 0 0 {name=MAN1 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 630 260 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 400 0 0 {name=MAN2 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 630 400 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 600 330 0 0 {name=l9 lab=NA}
C {lab_pin.sym} 360 200 0 0 {name=l10 lab=TM}
C {lab_wire.sym} 605 180 0 1 {name=l11 lab=EN2_B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 100 0 0 {name=MIP2 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 830 100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=MIN2 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 830 400 0 1 {name=l13 lab=VSS}
C {lab_wire.sym} 805 180 0 1 {name=l14 lab=EN2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 100 0 0 {name=MBP1 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1110 100 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 100 0 0 {name=MBP2 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1270 100 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1220 260 0 0 {name=MBN1 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1270 260 0 1 {name=l17 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 400 0 0 {name=MBN2 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1270 400 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 1240 330 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 1000 200 0 0 {name=l20 lab=TM}
C {lab_pin.sym} 920 240 0 0 {name=l21 lab=REFOUT}
C {lab_wire.sym} 1245 180 0 1 {name=l22 lab=EN3_B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 100 0 0 {name=MIP3 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1470 100 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1420 400 0 0 {name=MIN3 model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1470 400 0 1 {name=l24 lab=VSS}
C {lab_wire.sym} 1445 180 0 1 {name=l25 lab=EN3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 800 0 0 {name=MT1N model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 230 800 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 800 0 1 {name=MT1P model=pfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 370 800 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 160 800 0 0 {name=l28 lab=EN2_B}
C {lab_pin.sym} 440 800 0 1 {name=l29 lab=EN2}
C {sky130_fd_pr/nfet_01v8.sym} 680 800 0 0 {name=MT4N model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 730 800 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 800 0 1 {name=MT4P model=pfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 870 800 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 660 800 0 0 {name=l32 lab=EN2}
C {lab_pin.sym} 940 800 0 1 {name=l33 lab=EN2_B}
C {lab_wire.sym} 910 860 0 1 {name=l34 lab=MIDA}
C {sky130_fd_pr/nfet_01v8.sym} 1060 990 0 0 {name=MCA model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1110 990 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1040 990 0 0 {name=l36 lab=EN2_B}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MT2N model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1290 800 0 1 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 800 0 1 {name=MT2P model=pfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 1430 800 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l39 lab=EN2}
C {lab_pin.sym} 1500 800 0 1 {name=l40 lab=EN2_B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 800 0 0 {name=MT5N model=nfet_01v8_lvt spiceprefix=X W=1 L=1 nf=1 mult=1}
C {lab_pin.sym} 1830 800 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 800 0 1 {name=MT5P model=pfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1 mult=1}
C {lab_pin.sym} 1970 800 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 1760 800 0 0 {name=l43 lab=EN3}
C {lab_pin.sym} 2040 800 0 1 {name=l44 lab=EN3_B}
C {lab_wire.sym} 2010 860 0 1 {name=l45 lab=MIDB}
C {sky130_fd_pr/nfet_01v8.sym} 2160 990 0 0 {name=MCB model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2210 990 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 2140 990 0 0 {name=l47 lab=EN3_B}
C {sky130_fd_pr/nfet_01v8.sym} 2340 800 0 0 {name=MT3N model=nfet_01v8 spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2390 800 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 800 0 1 {name=MT3P model=pfet_01v8_lvt spiceprefix=X W=10 L=1 nf=1 mult=1}
C {lab_pin.sym} 2530 800 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 2320 800 0 0 {name=l50 lab=EN3}
C {lab_pin.sym} 2600 800 0 1 {name=l51 lab=EN3_B}
