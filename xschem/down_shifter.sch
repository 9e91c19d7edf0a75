v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {down_shifter: AVDD-level decision A to DVDD logic, Y = A. Two thick-oxide inverters on DVDD; the first takes the AVDD swing on its gates (g5v0d10v5 oxide), its pfet stays off above DVDD.} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MN1: W=1 L=0.5 nf=1 -- first inverter, minimum size: the comparator output drives only this} -100 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 1 {name=l1 lab=a_b}
C {lab_pin.sym} -20 0 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 1 {name=l3 lab=DVSS}
C {lab_pin.sym} 20 0 0 0 1 {name=l4 lab=DVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP1: W=2 L=0.5 nf=1 -- pfet 2x the nfet, threshold near DVDD/2} 200 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 1 {name=l5 lab=DVDD}
C {lab_pin.sym} 280 0 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 320 30 0 0 1 {name=l7 lab=a_b}
C {lab_pin.sym} 320 0 0 0 1 {name=l8 lab=DVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MN2: W=2 L=0.5 nf=1 -- second inverter: drives the logic input cell and its wire} 500 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 1 {name=l9 lab=Y}
C {lab_pin.sym} 580 0 0 0 0 {name=l10 lab=a_b}
C {lab_pin.sym} 620 30 0 0 1 {name=l11 lab=DVSS}
C {lab_pin.sym} 620 0 0 0 1 {name=l12 lab=DVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MP2: W=4 L=0.5 nf=1 -- pfet 2x the nfet} 800 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 1 {name=l13 lab=DVDD}
C {lab_pin.sym} 880 0 0 0 0 {name=l14 lab=a_b}
C {lab_pin.sym} 920 30 0 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 920 0 0 0 1 {name=l16 lab=DVDD}
C {ipin.sym} -600 0 0 0 {name=p17 lab=A}
C {opin.sym} -600 40 0 0 {name=p18 lab=Y}
C {iopin.sym} -600 80 0 0 {name=p19 lab=AVDD}
C {iopin.sym} -600 120 0 0 {name=p20 lab=AVSS}
C {iopin.sym} -600 160 0 0 {name=p21 lab=DVDD}
C {iopin.sym} -600 200 0 0 {name=p22 lab=DVSS}
