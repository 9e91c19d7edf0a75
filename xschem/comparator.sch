v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: pfet-input preamp (diode-loaded, gain about 4.5) into a pfet-input StrongARM latch and a NAND SR latch. OUTP high when INP > INN, held until the next latch. LATCH=1 evaluates; LATCH=0 resets the StrongARM low. The preamp tail mirrors the bias block VBP_CMP diode, assumed a pfet W=4 L=1 carrying 5 uA: two such units give 10 uA. EN_B (AVDD level, the complement of the logic's cmp_en; low: awake) wakes the preamplifier: MTS in series at the tail units' sources cuts their current while asleep, their gates left on VBP_CMP, which the bias block also copies into the OTA tail. Asleep, MGN/MGP open INP from MI1's gate and MGH holds that gate at INN: the pair's tail and n-well float while asleep, so with its gate on OUT a 1 V climb of OUT would push that node and its charge would come back onto OUT over microseconds.} -400 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MT1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MT1: W=4 L=1 nf=1 -- tail unit: same W, L as the bias VBP_CMP diode (5 uA)} -100 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 1 {name=l1 lab=ts}
C {lab_pin.sym} -20 0 0 0 0 {name=l2 lab=VBP_CMP}
C {lab_pin.sym} 20 30 0 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 1 {name=l4 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MT2: W=4 L=1 nf=1 -- second unit: tail 10 uA} 200 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 0 1 {name=l5 lab=ts}
C {lab_pin.sym} 280 0 0 0 0 {name=l6 lab=VBP_CMP}
C {lab_pin.sym} 320 30 0 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 0 1 {name=l8 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MTS L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MTS: W=8 L=0.5 nf=1 -- sleep switch in series at the tail units' sources, on while EN_B is low: W/L 16 drops ~20 mV at 10 uA, so the tail units stay in saturation and their current (and the preamp's offset) is as before; off, it cuts the 10 uA while VBP_CMP, shared with the OTA tail's copy, is left as it is} -100 -240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 0 1 {name=l133 lab=AVDD}
C {lab_pin.sym} -20 -300 0 0 0 {name=l134 lab=EN_B}
C {lab_pin.sym} 20 -270 0 0 1 {name=l135 lab=ts}
C {lab_pin.sym} 20 -300 0 0 1 {name=l136 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MI1 L=3 W=320 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MI1: W=320 L=3 nf=16 -- input pair in its own n-well (body at tail): W*L = 960 um^2 gives sigma 0.55 mV for the pair; W/L 107 keeps 5 uA near weak inversion} 500 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 620 30 0 0 1 {name=l11 lab=pn}
C {lab_pin.sym} 620 0 0 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MI2 L=3 W=320 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MI2: W=320 L=3 nf=16 -- as MI1} 800 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 880 0 0 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 920 30 0 0 1 {name=l15 lab=pp}
C {lab_pin.sym} 920 0 0 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=ML1 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {ML1: W=8 L=20 nf=1 -- diode load: W/L 0.4, Vov about 0.5 V sets gain gm_in/gm_load about 4.5; W*L = 160 um^2 keeps its offset 0.2 mV at the input} 1100 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 0 1 {name=l17 lab=pn}
C {lab_pin.sym} 1180 0 0 0 0 {name=l18 lab=pn}
C {lab_pin.sym} 1220 30 0 0 1 {name=l19 lab=AVSS}
C {lab_pin.sym} 1220 0 0 0 1 {name=l20 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=ML2 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {ML2: W=8 L=20 nf=1 -- as ML1} 1400 60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 0 1 {name=l21 lab=pp}
C {lab_pin.sym} 1480 0 0 0 0 {name=l22 lab=pp}
C {lab_pin.sym} 1520 30 0 0 1 {name=l23 lab=AVSS}
C {lab_pin.sym} 1520 0 0 0 1 {name=l24 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MS0 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MS0: W=1 L=4 nf=1 -- latch tail switch, on while LATCH_B is low; weak (W/L 0.25) so that the input pair integrates its current difference for a few ns before regeneration: a wide switch decided on charge sharing, not on the input} -100 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 0 1 {name=l25 lab=AVDD}
C {lab_pin.sym} -20 300 0 0 0 {name=l26 lab=LATCH_B}
C {lab_pin.sym} 20 330 0 0 1 {name=l27 lab=st}
C {lab_pin.sym} 20 300 0 0 1 {name=l28 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 300 0 0 {name=MS1 L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MS1: W=32 L=4 nf=4 -- latch input: its gate near 1 V suits a pfet; W*L = 128 um^2 keeps its offset 0.33 mV at the input} 200 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 270 0 0 1 {name=l29 lab=st}
C {lab_pin.sym} 280 300 0 0 0 {name=l30 lab=pn}
C {lab_pin.sym} 320 330 0 0 1 {name=l31 lab=x1}
C {lab_pin.sym} 320 300 0 0 1 {name=l32 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MS2 L=4 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MS2: W=32 L=4 nf=4 -- as MS1} 500 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 270 0 0 1 {name=l33 lab=st}
C {lab_pin.sym} 580 300 0 0 0 {name=l34 lab=pp}
C {lab_pin.sym} 620 330 0 0 1 {name=l35 lab=x2}
C {lab_pin.sym} 620 300 0 0 1 {name=l36 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 300 0 0 {name=MS3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MS3: W=4 L=0.5 nf=1 -- cross-coupled pfet} 800 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 270 0 0 1 {name=l37 lab=x1}
C {lab_pin.sym} 880 300 0 0 0 {name=l38 lab=dn}
C {lab_pin.sym} 920 330 0 0 1 {name=l39 lab=dp}
C {lab_pin.sym} 920 300 0 0 1 {name=l40 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MS4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MS4: W=4 L=0.5 nf=1 -- cross-coupled pfet} 1100 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 270 0 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 1180 300 0 0 0 {name=l42 lab=dp}
C {lab_pin.sym} 1220 330 0 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 1220 300 0 0 1 {name=l44 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=MS5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MS5: W=2 L=0.5 nf=1 -- cross-coupled nfet: regeneration} 1400 360 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 270 0 0 1 {name=l45 lab=dp}
C {lab_pin.sym} 1480 300 0 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 1520 330 0 0 1 {name=l47 lab=AVSS}
C {lab_pin.sym} 1520 300 0 0 1 {name=l48 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MS6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MS6: W=2 L=0.5 nf=1 -- cross-coupled nfet} -100 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 0 1 {name=l49 lab=dn}
C {lab_pin.sym} -20 600 0 0 0 {name=l50 lab=dp}
C {lab_pin.sym} 20 630 0 0 1 {name=l51 lab=AVSS}
C {lab_pin.sym} 20 600 0 0 1 {name=l52 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MR1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR1: W=1 L=0.5 nf=1 -- reset: decision nodes low while LATCH=0 (defined start)} 200 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 570 0 0 1 {name=l53 lab=dp}
C {lab_pin.sym} 280 600 0 0 0 {name=l54 lab=LATCH_B}
C {lab_pin.sym} 320 630 0 0 1 {name=l55 lab=AVSS}
C {lab_pin.sym} 320 600 0 0 1 {name=l56 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR2: W=1 L=0.5 nf=1 -- reset} 500 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 580 600 0 0 0 {name=l58 lab=LATCH_B}
C {lab_pin.sym} 620 630 0 0 1 {name=l59 lab=AVSS}
C {lab_pin.sym} 620 600 0 0 1 {name=l60 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MR3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR3: W=1 L=0.5 nf=1 -- reset of the inner node: no memory of the last decision} 800 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 0 1 {name=l61 lab=x1}
C {lab_pin.sym} 880 600 0 0 0 {name=l62 lab=LATCH_B}
C {lab_pin.sym} 920 630 0 0 1 {name=l63 lab=AVSS}
C {lab_pin.sym} 920 600 0 0 1 {name=l64 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=MR4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MR4: W=1 L=0.5 nf=1 -- reset of the inner node} 1100 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 0 1 {name=l65 lab=x2}
C {lab_pin.sym} 1180 600 0 0 0 {name=l66 lab=LATCH_B}
C {lab_pin.sym} 1220 630 0 0 1 {name=l67 lab=AVSS}
C {lab_pin.sym} 1220 600 0 0 1 {name=l68 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MDN1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MDN1: W=1 L=0.5 nf=1 -- buffer inverter: the StrongARM sees the same load on both sides whatever the SR state} 1400 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 570 0 0 1 {name=l69 lab=dpb}
C {lab_pin.sym} 1480 600 0 0 0 {name=l70 lab=dp}
C {lab_pin.sym} 1520 630 0 0 1 {name=l71 lab=AVSS}
C {lab_pin.sym} 1520 600 0 0 1 {name=l72 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MDP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MDP1: W=2 L=0.5 nf=1 -- buffer inverter pfet} -100 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 870 0 0 1 {name=l73 lab=AVDD}
C {lab_pin.sym} -20 900 0 0 0 {name=l74 lab=dp}
C {lab_pin.sym} 20 930 0 0 1 {name=l75 lab=dpb}
C {lab_pin.sym} 20 900 0 0 1 {name=l76 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 900 0 0 {name=MDN2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MDN2: W=1 L=0.5 nf=1 -- buffer inverter, as MDN1} 200 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 870 0 0 1 {name=l77 lab=dnb}
C {lab_pin.sym} 280 900 0 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 320 930 0 0 1 {name=l79 lab=AVSS}
C {lab_pin.sym} 320 900 0 0 1 {name=l80 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 900 0 0 {name=MDP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MDP2: W=2 L=0.5 nf=1 -- buffer inverter pfet} 500 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 870 0 0 1 {name=l81 lab=AVDD}
C {lab_pin.sym} 580 900 0 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 620 930 0 0 1 {name=l83 lab=dnb}
C {lab_pin.sym} 620 900 0 0 1 {name=l84 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 900 0 0 {name=MQP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MQP1: W=2 L=0.5 nf=1 -- NAND pfet: dpb low sets q} 800 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 870 0 0 1 {name=l85 lab=AVDD}
C {lab_pin.sym} 880 900 0 0 0 {name=l86 lab=dpb}
C {lab_pin.sym} 920 930 0 0 1 {name=l87 lab=q}
C {lab_pin.sym} 920 900 0 0 1 {name=l88 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 900 0 0 {name=MQP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MQP2: W=2 L=0.5 nf=1 -- NAND pfet} 1100 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 870 0 0 1 {name=l89 lab=AVDD}
C {lab_pin.sym} 1180 900 0 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1220 930 0 0 1 {name=l91 lab=q}
C {lab_pin.sym} 1220 900 0 0 1 {name=l92 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 900 0 0 {name=MQN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MQN1: W=2 L=0.5 nf=1 -- NAND nfet stack, 2x for the series pair} 1400 960 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 870 0 0 1 {name=l93 lab=q}
C {lab_pin.sym} 1480 900 0 0 0 {name=l94 lab=dpb}
C {lab_pin.sym} 1520 930 0 0 1 {name=l95 lab=qm}
C {lab_pin.sym} 1520 900 0 0 1 {name=l96 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MQN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MQN2: W=2 L=0.5 nf=1 -- NAND nfet stack} -100 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1170 0 0 1 {name=l97 lab=qm}
C {lab_pin.sym} -20 1200 0 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 20 1230 0 0 1 {name=l99 lab=AVSS}
C {lab_pin.sym} 20 1200 0 0 1 {name=l100 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1200 0 0 {name=MBP1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MBP1: W=2 L=0.5 nf=1 -- NAND pfet: dnb low resets q} 200 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1170 0 0 1 {name=l101 lab=AVDD}
C {lab_pin.sym} 280 1200 0 0 0 {name=l102 lab=dnb}
C {lab_pin.sym} 320 1230 0 0 1 {name=l103 lab=qb}
C {lab_pin.sym} 320 1200 0 0 1 {name=l104 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1200 0 0 {name=MBP2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MBP2: W=2 L=0.5 nf=1 -- NAND pfet} 500 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1170 0 0 1 {name=l105 lab=AVDD}
C {lab_pin.sym} 580 1200 0 0 0 {name=l106 lab=q}
C {lab_pin.sym} 620 1230 0 0 1 {name=l107 lab=qb}
C {lab_pin.sym} 620 1200 0 0 1 {name=l108 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1200 0 0 {name=MBN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MBN1: W=2 L=0.5 nf=1 -- NAND nfet stack} 800 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1170 0 0 1 {name=l109 lab=qb}
C {lab_pin.sym} 880 1200 0 0 0 {name=l110 lab=dnb}
C {lab_pin.sym} 920 1230 0 0 1 {name=l111 lab=qbm}
C {lab_pin.sym} 920 1200 0 0 1 {name=l112 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MBN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MBN2: W=2 L=0.5 nf=1 -- NAND nfet stack} 1100 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1170 0 0 1 {name=l113 lab=qbm}
C {lab_pin.sym} 1180 1200 0 0 0 {name=l114 lab=q}
C {lab_pin.sym} 1220 1230 0 0 1 {name=l115 lab=AVSS}
C {lab_pin.sym} 1220 1200 0 0 1 {name=l116 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1200 0 0 {name=MON L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MON: W=1 L=0.5 nf=1 -- output inverter: keeps the down shifter off the latch nodes} 1400 1260 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1170 0 0 1 {name=l117 lab=OUTP}
C {lab_pin.sym} 1480 1200 0 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 1520 1230 0 0 1 {name=l119 lab=AVSS}
C {lab_pin.sym} 1520 1200 0 0 1 {name=l120 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MOP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MOP: W=2 L=0.5 nf=1 -- output inverter pfet} -100 1560 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1470 0 0 1 {name=l121 lab=AVDD}
C {lab_pin.sym} -20 1500 0 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 20 1530 0 0 1 {name=l123 lab=OUTP}
C {lab_pin.sym} 20 1500 0 0 1 {name=l124 lab=AVDD}
C {ipin.sym} -600 0 0 0 {name=p125 lab=INP}
C {ipin.sym} -600 40 0 0 {name=p126 lab=INN}
C {ipin.sym} -600 80 0 0 {name=p127 lab=LATCH}
C {ipin.sym} -600 120 0 0 {name=p128 lab=LATCH_B}
C {ipin.sym} -600 150 0 0 {name=p138 lab=EN_B}
C {opin.sym} -600 160 0 0 {name=p129 lab=OUTP}
C {ipin.sym} -600 200 0 0 {name=p130 lab=VBP_CMP}
C {iopin.sym} -600 240 0 0 {name=p131 lab=AVDD}
C {iopin.sym} -600 280 0 0 {name=p132 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=MGN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MGN: W=2 L=0.5 nf=1 -- input switch, on while awake: INP (OUT) reaches MI1's gate only in a calibration, so the sleeping pair's gate charge stays off OUT in the frames; Ron ~4 kohm into MI1's ~1.5 pF settles in ~6 ns; small, for its charge at the opening} -100 1860 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 1 1 {name=l201 lab=INP}
C {lab_pin.sym} -20 1800 0 0 0 {name=l202 lab=EN}
C {lab_pin.sym} 20 1830 0 1 1 {name=l203 lab=gp}
C {lab_pin.sym} 20 1800 0 1 1 {name=l204 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1800 0 0 {name=MGP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MGP: W=2 L=0.5 nf=1 -- input switch pfet, beside MGN: passes OUT's reset level as well} 200 1860 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1770 0 1 1 {name=l205 lab=gp}
C {lab_pin.sym} 280 1800 0 0 0 {name=l206 lab=EN_B}
C {lab_pin.sym} 320 1830 0 1 1 {name=l207 lab=INP}
C {lab_pin.sym} 320 1800 0 1 1 {name=l208 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1800 0 0 {name=MGH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MGH: W=1 L=0.5 nf=1 -- holds MI1's gate at INN (VREF) while asleep: the pair rests balanced, at the level where it wakes and decides} 500 1860 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1770 0 1 1 {name=l209 lab=gp}
C {lab_pin.sym} 580 1800 0 0 0 {name=l210 lab=EN_B}
C {lab_pin.sym} 620 1830 0 1 1 {name=l211 lab=INN}
C {lab_pin.sym} 620 1800 0 1 1 {name=l212 lab=AVSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1800 0 0 {name=MEN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MEN: W=1 L=0.5 nf=1 -- inverter: EN, the switch's true drive, from EN_B} 800 1860 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1770 0 1 1 {name=l213 lab=EN}
C {lab_pin.sym} 880 1800 0 0 0 {name=l214 lab=EN_B}
C {lab_pin.sym} 920 1830 0 1 1 {name=l215 lab=AVSS}
C {lab_pin.sym} 920 1800 0 1 1 {name=l216 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MEP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MEP: W=2 L=0.5 nf=1 -- inverter pfet} 1100 1860 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1770 0 1 1 {name=l217 lab=AVDD}
C {lab_pin.sym} 1180 1800 0 0 0 {name=l218 lab=EN_B}
C {lab_pin.sym} 1220 1830 0 1 1 {name=l219 lab=EN}
C {lab_pin.sym} 1220 1800 0 1 1 {name=l220 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2100 0 0 {name=MDN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
T {MDN: W=2 L=0.5 nf=1 -- dummy of MGN on INN, always on: both gates see the same series resistance, so the latch's kick through the pair's drain overlap leaves no offset} -100 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2070 0 1 1 {name=l231 lab=INN}
C {lab_pin.sym} -20 2100 0 0 0 {name=l232 lab=AVDD}
C {lab_pin.sym} 20 2130 0 1 1 {name=l233 lab=gn}
C {lab_pin.sym} 20 2100 0 1 1 {name=l234 lab=AVSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2100 0 0 {name=MDP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
T {MDP: W=2 L=0.5 nf=1 -- dummy of MGP, always on} 200 2160 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2070 0 1 1 {name=l235 lab=gn}
C {lab_pin.sym} 280 2100 0 0 0 {name=l236 lab=AVSS}
C {lab_pin.sym} 320 2130 0 1 1 {name=l237 lab=INN}
C {lab_pin.sym} 320 2100 0 1 1 {name=l238 lab=AVDD}
