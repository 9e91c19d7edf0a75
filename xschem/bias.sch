v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: mirrors from IBIAS (5 uA flowing in); every output is a diode's gate voltage, and the current is set by the W of the
device at the far end (same L). M0 is the input diode and the column sink's reference (same L=2): VBN_COL is its gate
voltage through the low-pass MR1/C1. M1 and M4 copy M0: M1 feeds the pfet diode M5 (VBP_CMP), which M6 copies into the
nfet diode M2 (VBN_OTA); M4 feeds the pfet diode M8, whose gate reaches VBP through the low-pass MR2/C3.
The low-passes carry no DC current (no error) and keep the bank's noise out of the pixel load and the column sink.
No self-biased loop, so no start-up circuit. Bank current: 5 + 5 + 5 = 15 uA besides IBIAS.} -200 -700 0 0 0.3 0.3 {}
T {M0: input diode W=10 L=2 at 5 uA -- L as the column sink (W=20 L=2: 10 uA); 20 um2 for low 1/f} -100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M0 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p0a lab=IBIAS}
C {lab_pin.sym} -20 -100 0 0 {name=p0b lab=IBIAS}
C {lab_pin.sym} 20 -70 0 1 {name=p0c lab=AVSS}
C {lab_pin.sym} 20 -100 0 1 {name=p0d lab=AVSS}
T {M1: copy of M0 (W=10 L=2): 5 uA into the VBP_CMP diode} 100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -100 0 0 {name=M1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p1a lab=VBP_CMP}
C {lab_pin.sym} 180 -100 0 0 {name=p1b lab=IBIAS}
C {lab_pin.sym} 220 -70 0 1 {name=p1c lab=AVSS}
C {lab_pin.sym} 220 -100 0 1 {name=p1d lab=AVSS}
T {M4: twice M0 (W=20 L=2 nf=2): 10 uA into the VBP diode M8} 300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=M4 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p4a lab=VBPD}
C {lab_pin.sym} 380 -100 0 0 {name=p4b lab=IBIAS}
C {lab_pin.sym} 420 -70 0 1 {name=p4c lab=AVSS}
C {lab_pin.sym} 420 -100 0 1 {name=p4d lab=AVSS}
T {M2: VBN_OTA diode W=7 L=1 nf=5 at 5 uA -- the OTA's tail (W=100 L=1) draws 5 uA x 100/7 = 71 uA: 71, not 50, so that the charge amplifier with its output band limit settles at ss 85 C (crossing ss_hot: 386 -> 297 ns, doc/notes/settling-at-ss-hot.md)} 500 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -100 0 0 {name=M2 L=1 W=7 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=p2a lab=VBN_OTA}
C {lab_pin.sym} 580 -100 0 0 {name=p2b lab=VBN_OTA}
C {lab_pin.sym} 620 -70 0 1 {name=p2c lab=AVSS}
C {lab_pin.sym} 620 -100 0 1 {name=p2d lab=AVSS}
T {MR1: nfet W=0.5 L=10 in triode (gate AVDD), ~150 kohm: with C1 a 200 kHz low-pass from IBIAS to VBN_COL, tau < 1 us at power-up} 700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -100 0 0 {name=MR1 L=10 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=pr1a lab=IBIAS}
C {lab_pin.sym} 780 -100 0 0 {name=pr1b lab=AVDD}
C {lab_pin.sym} 820 -70 0 1 {name=pr1c lab=VBN_COL}
C {lab_pin.sym} 820 -100 0 1 {name=pr1d lab=AVSS}
T {C1, C2: 2 x MIM 35 x 35 um = 5 pF from VBN_COL to AVSS (the sink's source)} 900 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -100 0 0 {name=C1 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 1 {name=pc1a lab=VBN_COL}
C {lab_pin.sym} 1000 -70 0 1 {name=pc1b lab=AVSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C2 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=pc2a lab=VBN_COL}
C {lab_pin.sym} 1200 -70 0 1 {name=pc2b lab=AVSS}
T {M5: VBP_CMP diode pfet W=4 L=1 at 5 uA -- the comparator's tail units (pfet W=4 L=1) draw 5 uA each: two for 10 uA} 100 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -400 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=p5a lab=AVDD}
C {lab_pin.sym} 180 -400 0 0 {name=p5b lab=VBP_CMP}
C {lab_pin.sym} 220 -370 0 1 {name=p5c lab=VBP_CMP}
C {lab_pin.sym} 220 -400 0 1 {name=p5d lab=AVDD}
T {M6: copy of M5 (W=4 L=1): 5 uA into the VBN_OTA diode} 500 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=p6a lab=AVDD}
C {lab_pin.sym} 580 -400 0 0 {name=p6b lab=VBP_CMP}
C {lab_pin.sym} 620 -370 0 1 {name=p6c lab=VBN_OTA}
C {lab_pin.sym} 620 -400 0 1 {name=p6d lab=AVDD}
T {M8: VBP diode pfet W=40 L=4 nf=10 at 10 uA -- five times the pixel load (W=8 L=4): 2 uA; the 5:1 ratio divides this bank's noise current by 5 in the load} 300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 0 0 {name=M8 L=4 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p8a lab=AVDD}
C {lab_pin.sym} 380 -400 0 0 {name=p8b lab=VBPD}
C {lab_pin.sym} 420 -370 0 1 {name=p8c lab=VBPD}
C {lab_pin.sym} 420 -400 0 1 {name=p8d lab=AVDD}
T {MR2: pfet W=1 L=2 in triode (gate AVSS), ~200 kohm: with C3 a 150 kHz low-pass from the diode M8 to VBP} 700 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MR2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=pr2a lab=VBPD}
C {lab_pin.sym} 780 -400 0 0 {name=pr2b lab=AVSS}
C {lab_pin.sym} 820 -370 0 1 {name=pr2c lab=VBP}
C {lab_pin.sym} 820 -400 0 1 {name=pr2d lab=AVDD}
T {C3, C4: 2 x MIM 35 x 35 um = 5 pF from VBP to AVDD (the load's source)} 900 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=C3 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 1 {name=pc3a lab=AVDD}
C {lab_pin.sym} 1000 -370 0 1 {name=pc3b lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C4 model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=pc4a lab=AVDD}
C {lab_pin.sym} 1200 -370 0 1 {name=pc4b lab=VBP}
C {ipin.sym} -200 -600 0 0 {name=p37 lab=IBIAS}
C {opin.sym} -200 -570 0 0 {name=p38 lab=VBP}
C {opin.sym} -200 -540 0 0 {name=p39 lab=VBN_COL}
C {opin.sym} -200 -510 0 0 {name=p40 lab=VBN_OTA}
C {opin.sym} -200 -480 0 0 {name=p41 lab=VBP_CMP}
C {iopin.sym} -200 -450 0 0 {name=p42 lab=AVDD}
C {iopin.sym} -200 -420 0 0 {name=p43 lab=AVSS}
