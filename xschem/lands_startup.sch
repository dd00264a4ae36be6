v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four 0.42/20 in series, a pull-up of about 290 nA at 1.82 V,
strong enough to raise kick near 0.9 V at sf cold;
gate on vss, because a gate on tap15 would couple the tap to vdd} 560 60 0 0 0.25 0.25 {}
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
C {iopin.sym} 0 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 440 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 520 0 0 {name=p20 lab=EN}
C {iopin.sym} 1300 220 0 0 {name=p3 lab=PG}
C {ipin.sym} 0 320 0 0 {name=p4 lab=TAP15}
C {opin.sym} 1300 180 0 0 {name=p5 lab=KICK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MU[3:0] model=pfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {lab_pin.sym} 350 100 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 70 0 1 {name=l2 lab=VDD,u[2:0]}
C {lab_pin.sym} 320 130 0 1 {name=l3 lab=u[2:0],KICK}
C {lab_pin.sym} 240 100 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=MD model=nfet_01v8_lvt spiceprefix=X W=4 L=1 nf=1 mult=1}
C {lab_pin.sym} 350 320 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 320 180 0 0 {name=l6 lab=KICK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 320 0 0 {name=MK model=nfet_01v8_lvt spiceprefix=X W=0.42 L=20 nf=1 mult=1}
C {lab_pin.sym} 850 320 0 1 {name=l7 lab=VSS}
