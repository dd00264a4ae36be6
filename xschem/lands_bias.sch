v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two mirror stages keep comparator switching off the reference's bias copy} 120 -90 0 0 0.3 0.3 {}
T {10/4, takes the 200 nA copy} -90 290 0 0 0.25 0.25 {}
T {5/4, half the copy, 100 nA} 710 290 0 0 0.25 0.25 {}
T {2.5/4, pbias diode at 40 nA/um} 330 90 0 0 0.25 0.25 {}
T {2.5/4, copies m3,
100 nA into m5} 1060 130 0 0 0.25 0.25 {}
T {10/4, nbias diode at 10 nA/um
for a low tail saturation voltage} 1060 360 0 0 0.25 0.25 {}
N 0 0 1300 0 {}
N 0 440 1300 440 {}
N 190 300 220 300 {}
N 0 220 300 220 {}
N 300 220 300 300 {}
N 220 220 220 270 {}
N 220 330 220 440 {}
N 620 300 650 300 {}
N 260 300 580 300 {}
N 620 330 620 440 {}
N 590 100 620 100 {}
N 620 0 620 70 {}
N 620 130 620 270 {}
N 620 200 700 200 {}
N 700 100 700 200 {}
N 1020 100 1050 100 {}
N 660 100 980 100 {}
N 1020 0 1020 70 {}
N 990 300 1020 300 {}
N 1020 130 1020 270 {}
N 1020 330 1020 440 {}
N 1020 240 1100 240 {}
N 1100 240 1100 300 {}
N 1060 300 1100 300 {}
N 700 200 1400 200 {}
N 1100 240 1400 240 {}
N -300 0 0 0 {}
N -300 440 0 440 {}
N -300 220 -170 220 {}
N -170 100 -170 340 {}
N -130 0 -130 70 {}
N -130 130 -130 310 {}
N -130 370 -130 440 {}
N -130 100 -100 100 {}
N -130 340 -100 340 {}
N 1200 100 1230 100 {}
N 1270 0 1270 70 {}
N 1270 130 1270 200 {}
N 1270 100 1300 100 {}
N 1200 340 1230 340 {}
N 1270 240 1270 310 {}
N 1270 370 1270 440 {}
N 1270 340 1300 340 {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 220 0 0 {name=p20 lab=EN}
C {ipin.sym} 0 220 0 0 {name=p3 lab=IBIAS}
C {opin.sym} 1400 240 0 0 {name=p4 lab=NBIAS}
C {opin.sym} 1400 200 0 0 {name=p5 lab=PBIAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 300 0 1 {name=M1 model=nfet_01v8_lvt spiceprefix=X W=10 L=4 nf=1 mult=1}
C {lab_pin.sym} 190 300 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=M2 model=nfet_01v8_lvt spiceprefix=X W=5 L=4 nf=1 mult=1}
C {lab_pin.sym} 650 300 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 100 0 1 {name=M3 model=pfet_01v8_lvt spiceprefix=X W=2.5 L=4 nf=1 mult=1}
C {lab_pin.sym} 590 100 0 0 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=M4 model=pfet_01v8_lvt spiceprefix=X W=2.5 L=4 nf=1 mult=1}
C {lab_pin.sym} 1050 100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 300 0 1 {name=M5 model=nfet_01v8_lvt spiceprefix=X W=10 L=4 nf=1 mult=1}
C {lab_pin.sym} 990 300 0 0 {name=l5 lab=VSS}
T {0.42/0.5 pair, enb
for the nbias clamp} -90 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -150 100 0 0 {name=MEP model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -150 340 0 0 {name=MEN model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} -100 100 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} -100 340 0 1 {name=l7 lab=VSS}
C {lab_wire.sym} -130 260 0 1 {name=l8 lab=ENB}
T {0.42/0.5, pbias
to vdd while
en is low} 1310 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 100 0 0 {name=MPB model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1200 100 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 1300 100 0 1 {name=l10 lab=VDD}
T {0.42/0.5, nbias
to vss while
en is low} 1310 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 340 0 0 {name=MNB model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1200 340 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 1300 340 0 1 {name=l12 lab=VSS}
