v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter: 1.8 V logic (A, DVDD) to AVDD, true Y = A and complement Y_B. Input inverter on DVDD; nfet pull-downs that overpower a cross-coupled pfet pair; AVDD inverters drive the switch gates.} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNI L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MNI: W=1 L=0.5 nf=1 -- input inverter on DVDD: makes the complement gate drive; minimum L; body AVSS, the one p-substrate that every nfet sits in} -100 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 1 {name=l1 lab=a_b}
C {lab_pin.sym} -20 0 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 1 {name=l3 lab=DVSS}
C {lab_pin.sym} 20 0 0 0 1 {name=l4 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPI L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MPI: W=3 L=0.5 nf=1 -- pfet 3x for a balanced input inverter at DVDD 1.62 V, ss -40 C} 200 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 1 {name=l5 lab=DVDD}
C {lab_pin.sym} 280 0 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 320 30 0 0 1 {name=l7 lab=a_b}
C {lab_pin.sym} 320 0 0 0 1 {name=l8 lab=DVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MN1: W=8 L=0.5 nf=2 -- pull-down with only DVDD on its gate: wide and short, to overpower MP1 (W/L 16 vs 0.5)} 500 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 1 {name=l9 lab=qb}
C {lab_pin.sym} 580 0 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 620 30 0 0 1 {name=l11 lab=AVSS}
C {lab_pin.sym} 620 0 0 0 1 {name=l12 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MN2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MN2: W=8 L=0.5 nf=2 -- as MN1, on the complement} 800 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 1 {name=l13 lab=q}
C {lab_pin.sym} 880 0 0 0 0 {name=l14 lab=a_b}
C {lab_pin.sym} 920 30 0 0 1 {name=l15 lab=AVSS}
C {lab_pin.sym} 920 0 0 0 1 {name=l16 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MP1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP1: W=1 L=2 nf=1 -- weak cross-coupled pfet (W/L 0.5): loses to MN1 at DVDD 1.62 V, AVDD 3.6 V} 1100 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 1 {name=l17 lab=AVDD}
C {lab_pin.sym} 1180 0 0 0 0 {name=l18 lab=q}
C {lab_pin.sym} 1220 30 0 0 1 {name=l19 lab=qb}
C {lab_pin.sym} 1220 0 0 0 1 {name=l20 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MP2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP2: W=1 L=2 nf=1 -- as MP1} 1400 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 1 {name=l21 lab=AVDD}
C {lab_pin.sym} 1480 0 0 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 1520 30 0 0 1 {name=l23 lab=q}
C {lab_pin.sym} 1520 0 0 0 1 {name=l24 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MNY L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MNY: W=2 L=0.5 nf=1 -- output inverter: about 1 ns edges into 100 fF of switch gates} -100 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 1 {name=l25 lab=Y}
C {lab_pin.sym} -20 300 0 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 20 330 0 0 1 {name=l27 lab=AVSS}
C {lab_pin.sym} 20 300 0 0 1 {name=l28 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=MPY L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MPY: W=5 L=0.5 nf=1 -- pfet 2.5x the nfet for equal edges} 200 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 270 0 0 1 {name=l29 lab=AVDD}
C {lab_pin.sym} 280 300 0 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 320 330 0 0 1 {name=l31 lab=Y}
C {lab_pin.sym} 320 300 0 0 1 {name=l32 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MNYB L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MNYB: W=2 L=0.5 nf=1 -- complement output inverter, as MNY} 500 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 0 1 {name=l33 lab=Y_B}
C {lab_pin.sym} 580 300 0 0 0 {name=l34 lab=q}
C {lab_pin.sym} 620 330 0 0 1 {name=l35 lab=AVSS}
C {lab_pin.sym} 620 300 0 0 1 {name=l36 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=MPYB L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MPYB: W=5 L=0.5 nf=1 -- as MPY} 800 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 270 0 0 1 {name=l37 lab=AVDD}
C {lab_pin.sym} 880 300 0 0 0 {name=l38 lab=q}
C {lab_pin.sym} 920 330 0 0 1 {name=l39 lab=Y_B}
C {lab_pin.sym} 920 300 0 0 1 {name=l40 lab=AVDD}
C {ipin.sym} -600 0 0 0 {name=p41 lab=A}
C {opin.sym} -600 40 0 0 {name=p42 lab=Y}
C {opin.sym} -600 80 0 0 {name=p43 lab=Y_B}
C {iopin.sym} -600 120 0 0 {name=p44 lab=DVDD}
C {iopin.sym} -600 160 0 0 {name=p45 lab=DVSS}
C {iopin.sym} -600 200 0 0 {name=p46 lab=AVDD}
C {iopin.sym} -600 240 0 0 {name=p47 lab=AVSS}
