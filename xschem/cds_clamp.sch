v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds_clamp: clamp CDS of the column. Cc couples COL to B; the clamp TG (M1, M2) holds B at VCDS while the pixel's
reset level is on the column, then opens: B = VCDS + alpha * (COL - COL at clamp). M3 is the 10 uA column sink.
alpha = Cc / (Cc + C1 + Cp) = 8.27 / (8.27 + 1 + ~0.05) = 0.887 >= 0.88 in x2; in x4 the charge amplifier puts 2 pF of C1 on B:
8.27 / (8.27 + 2 + ~0.05) = 0.80.
The clamp TG's far side vc takes VCDS in x2 (MV2, G4_B high) or VCDS4 in x4 (MV4, G4 high): static mode gates, changed only
in the reset state with the clamp closed, so they switch no charge onto B; their junctions sit on vc, not on B.} -200 -560 0 0 0.3 0.3 {}
T {Cc: four MIM of 32 x 32 um = 2.07 pF each, 8.27 pF in all; two cap_mim_m3_1 under two cap_mim_m3_2, stacked on one footprint.
The stack's middle plate (capm of m3_1 -> via3 -> met4 = bottom plate of m3_2) is B: C1, C2 top (c0) on B, bottom (met3) on COL;
C3, C4 pins swapped: top (c0, met5) on COL, bottom (met4) on B. B sits shielded between COL's plates, and the met3 plate's
substrate capacitance hangs on COL, which the follower drives. COL-to-B capacitance is unchanged.} -100 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=p1 lab=B}
C {lab_pin.sym} 0 -270 0 1 {name=p2 lab=COL}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -300 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 1 {name=p3 lab=B}
C {lab_pin.sym} 200 -270 0 1 {name=p4 lab=COL}
C {sky130_fd_pr/cap_mim_m3_2.sym} 400 -300 0 0 {name=C3 model=cap_mim_m3_2 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=p5 lab=COL}
C {lab_pin.sym} 400 -270 0 1 {name=p6 lab=B}
C {sky130_fd_pr/cap_mim_m3_2.sym} 600 -300 0 0 {name=C4 model=cap_mim_m3_2 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 1 {name=p7 lab=COL}
C {lab_pin.sym} 600 -270 0 1 {name=p8 lab=B}
T {M1: clamp nfet W=2 L=0.5 -- conducts at VCDS 1.088 / VCDS4 1.19 V (Vgs >= 1.8 V at ss); Ron ~5 kohm: tau = 45 ns on 9.3 pF (x4: ~65 ns on 10.3 pF with MV4), settled well inside the 1 us clamp} -100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p9 lab=B}
C {lab_pin.sym} -20 -100 0 0 {name=p10 lab=CLAMP}
C {lab_pin.sym} 20 -70 0 1 {name=p11 lab=vc}
C {lab_pin.sym} 20 -100 0 1 {name=p12 lab=AVSS}
T {M2: clamp pfet W=4 L=0.5 -- twice the nfet's W so its opposite charge offsets part of the nfet's injection; off over B = 1.1-2.0 V} 300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -100 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p13 lab=B}
C {lab_pin.sym} 380 -100 0 0 {name=p14 lab=CLAMP_B}
C {lab_pin.sym} 420 -70 0 1 {name=p15 lab=vc}
C {lab_pin.sym} 420 -100 0 1 {name=p16 lab=AVDD}
T {M3: column sink W=20 L=2 nf=2 -- twice the bias bank's W=10 L=2 diode at 5 uA: 10 uA; Vdsat ~0.12 V, saturated down to COL = 0.45 V;
L=2 keeps its gm (noise into the column) below a third of the follower's} 700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=M3 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=p17 lab=COL}
C {lab_pin.sym} 780 -100 0 0 {name=p18 lab=VBN_COL}
C {lab_pin.sym} 820 -70 0 1 {name=p19 lab=AVSS}
C {lab_pin.sym} 820 -100 0 1 {name=p20 lab=AVSS}
C {iopin.sym} -200 -460 0 0 {name=p21 lab=COL}
C {opin.sym} -200 -430 0 0 {name=p22 lab=B}
C {ipin.sym} -200 -400 0 0 {name=p23 lab=VCDS}
C {ipin.sym} -200 -385 0 0 {name=p29 lab=VCDS4}
C {ipin.sym} -200 -370 0 0 {name=p24 lab=CLAMP}
C {ipin.sym} -200 -340 0 0 {name=p25 lab=CLAMP_B}
C {ipin.sym} -200 -325 0 0 {name=p30 lab=G4}
C {ipin.sym} -200 -318 0 0 {name=p31 lab=G4_B}
C {ipin.sym} -200 -310 0 0 {name=p26 lab=VBN_COL}
C {iopin.sym} -200 -280 0 0 {name=p27 lab=AVDD}
C {iopin.sym} -200 -250 0 0 {name=p28 lab=AVSS}
T {MV2: mode gate nfet W=8 L=0.5 -- x2: vc to VCDS (1.088 V, Vgs ~1.9 V at ss): ~1.2 kohm in series with the clamp TG; nfet alone, a pfet would not conduct at 1.1 V} -100 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MV2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p40 lab=vc}
C {lab_pin.sym} -20 150 0 0 {name=p41 lab=G4_B}
C {lab_pin.sym} 20 180 0 1 {name=p42 lab=VCDS}
C {lab_pin.sym} 20 150 0 1 {name=p43 lab=AVSS}
T {MV4: mode gate nfet W=8 L=0.5 -- x4: vc to VCDS4 (~1.19 V, Vgs ~1.8 V at ss), as MV2} 300 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 150 0 0 {name=MV4 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=p44 lab=vc}
C {lab_pin.sym} 380 150 0 0 {name=p45 lab=G4}
C {lab_pin.sym} 420 180 0 1 {name=p46 lab=VCDS4}
C {lab_pin.sym} 420 150 0 1 {name=p47 lab=AVSS}
