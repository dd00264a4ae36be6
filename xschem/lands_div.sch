v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three equal legs of 30 segments, 1.8 Mohm, 1 uA at 1.82 V
the sense pole sits near 300 khz} 900 -120 0 0 0.3 0.3 {}
T {upper leg, 30 segments,
same size and orientation} 415 80 0 0 0.25 0.25 {}
T {divlow at 35 of 90 segments,
equal to tap 1 at 1.166 V} 415 260 0 0 0.25 0.25 {}
T {middle leg with rn, 30 segments} 415 440 0 0 0.25 0.25 {}
T {lower leg, 0.6 Mohm,
0.69 x 40.8 um segments} 415 620 0 0 0.25 0.25 {}
N 250 90 280 90 {}
N 300 40 300 60 {}
N 300 120 300 140 {}
N 250 270 280 270 {}
N 300 220 300 240 {}
N 300 300 300 320 {}
N 250 450 280 450 {}
N 300 400 300 420 {}
N 300 480 300 500 {}
N 250 630 280 630 {}
N 300 580 300 600 {}
N 300 660 300 680 {}
N 0 -200 800 -200 {}
N 230 -130 260 -130 {}
N 300 -200 300 -160 {}
N 300 -130 330 -130 {}
N 720 -200 720 -160 {}
N 720 -100 720 -40 {}
N 680 -130 680 -10 {}
N 640 -70 680 -70 {}
N 720 -130 750 -130 {}
N 720 -10 750 -10 {}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 800 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 880 0 0 {name=p20 lab=EN}
C {opin.sym} 900 600 0 0 {name=p3 lab=DIV}
C {opin.sym} 900 420 0 0 {name=p4 lab=DIVLOW}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 90 0 0 {name=RU[29:0] model=res_high_po_0p69 spiceprefix=X L=40.8 mult=1}
C {lab_pin.sym} 250 90 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 300 40 0 1 {name=l2 lab=TOP,du[28:0]}
C {lab_pin.sym} 300 140 0 1 {name=l3 lab=du[28:0],MID}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 270 0 0 {name=RN[24:0] model=res_high_po_0p69 spiceprefix=X L=40.8 mult=1}
C {lab_pin.sym} 250 270 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 300 220 0 1 {name=l5 lab=MID,dn[23:0]}
C {lab_pin.sym} 300 320 0 1 {name=l6 lab=dn[23:0],DIVLOW}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 450 0 0 {name=RM[4:0] model=res_high_po_0p69 spiceprefix=X L=40.8 mult=1}
T {40/0.5 standard-vt, four fingers, about 0.25 kohm on at 1.82 V
and 0.7 kohm at 1.3 V, 0 C, against the 1.8 Mohm string} 340 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -130 0 0 {name=MT model=pfet_01v8 spiceprefix=X W=40 L=0.5 nf=4 mult=1}
C {lab_pin.sym} 230 -130 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 330 -130 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 300 -100 0 1 {name=l15 lab=TOP}
T {0.42/0.5 pair, enb for the switch} 760 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -130 0 0 {name=MEP model=pfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -10 0 0 {name=MEN model=nfet_01v8 spiceprefix=X W=0.42 L=0.5 nf=1 mult=1}
C {lab_pin.sym} 640 -70 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 750 -130 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 750 -10 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 720 20 0 1 {name=l19 lab=VSS}
C {lab_wire.sym} 720 -70 0 1 {name=l20 lab=ENB}
C {lab_pin.sym} 250 450 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 300 400 0 1 {name=l8 lab=DIVLOW,dm[3:0]}
C {lab_pin.sym} 300 500 0 1 {name=l9 lab=dm[3:0],DIV}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 630 0 0 {name=RL[29:0] model=res_high_po_0p69 spiceprefix=X L=40.8 mult=1}
C {lab_pin.sym} 250 630 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 300 580 0 1 {name=l11 lab=DIV,dl[28:0]}
C {lab_pin.sym} 300 680 0 1 {name=l12 lab=dl[28:0],VSS}
