v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctia_pixel: CTIA pixel. M1 common-source (gate PD, source VPIX) with M2 pfet load, Cint from PD to CTO,
reset TG (M3, M4) across Cint, CL on CTO for the noise bandwidth, source follower M5 with its row
select M6 in the drain. Light pulls charge out of PD, so CTO rises by Q/Cint.
SEL is kept for the port order of the column; the select pfet M6 is driven by SEL_B alone.
Overexposure (doc/notes/overexposure-glint.md): after the reset opens a glint slews CTO at the load's
2 uA into CL while the clamp still holds; the frame's clamp hold is 5 cycles (0.5 us), which M1 in weak
inversion and a low-injection reset settle. MAB holds PD near AVSS once the CTIA saturates.} -200 -660 0 0 0.3 0.3 {}
T {M1: W=24 L=1.5 nf=2 (36 um2 >= 35 for 1/f) -- W/L=16 puts 2 uA in weak inversion: gm/Id 16.4 /V at 85 C (W=12 L=3: 13.3), so the CTIA settles the reset's release with tau 0.28 us at tt (0.37); its 7.6 fF Cgd overlap is feedback, Cint is trimmed for it; gain ~57 dB} -100 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=M1 L=1.5 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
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
T {M3: reset nfet W=0.42 L=0.5 (minimum) -- passes the low levels at power-up; with M4 at W=1 its channel and overlap charge nearly cancel M4's: the release moves CTO by -2.7 / -0.3 / +1.6 mV (ss / tt / ff), not -3.2 / +7.5 / +14.7 as at W=1 / 2} 300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=p9 lab=CTO}
C {lab_pin.sym} 380 -100 0 0 {name=p10 lab=RST}
C {lab_pin.sym} 420 -70 0 1 {name=p11 lab=PD}
C {lab_pin.sym} 420 -100 0 1 {name=p12 lab=AVSS}
T {M4: reset pfet W=1 L=0.5, n-well on CTO -- no body effect, so |Vgs| = reset level > |Vt| at ss cold where the nfet is off
(Ron ~35 kohm there); the well at CTO stays at or above PD in every phase} 500 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=p13 lab=CTO}
C {lab_pin.sym} 580 -300 0 0 {name=p14 lab=RST_B}
C {lab_pin.sym} 620 -270 0 1 {name=p15 lab=PD}
C {lab_pin.sym} 620 -300 0 1 {name=p16 lab=CTO}
T {Cint: MIM 5.19 x 5.19 um = 57 fF (66 fF at cap high); with M1's Cgd overlap it gives the gain of the first cut (60 fF and W=12); top plate on PD, bottom plate on the driven CTO} 700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C1 model=cap_mim_m3_1 W=5.19 L=5.19 MF=1 spiceprefix=X}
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
T {MAB: anti-blooming nfet W=0.42 L=0.5, drain AVDD, gate VAB, source PD -- off while PD sits at the reset level (Vgs - Vt < -1.3 V with its body effect); once the CTIA saturates and light pulls PD down, it feeds the photocurrent from AVDD: PD stays above +0.1 V at 1 uA (-0.66 V without it), so no junction on PD forward-biases and M3 stays off. Minimum W: its source junction on PD leaks ~80 fA at 85 C, as much as M3's (W=4.2 leaked 0.6 pA, 18 mV at OUT over 1 ms)} 1500 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -100 0 0 {name=MAB L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=pa60 lab=AVDD}
C {lab_pin.sym} 1580 -100 0 0 {name=pb60 lab=VAB}
C {lab_pin.sym} 1620 -70 0 1 {name=pc60 lab=PD}
C {lab_pin.sym} 1620 -100 0 1 {name=pd60 lab=AVSS}
T {MDA: nfet diode W=0.42 L=8 at MPA's ~50 nA -- VAB = its Vgs, about Vt + 0.1 V: MAB (W/L 16x MDA's) carries ~1 uA near PD = 0 and tracks MDA's threshold over corners} 1700 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -100 0 0 {name=MDA L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=pa61 lab=VAB}
C {lab_pin.sym} 1780 -100 0 0 {name=pb61 lab=VAB}
C {lab_pin.sym} 1820 -70 0 1 {name=pc61 lab=AVSS}
C {lab_pin.sym} 1820 -100 0 1 {name=pd61 lab=AVSS}
T {MPA: pfet W=0.42 L=8 from VBP -- 1/38 of M2's W/L: ~50 nA, the anti-blooming bias's whole cost} 1700 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MPA L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=pa62 lab=AVDD}
C {lab_pin.sym} 1780 -300 0 0 {name=pb62 lab=VBP}
C {lab_pin.sym} 1820 -270 0 1 {name=pc62 lab=VAB}
C {lab_pin.sym} 1820 -300 0 1 {name=pd62 lab=AVDD}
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
