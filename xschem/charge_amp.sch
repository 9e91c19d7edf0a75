v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_amp: switched-capacitor charge amplifier, OUT = VBIAS + (C1/C2)(V1 - VBIAS), C1/C2 = 2 (x2) or 4 (x4).
Reset: S1 and S3 closed -- C1 tracks B (= V1) against SUM, which the OTA holds at VBIAS + its offset.
Amplify: S3 opens first (bottom-plate sampling: SUM keeps its charge), then S1, then S2 puts C1's left plate on VBIAS;
C1's charge moves onto C2. Dark: V1 = VCDS = (VREF + VBIAS)/2 gives OUT = VREF = 0.9 V.
C1 and C2 are 4 and 2 identical MIM units (W=L=11 um, 0.249 pF each), so C1/C2 holds at every MIM corner;
their top plates (c0) face SUM, the bottom plates (m3, with the substrate parasitic) face driven nets.
Gain x4 (G4 high, G4_B low; static, changed only in the reset state): a second bank C1x of four more units joins C1's
bottom plate c1l through MG2, so S1 and S2 switch 8 units against the same C2: the trim step at OUT and S3's injection
stay as in x2. In x2 MG1 ties C1x's bottom plate to SUM: C1x is shorted and does not load SUM (beta, settling, noise
and phase margin as without it). In x4 beta falls from ~0.24 to ~0.17; CL is switched out (MCL opens its AVSS
plate, MCX ties that plate to OUT, so no floating plate) and the x4 transfer settles faster than x2's.
Switches are transmission gates at L=0.5 with nf=1 (small junctions); nfets' bodies at AVSS, pfets' at AVDD.
The trim_dac's plates share SUM outside this cell.
Measured (settle and trim benches, schematic): gain 1.90 at ss, not 2.00 -- the OTA's M2 gate-drain overlap (~26 fF)
sits across C2 and the loop gain is finite; dark OUT is 27..44 mV above VREF before trim (doc/notes/charge-amp-gain-deficit.md).
x4: doc/notes/charge-amp-x4.md.} -600 -760 0 0 0.25 0.25 {}
T {ota1: INP = VBIAS, INN = SUM; tail from VBN_OTA (see ota.sch for the bias diode it assumes)} -100 -500 0 0 0.2 0.2 {}
C {xschem/ota.sym} 0 -350 0 0 {name=ota1 spiceprefix=X}
C {lab_pin.sym} -100 -390 0 0 {name=p1 lab=VBIAS}
C {lab_pin.sym} -100 -310 0 0 {name=p2 lab=SUM}
C {lab_pin.sym} 120 -350 0 1 {name=p3 lab=OUT}
C {lab_pin.sym} -40 -450 0 0 {name=p4 lab=VBN_OTA}
C {lab_pin.sym} 0 -450 0 1 {name=p5 lab=AVDD}
C {lab_pin.sym} 0 -250 0 1 {name=p6 lab=AVSS}
T {C1a: W=L=11 -- C1 unit 0.249 pF (2 fF/um2 x 11.15 um square); four make C1 = 0.994 pF} 300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -350 0 0 {name=C1a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -380 0 1 {name=p7 lab=SUM}
C {lab_pin.sym} 400 -320 0 1 {name=p8 lab=c1l}
T {C1b: W=L=11 -- C1 unit, as C1a} 500 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -350 0 0 {name=C1b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -380 0 1 {name=p9 lab=SUM}
C {lab_pin.sym} 600 -320 0 1 {name=p10 lab=c1l}
T {C1c: W=L=11 -- C1 unit, as C1a} 700 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -350 0 0 {name=C1c model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -380 0 1 {name=p11 lab=SUM}
C {lab_pin.sym} 800 -320 0 1 {name=p12 lab=c1l}
T {C1d: W=L=11 -- C1 unit, as C1a} 900 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -350 0 0 {name=C1d model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -380 0 1 {name=p13 lab=SUM}
C {lab_pin.sym} 1000 -320 0 1 {name=p14 lab=c1l}
T {C2a: W=L=11 -- C2 unit, the same as C1's; two make C2 = 0.497 pF, C1/C2 = 2 by count} 1100 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -350 0 0 {name=C2a model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -380 0 1 {name=p15 lab=SUM}
C {lab_pin.sym} 1200 -320 0 1 {name=p16 lab=OUT}
T {C2b: W=L=11 -- C2 unit, as C2a} 1300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -350 0 0 {name=C2b model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -380 0 1 {name=p17 lab=SUM}
C {lab_pin.sym} 1400 -320 0 1 {name=p18 lab=OUT}
T {MS1N: W=4 L=0.5 nf=1 -- S1 B -> C1: passes B 1.1..1.6 V; Ron only sets C1's tracking in reset (us)} 300 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MS1N L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p19 lab=B}
C {lab_pin.sym} 380 0 0 0 {name=p20 lab=S1}
C {lab_pin.sym} 420 30 0 1 {name=p21 lab=c1l}
C {lab_pin.sym} 420 0 0 1 {name=p22 lab=AVSS}
T {MS1P: W=8 L=0.5 nf=1 -- S1: passes B up to 2.0 V where the nfet is off (|Vt| ~1.3 V with its well at AVDD)} 600 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=MS1P L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=p23 lab=c1l}
C {lab_pin.sym} 680 0 0 0 {name=p24 lab=S1_B}
C {lab_pin.sym} 720 30 0 1 {name=p25 lab=B}
C {lab_pin.sym} 720 0 0 1 {name=p26 lab=AVDD}
T {MS2N: W=6 L=0.5 nf=1 -- S2 C1 -> VBIAS at 1.30 V: ~0.85 kohm at ss, 0.85 ns with C1, small in the settling budget} 900 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MS2N L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p27 lab=c1l}
C {lab_pin.sym} 980 0 0 0 {name=p28 lab=S2}
C {lab_pin.sym} 1020 30 0 1 {name=p29 lab=VBIAS}
C {lab_pin.sym} 1020 0 0 1 {name=p30 lab=AVSS}
T {MS2P: W=6 L=0.5 nf=1 -- S2: helps when VBIAS is high (ff); balances the nfet's feedthrough} 1200 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MS2P L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=p31 lab=VBIAS}
C {lab_pin.sym} 1280 0 0 0 {name=p32 lab=S2_B}
C {lab_pin.sym} 1320 30 0 1 {name=p33 lab=c1l}
C {lab_pin.sym} 1320 0 0 1 {name=p34 lab=AVDD}
T {MS3N: W=6 L=0.5 nf=1 -- S3 OUT <-> SUM: ~0.85 kohm at ss keeps its pole with SUM's 1.5 pF far above the reset loop's 20 MHz (PM)} 300 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MS3N L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p35 lab=OUT}
C {lab_pin.sym} 380 300 0 0 {name=p36 lab=S3}
C {lab_pin.sym} 420 330 0 1 {name=p37 lab=SUM}
C {lab_pin.sym} 420 300 0 1 {name=p38 lab=AVSS}
T {MS3P: W=6 L=0.5 nf=1 -- S3: same W as the nfet so their overlap feedthrough onto SUM cancels; net injection moves OUT by ~+6 mV at tt} 600 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 300 0 0 {name=MS3P L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=p39 lab=SUM}
C {lab_pin.sym} 680 300 0 0 {name=p40 lab=S3_B}
C {lab_pin.sym} 720 330 0 1 {name=p41 lab=OUT}
C {lab_pin.sym} 720 300 0 1 {name=p42 lab=AVDD}
C {iopin.sym} -600 -300 0 0 {name=p43 lab=B}
C {iopin.sym} -600 -270 0 0 {name=p44 lab=SUM}
C {opin.sym} -600 -240 0 0 {name=p45 lab=OUT}
C {ipin.sym} -600 -210 0 0 {name=p46 lab=VBIAS}
C {ipin.sym} -600 -180 0 0 {name=p47 lab=VBN_OTA}
C {ipin.sym} -600 -150 0 0 {name=p48 lab=S1}
C {ipin.sym} -600 -120 0 0 {name=p49 lab=S1_B}
C {ipin.sym} -600 -90 0 0 {name=p50 lab=S2}
C {ipin.sym} -600 -60 0 0 {name=p51 lab=S2_B}
C {ipin.sym} -600 -30 0 0 {name=p52 lab=S3}
C {ipin.sym} -600 0 0 0 {name=p53 lab=S3_B}
C {ipin.sym} -600 30 0 0 {name=p56 lab=G4}
C {ipin.sym} -600 60 0 0 {name=p57 lab=G4_B}
C {iopin.sym} -600 90 0 0 {name=p54 lab=AVDD}
C {iopin.sym} -600 120 0 0 {name=p55 lab=AVSS}
T {CL: W=L=27 -- 1.47 pF MIM from OUT to AVSS, the output's band limit: it lowers the OTA noise frozen on SUM as S3 opens and the noise of the transfer (OTA term 329 -> 258 uV at OUT, doc/notes/read-noise-margin.md); settling at ss 152 -> 269 ns of the 400 allowed. Top plate on OUT, bottom plate (substrate side) cll on AVSS through MCL in x2} 1500 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -350 0 0 {name=CL model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -380 0 1 {name=p90 lab=OUT}
C {lab_pin.sym} 1600 -320 0 1 {name=p91 lab=cll}
T {C1xa: W=L=11 -- x4 bank C1x, a C1 unit; four make 0.994 pF, C1 + C1x = 8 units = 4 C2} 300 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -550 0 0 {name=C1xa model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -580 0 1 {name=p100 lab=SUM}
C {lab_pin.sym} 400 -520 0 1 {name=p101 lab=c1x}
T {C1xb: W=L=11 -- x4 bank, as C1xa} 500 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -550 0 0 {name=C1xb model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -580 0 1 {name=p102 lab=SUM}
C {lab_pin.sym} 600 -520 0 1 {name=p103 lab=c1x}
T {C1xc: W=L=11 -- x4 bank, as C1xa} 700 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -550 0 0 {name=C1xc model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -580 0 1 {name=p104 lab=SUM}
C {lab_pin.sym} 800 -520 0 1 {name=p105 lab=c1x}
T {C1xd: W=L=11 -- x4 bank, as C1xa} 900 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -550 0 0 {name=C1xd model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -580 0 1 {name=p106 lab=SUM}
C {lab_pin.sym} 1000 -520 0 1 {name=p107 lab=c1x}
T {MG1N: W=2 L=0.5 nf=1 -- x2: ties c1x to SUM (C1x shorted). c1x sits at SUM ~1.3 V, where the nfet conducts; it carries no current but the plate parasitic's, so small: little junction on SUM in x4} 800 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MG1N L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=p110 lab=c1x}
C {lab_pin.sym} 880 300 0 0 {name=p111 lab=G4_B}
C {lab_pin.sym} 920 330 0 1 {name=p112 lab=SUM}
C {lab_pin.sym} 920 300 0 1 {name=p113 lab=AVSS}
T {MG2N: W=4 L=0.5 nf=1 -- x4: joins c1x to c1l, in series with S1 (reset, B 1.1..1.6 V) and S2 (transfer): ~1.5 kohm at VBIAS with C1x: 1.5 ns in the transfer} 1100 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MG2N L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p114 lab=c1x}
C {lab_pin.sym} 1180 300 0 0 {name=p115 lab=G4}
C {lab_pin.sym} 1220 330 0 1 {name=p116 lab=c1l}
C {lab_pin.sym} 1220 300 0 1 {name=p117 lab=AVSS}
T {MG2P: W=4 L=0.5 nf=1 -- x4: passes B up to 2.0 V where the nfet is off; only C1x's tracking in reset (us) goes through it} 1400 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 300 0 0 {name=MG2P L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=p118 lab=c1l}
C {lab_pin.sym} 1480 300 0 0 {name=p119 lab=G4_B}
C {lab_pin.sym} 1520 330 0 1 {name=p120 lab=c1x}
C {lab_pin.sym} 1520 300 0 1 {name=p121 lab=AVDD}
T {MCL: W=20 L=0.5 nf=2 -- x2: CL bottom plate cll to AVSS at Vgs = AVDD: ~0.2 kohm, its zero with CL ~0.5 GHz, far above the loop (fu ~15 MHz, mirror pole ~40 MHz)} 800 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MCL L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=p122 lab=cll}
C {lab_pin.sym} 880 600 0 0 {name=p123 lab=G4_B}
C {lab_pin.sym} 920 630 0 1 {name=p124 lab=AVSS}
C {lab_pin.sym} 920 600 0 1 {name=p125 lab=AVSS}
T {MCXN: W=2 L=0.5 nf=1 -- x4: ties cll to OUT, so CL is shorted, not floating (a floating plate would follow OUT below AVSS and forward-bias MCL); carries only cll parasitic} 1100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MCXN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p126 lab=cll}
C {lab_pin.sym} 1180 600 0 0 {name=p127 lab=G4}
C {lab_pin.sym} 1220 630 0 1 {name=p128 lab=OUT}
C {lab_pin.sym} 1220 600 0 1 {name=p129 lab=AVSS}
T {MCXP: W=2 L=0.5 nf=1 -- x4: passes OUT above ~1.7 V where MCXN is off; off in x2 (OUT < AVDD)} 1400 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 600 0 0 {name=MCXP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=p130 lab=OUT}
C {lab_pin.sym} 1480 600 0 0 {name=p131 lab=G4_B}
C {lab_pin.sym} 1520 630 0 1 {name=p132 lab=cll}
C {lab_pin.sym} 1520 600 0 1 {name=p133 lab=AVDD}
T {MG1P: W=2 L=0.5 nf=1 -- x2: the gate's pfet, on at G4 = 0; passes little at 1.3 V (|Vt| ~1.3 V), kept minimum} 500 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MG1P L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p140 lab=SUM}
C {lab_pin.sym} 580 600 0 0 {name=p141 lab=G4}
C {lab_pin.sym} 620 630 0 1 {name=p142 lab=c1x}
C {lab_pin.sym} 620 600 0 1 {name=p143 lab=AVDD}
