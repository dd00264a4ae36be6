v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1/20, load diode on the inm side,
gm/id near 11} 60 80 0 0 0.25 0.25 {}
T {1/20, matched to m3} 800 80 0 0 0.25 0.25 {}
T {8/1.25, matched to m1} 130 420 0 0 0.25 0.25 {}
T {8/1.25, w/l 6.4 for tail headroom at tap 1, cold
10 um2, because fifteen gates of 20 um2
slow the sense pole to 190 khz
two fingers halve the drain on ota} 830 340 0 0 0.25 0.25 {}
T {10/4, tail 100 nA at the nbias diode's
10 nA/um, low saturation voltage} 640 510 0 0 0.25 0.25 {}
T {8/4, starve 320 nA,
over three times m9} 1350 80 0 0 0.25 0.25 {}
T {0.42/4, at the load's density with m9's 100 nA
it trips at the balanced ota output,
short for a small gate on ota} 1350 210 0 0 0.25 0.25 {}
T {0.42/1, switch, its current set by m9} 1350 370 0 0 0.25 0.25 {}
T {10/4, starve 100 nA, loses to m6} 1350 510 0 0 0.25 0.25 {}
T {5/4, second starved stage, so no
plain gate sees a slow edge} 1850 80 0 0 0.25 0.25 {}
T {0.42/2, switch, its current set by m10} 1850 220 0 0 0.25 0.25 {}
T {0.42/0.5, switch, its current set by m13} 1850 370 0 0 0.25 0.25 {}
T {10/4, as m9} 1850 510 0 0 0.25 0.25 {}
T {0.42/1, l of 1 or more,
short lvt pfets
leak when hot} 2350 210 0 0 0.25 0.25 {}
T {0.42/0.5, output inverter} 2350 370 0 0 0.25 0.25 {}
N 0 0 2520 0 {}
N 0 640 2520 640 {}
N 370 90 400 90 {}
N 700 90 730 90 {}
N 400 380 430 380 {}
N 670 380 700 380 {}
N 550 520 580 520 {}
N 400 0 400 60 {}
N 700 0 700 60 {}
N 440 90 660 90 {}
N 400 120 400 350 {}
N 400 170 500 170 {}
N 500 90 500 170 {}
N 700 120 700 350 {}
N 400 410 400 440 {}
N 400 440 700 440 {}
N 700 410 700 440 {}
N 550 440 550 490 {}
N 550 550 550 640 {}
N 0 380 360 380 {}
N 0 520 510 520 {}
N 0 590 800 590 {}
N 800 380 800 590 {}
N 740 380 800 380 {}
N 1260 90 1290 90 {}
N 1260 230 1290 230 {}
N 1260 380 1290 380 {}
N 1260 520 1290 520 {}
N 1260 0 1260 60 {}
N 1260 120 1260 200 {}
N 1260 260 1260 350 {}
N 1260 410 1260 490 {}
N 1260 550 1260 640 {}
N 700 305 1180 305 {}
N 1180 230 1220 230 {}
N 1180 230 1180 380 {}
N 1180 380 1220 380 {}
N 1180 90 1220 90 {}
N 1180 520 1220 520 {}
N 1760 90 1790 90 {}
N 1760 230 1790 230 {}
N 1760 380 1790 380 {}
N 1760 520 1790 520 {}
N 1760 0 1760 60 {}
N 1760 120 1760 200 {}
N 1760 260 1760 350 {}
N 1760 410 1760 490 {}
N 1760 550 1760 640 {}
N 1260 305 1680 305 {}
N 1680 230 1720 230 {}
N 1680 230 1680 380 {}
N 1680 380 1720 380 {}
N 1680 90 1720 90 {}
N 1680 520 1720 520 {}
N 2260 230 2290 230 {}
N 2260 380 2290 380 {}
N 2260 0 2260 200 {}
N 2260 260 2260 350 {}
N 2260 410 2260 640 {}
N 1760 305 2180 305 {}
N 2180 230 2220 230 {}
N 2180 230 2180 380 {}
N 2180 380 2220 380 {}
N 2260 305 2640 305 {}
N 2050 480 2080 480 {}
N 2120 305 2120 450 {}
N 2120 510 2120 640 {}
N 2120 480 2150 480 {}
N 2520 0 2900 0 {}
N 2520 640 2900 640 {}
N 2720 305 2760 305 {}
N 2760 130 2760 480 {}
N 2800 0 2800 100 {}
N 2800 160 2800 450 {}
N 2800 510 2800 640 {}
N 2800 130 2830 130 {}
N 2800 480 2830 480 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 640 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 720 0 0 {name=p20 lab=EN}
C {ipin.sym} 0 590 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 380 0 0 {name=p4 lab=INM}
C {ipin.sym} 0 520 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} 0 160 0 0 {name=p6 lab=PBIAS}
C {opin.sym} 2640 305 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 90 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=1 L=20 nf=1 mult=1}
C {lab_pin.sym} 370 90 0 0 {name=l1 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 90 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=1 L=20 nf=1 mult=1}
C {lab_pin.sym} 730 90 0 1 {name=l2 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 380 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=8 L=1.25 nf=2 mult=1}
C {lab_pin.sym} 430 380 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 380 0 1 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=8 L=1.25 nf=2 mult=1}
C {lab_pin.sym} 670 380 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 530 520 0 0 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=10 L=4 nf=1 mult=1}
C {lab_pin.sym} 580 520 0 1 {name=l5 lab=VSS}
C {lab_wire.sym} 420 170 0 1 {name=l6 lab=LOAD}
C {lab_wire.sym} 580 440 0 1 {name=l7 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 90 0 0 {name=M6 model=pfet_01v8_lvt spiceprefix=X W=8 L=4 nf=1 mult=1}
C {lab_pin.sym} 1290 90 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 230 0 0 {name=M7 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=4 nf=1 mult=1}
C {lab_pin.sym} 1290 230 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 380 0 0 {name=M8 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 1290 380 0 1 {name=l10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 520 0 0 {name=M9 model=nfet_01v8_lvt spiceprefix=X W=10 L=4 nf=1 mult=1}
C {lab_pin.sym} 1290 520 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 900 305 0 1 {name=l12 lab=OTA}
C {lab_pin.sym} 1180 90 0 0 {name=l13 lab=PBIAS}
C {lab_pin.sym} 1180 520 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 1260 160 0 0 {name=l15 lab=STARVE_P}
C {lab_pin.sym} 1260 450 0 0 {name=l16 lab=STARVE_N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 90 0 0 {name=M10 model=pfet_01v8_lvt spiceprefix=X W=5 L=4 nf=1 mult=1}
C {lab_pin.sym} 1790 90 0 1 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 230 0 0 {name=M11 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=2 nf=1 mult=1}
C {lab_pin.sym} 1790 230 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 380 0 0 {name=M12 model=nfet_01v8_lvt spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1790 380 0 1 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 520 0 0 {name=M13 model=nfet_01v8_lvt spiceprefix=X W=10 L=4 nf=1 mult=1}
C {lab_pin.sym} 1790 520 0 1 {name=l20 lab=VSS}
C {lab_wire.sym} 1400 305 0 1 {name=l21 lab=STAGE}
C {lab_pin.sym} 1680 90 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 1680 520 0 0 {name=l23 lab=NBIAS}
C {lab_pin.sym} 1760 160 0 0 {name=l24 lab=DRIVE_P}
C {lab_pin.sym} 1760 450 0 0 {name=l25 lab=DRIVE_N}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 230 0 0 {name=M14 model=pfet_01v8_lvt spiceprefix=X W=0.42 L=1 nf=1 mult=1}
C {lab_pin.sym} 2290 230 0 1 {name=l26 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 380 0 0 {name=M15 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2290 380 0 1 {name=l27 lab=VSS}
C {lab_wire.sym} 1900 305 0 1 {name=l28 lab=DRIVE}
T {0.42/0.5, drive to vss while en is low,
so m14 holds out high alone and
supplylow clamps the window in lands_ref} 2130 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=M16 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2050 480 0 0 {name=l29 lab=ENB}
C {lab_pin.sym} 2150 480 0 1 {name=l30 lab=VSS}
T {0.42/0.5 pair, enb} 2840 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 130 0 0 {name=M17 model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2780 480 0 0 {name=M18 model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2720 305 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 2830 130 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 2830 480 0 1 {name=l33 lab=VSS}
C {lab_wire.sym} 2800 305 0 1 {name=l34 lab=ENB}
