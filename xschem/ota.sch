v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: five-transistor OTA of the charge amplifier. nfet pair M1 (INP) / M2 (INN), pfet mirror M3 (diode, on M1) / M4,
nfet tail M5 at 71 uA. OUT rises with INP - INN. INP = VBIAS (1.30 V), INN = SUM.
Bias assumed from the bias block: VBN is the gate of an nfet diode W=10 L=1 nf=5 (2 um fingers) carrying 5 uA,
so the tail M5 (W=100 L=1 nf=50) draws 5 uA x 100/7 = 71 uA from the bias block's diode (W=7 L=1 nf=5).
Open-loop gain (schematic DC sweep, doc/notes/ota-gain-below-60db.md): 53 dB at OUT 0.9 V, 56 dB at 1.6 V, 53 dB at 2.3 V at ss 3.0 V -40 C;
it falls below 60 dB because thick-oxide lambda caps gm/gds: the closed loop's INL from it stays under 2 mV over 1.4 V.} -400 -560 0 0 0.25 0.25 {}
T {M1: W=80 L=2 nf=8 -- gm ~450 uS at 25 uA, ss (moderate inversion, gm/Id ~18); L=2 for gds ~0.35 uS; Cgg ~0.33 pF on SUM} -100 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p1 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=AVSS}
T {M2: W=80 L=2 nf=8 -- matches M1; body at AVSS: its body effect keeps OUT >= VBIAS - Vt ~0.7 V at ff 85 C} 200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p5 lab=OUT}
C {lab_pin.sym} 280 0 0 0 {name=p6 lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=p7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=p8 lab=AVSS}
T {M3: W=40 L=4 nf=4 -- mirror diode; L=4 for gds ~0.45 uS; W=40 keeps Vdsat ~0.28 V at ss} -100 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M3 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p9 lab=AVDD}
C {lab_pin.sym} -20 -300 0 0 {name=p10 lab=d1}
C {lab_pin.sym} 20 -270 0 1 {name=p11 lab=d1}
C {lab_pin.sym} 20 -300 0 1 {name=p12 lab=AVDD}
T {M4: W=40 L=4 nf=4 -- matches M3; Vdsat ~0.28 V lets OUT reach ~2.5 V at ss 3.0 V; mirror pole ~40 MHz} 200 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=M4 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=p13 lab=AVDD}
C {lab_pin.sym} 280 -300 0 0 {name=p14 lab=d1}
C {lab_pin.sym} 320 -270 0 1 {name=p15 lab=OUT}
C {lab_pin.sym} 320 -300 0 1 {name=p16 lab=AVDD}
T {M5: W=100 L=1 nf=50 -- 100/7 x the bias diode (W=7 L=1 nf=5): 71 uA (50 uA in the first cut); Vdsat ~0.08 V, tail node 0.23 V at ss -40 C, VBIAS 1.30} 50 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 300 0 0 {name=M5 L=1 W=100 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=p17 lab=tail}
C {lab_pin.sym} 130 300 0 0 {name=p18 lab=VBN}
C {lab_pin.sym} 170 330 0 1 {name=p19 lab=AVSS}
C {lab_pin.sym} 170 300 0 1 {name=p20 lab=AVSS}
C {ipin.sym} -400 -300 0 0 {name=p21 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p22 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p23 lab=OUT}
C {ipin.sym} -400 -210 0 0 {name=p24 lab=VBN}
C {iopin.sym} -400 -180 0 0 {name=p25 lab=AVDD}
C {iopin.sym} -400 -150 0 0 {name=p26 lab=AVSS}
