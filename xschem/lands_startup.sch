v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four 0.42/20 in series, a pull-up of about 290 nA at 1.82 V
while kick is high, strong enough to raise kick near 0.9 V at sf cold} 560 60 0 0 0.25 0.25 {}
T {4/1, outruns the pull-up once tap15
is near 60% of its value} 420 330 0 0 0.25 0.25 {}
T {0.42/20, a kick of about 1 uA
with small overshoot} 900 330 0 0 0.25 0.25 {}
N 0 0 1200 0 {}
N 0 440 1200 440 {}
N 320 100 350 100 {}
N 240 100 280 100 {}
N 320 320 350 320 {}
N 0 320 280 320 {}
N 320 350 320 440 {}
N 320 180 320 290 {}
N 320 180 1300 180 {}
N 820 320 850 320 {}
N 700 180 700 320 {}
N 700 320 780 320 {}
N 820 350 820 440 {}
N 820 220 820 290 {}
N 820 220 1300 220 {}
N 1200 0 2700 0 {}
N 1200 440 2700 440 {}
N 1420 260 1480 260 {}
N 1480 100 1480 340 {}
N 1520 0 1520 70 {}
N 1520 130 1520 310 {}
N 1520 370 1520 440 {}
N 1520 100 1550 100 {}
N 1520 340 1550 340 {}
N 1700 100 1730 100 {}
N 1770 0 1770 70 {}
N 1770 130 1770 180 {}
N 1770 100 1800 100 {}
N 1700 340 1730 340 {}
N 1770 260 1770 310 {}
N 1770 370 1770 440 {}
N 1770 340 1800 340 {}
N 1950 100 1980 100 {}
N 2020 100 2050 100 {}
N 2180 220 2230 220 {}
N 2230 100 2230 340 {}
N 2270 0 2270 70 {}
N 2270 130 2270 310 {}
N 2270 370 2270 440 {}
N 2270 100 2300 100 {}
N 2270 340 2300 340 {}
N 2450 100 2480 100 {}
N 2520 0 2520 70 {}
N 2520 130 2520 180 {}
N 2520 100 2550 100 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} 1420 260 0 0 {name=p20 lab=EN}
C {iopin.sym} 1300 220 0 0 {name=p3 lab=PG}
C {ipin.sym} 0 320 0 0 {name=p4 lab=TAP15}
C {opin.sym} 1300 180 0 0 {name=p5 lab=KICK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MU[3:0] model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {lab_pin.sym} 350 100 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 70 0 1 {name=l2 lab=VS,u[2:0]}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=u[2:0],KICK}
C {lab_pin.sym} 240 100 0 0 {name=l4 lab=KB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=MD model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1 mult=1}
C {lab_pin.sym} 350 320 0 1 {name=l5 lab=VSS}
T {0.42/0.5 pair,
enb for the cut
and the hold-down} 1560 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MEP model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 340 0 0 {name=MEN model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1550 100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1550 340 0 1 {name=l21 lab=VSS}
C {lab_wire.sym} 1520 220 0 1 {name=l22 lab=ENB}
T {1/0.5, cuts both pull-ups
while en is low} 1810 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 100 0 0 {name=MS model=pfet_01v8 spiceprefix=X W=1 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1700 100 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 1800 100 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1770 180 0 1 {name=l25 lab=VS}
T {0.42/0.5, holds kick low
while en is low} 1810 360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 340 0 0 {name=MH model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 1700 340 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 1800 340 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1770 260 0 1 {name=l28 lab=KICK}
T {eight 0.42/20 gated by tap15, a weak
pull-up that starts a dead core at dc,
also below 0.8 V, and passes tens of
nA once the core runs} 1960 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MW[7:0] model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {lab_pin.sym} 1950 100 0 0 {name=l29 lab=TAP15}
C {lab_pin.sym} 2050 100 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 2020 70 0 1 {name=l31 lab=VS,w[6:0]}
C {lab_pin.sym} 2020 130 0 1 {name=l32 lab=w[6:0],KICK}
T {skewed 0.42/4 over 2/0.5, a low trip point
so the weak pull-up need only lift
kick that far to latch the strong one on} 2310 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 100 0 0 {name=MIP model=pfet_01v8_lvt spiceprefix=X W=0.42 L=4 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 340 0 0 {name=MIN model=nfet_01v8_lvt spiceprefix=X W=2 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 2180 220 0 0 {name=l33 lab=KICK}
C {lab_pin.sym} 2300 100 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 2300 340 0 1 {name=l35 lab=VSS}
C {lab_wire.sym} 2270 220 0 1 {name=l36 lab=KB}
T {0.42/4 standard-vt, holds the gate line
at vdd while en is low; 0.07 pA off at ff,
1.98 V, 70 C in the gate_switch record} 2560 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=MP model=pfet_01v8 spiceprefix=X W=0.42 L=4 nf=1 mult=1}
C {lab_pin.sym} 2450 100 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 2550 100 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 2520 180 0 1 {name=l39 lab=PG}
C {lab_pin.sym} 320 180 0 0 {name=l6 lab=KICK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 320 0 0 {name=MK model=nfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {lab_pin.sym} 850 320 0 1 {name=l7 lab=VSS}
