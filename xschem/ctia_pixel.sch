v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctia_pixel: CTIA pixel. M1 common-source (gate PD, source VPIX) with M2 pfet load, Cint from PD to CTO,
reset TG (M3, M4) across Cint, CL on CTO for the noise bandwidth, source follower M5 with its row
select M6 in the drain. Light pulls charge out of PD, so CTO rises by Q/Cint.
SEL is kept for the port order of the column; the select pfet M6 is driven by SEL_B alone.} -200 -560 0 0 0.3 0.3 {}
T {M1: W=12 L=3 (36 um2 >= 35 for 1/f) -- W/L=4 puts 1 uA in weak inversion: gm ~18 uS, loop gain ~54 dB, Cgg 73 fF} -100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M1 L=3 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p1 lab=CTO}
C {lab_pin.sym} -20 -100 0 0 {name=p2 lab=PD}
C {lab_pin.sym} 20 -70 0 1 {name=p3 lab=VPIX}
C {lab_pin.sym} 20 -100 0 1 {name=p4 lab=AVSS}
T {M2: W=8 L=4 -- 2 uA from VBP (bias diode W=40 L=4 at 10 uA: 5:1); Vdsat 0.18 V at ss keeps it saturated with CTO at 2.63 V (AVDD 3.0); gm < gm(M1) for noise; 2 uA, not 1, so that the CTIA settles after the reset opens with CL at 3 pF (doc/notes/dark-offset-reset-release.md)} 100 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=M2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=p5 lab=AVDD}
C {lab_pin.sym} 180 -300 0 0 {name=p6 lab=VBP}
C {lab_pin.sym} 220 -270 0 1 {name=p7 lab=CTO}
C {lab_pin.sym} 220 -300 0 1 {name=p8 lab=AVDD}
T {M3: reset nfet W=1 L=0.5 -- passes the low reset levels (ff hot, 1.45 V); small for little injection into Cint} 300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=M3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p9 lab=CTO}
C {lab_pin.sym} 380 -100 0 0 {name=p10 lab=RST}
C {lab_pin.sym} 420 -70 0 1 {name=p11 lab=PD}
C {lab_pin.sym} 420 -100 0 1 {name=p12 lab=AVSS}
T {M4: reset pfet W=2 L=0.5, n-well on CTO -- no body effect, so |Vgs| = reset level > |Vt| at ss cold where the nfet is off;
the well at CTO stays at or above PD and CTO in every phase} 500 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=p13 lab=CTO}
C {lab_pin.sym} 580 -300 0 0 {name=p14 lab=RST_B}
C {lab_pin.sym} 620 -270 0 1 {name=p15 lab=PD}
C {lab_pin.sym} 620 -300 0 1 {name=p16 lab=CTO}
T {Cint: MIM 5.33 x 5.33 um = 60 fF (69 fF at cap high); top plate on PD, bottom plate on the driven CTO} 700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C1 model=cap_mim_m3_1 W=5.33 L=5.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=p17 lab=PD}
C {lab_pin.sym} 800 -70 0 1 {name=p18 lab=CTO}
T {CL: MIM 38.5 x 38.5 um = 3.0 pF -- sets the CTIA noise bandwidth gm1*beta/(4 CL); 3 pF, not 1.5, takes the CTIA term from 315 to 238 uV at OUT (doc/notes/read-noise-margin.md); the reset-level climb at power-up is 1 uA into it} 900 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C2 model=cap_mim_m3_1 W=38.5 L=38.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=p19 lab=CTO}
C {lab_pin.sym} 1000 -270 0 1 {name=p20 lab=AVSS}
T {M5: follower W=20 L=1 nf=2, body on its source (isolated p-well) -- no body effect: gain ~0.97 at 10 uA, gm ~170 uS drives the 2 pF column} 1100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=M5 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=p21 lab=SFD}
C {lab_pin.sym} 1180 -100 0 0 {name=p22 lab=CTO}
C {lab_pin.sym} 1220 -70 0 1 {name=p23 lab=COL}
C {lab_pin.sym} 1220 -100 0 1 {name=p24 lab=COL}
T {M6: row select pfet W=10 L=0.5 in the follower's drain -- on (|Vgs| = AVDD) when SEL_B is low, drops < 50 mV at 10 uA; off, the follower carries no current and leaves COL alone} 1300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -300 0 0 {name=M6 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=p25 lab=AVDD}
C {lab_pin.sym} 1380 -300 0 0 {name=p26 lab=SEL_B}
C {lab_pin.sym} 1420 -270 0 1 {name=p27 lab=SFD}
C {lab_pin.sym} 1420 -300 0 1 {name=p28 lab=AVDD}
C {ipin.sym} -200 -400 0 0 {name=p29 lab=PD}
C {opin.sym} -200 -370 0 0 {name=p30 lab=COL}
C {ipin.sym} -200 -340 0 0 {name=p31 lab=VPIX}
C {ipin.sym} -200 -310 0 0 {name=p32 lab=VBP}
C {ipin.sym} -200 -280 0 0 {name=p33 lab=RST}
C {ipin.sym} -200 -250 0 0 {name=p34 lab=RST_B}
C {ipin.sym} -200 -220 0 0 {name=p35 lab=SEL}
C {ipin.sym} -200 -190 0 0 {name=p36 lab=SEL_B}
C {iopin.sym} -200 -160 0 0 {name=p37 lab=AVDD}
C {iopin.sym} -200 -130 0 0 {name=p38 lab=AVSS}
