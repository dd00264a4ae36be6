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
T {2.5/4, copies m3, 100 nA into m5} 1110 90 0 0 0.25 0.25 {}
T {10/4, nbias diode at 10 nA/um
for a low tail saturation voltage} 1130 290 0 0 0.25 0.25 {}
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
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 520 0 0 {name=p20 lab=EN}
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
