v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: 6-bit binary trim capacitors and a half unit on the charge amplifier's summing node.
Bit k is 2^k identical unit MIMs Cu (W=L=1.43 um: 2 fF/um2 x 1.58 um square = 4.99 fF); their top plates (c0) sit on SUM,
their bottom plate pk goes to VSTEP (nfet, gate Tk: Tk=1) or to AVSS (nfet, gate Tk_B). The half unit (plate ph, gates H/H_B)
is one MIM at the kit's minimum, W=L=1 um = 2.645 fF = 0.530 Cu (booked ratio, not 0.5).
With S2 closed, a plate rising by VSTEP lowers OUT by Cu*VSTEP/C2,eff: Cu/C2 = 4.99 fF / 0.497 pF = 1/99.6, and C2,eff carries
the OTA's overlap and finite gain (-6 %): VSTEP = 0.212 V gave the 2.0 mV step at tt on this schematic (trim bench: 1.997 mV).
The drawn array (layout/trim_dac.tcl) adds 0.69 fF of SUM-to-plate wiring to every unit alike: the channel's VSTEP is 0.193 V,
which gives 2.0 mV at tt with the array extracted (doc/notes/trim-dac-layout.md).
Rest is code 32 (T5 = 1, others 0) with the half unit at VSTEP: dOUT = (32 - code) x step.
Switch sizes: W=1 L=0.5 nfets everywhere -- both pass 0..0.2 V with 2.6 V or more of overdrive (Ron ~5 kohm: 0.8 ns on the
32 Cu plate), and keep the plates' junctions small. AVDD is not used inside; it is a port for the channel's order.} -600 -900 0 0 0.25 0.25 {}
T {CU0_0: W=L=1.43 -- bit 0 unit 1 of 1: Cu = 4.99 fF} -100 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CU0_0 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=p1 lab=SUM}
C {lab_pin.sym} 0 -570 0 1 {name=p2 lab=p0}
T {CU1_0: W=L=1.43 -- bit 1 unit 1 of 2: Cu = 4.99 fF} -100 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -350 0 0 {name=CU1_0 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -380 0 1 {name=p3 lab=SUM}
C {lab_pin.sym} 0 -320 0 1 {name=p4 lab=p1}
T {CU1_1: W=L=1.43 -- bit 1, Cu} 50 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -350 0 0 {name=CU1_1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -380 0 1 {name=p5 lab=SUM}
C {lab_pin.sym} 150 -320 0 1 {name=p6 lab=p1}
T {CU2_0: W=L=1.43 -- bit 2 unit 1 of 4: Cu = 4.99 fF} -100 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CU2_0 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=p7 lab=SUM}
C {lab_pin.sym} 0 -70 0 1 {name=p8 lab=p2}
T {CU2_1: W=L=1.43 -- bit 2, Cu} 50 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -100 0 0 {name=CU2_1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 -130 0 1 {name=p9 lab=SUM}
C {lab_pin.sym} 150 -70 0 1 {name=p10 lab=p2}
T {CU2_2: W=L=1.43 -- bit 2, Cu} 200 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CU2_2 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=p11 lab=SUM}
C {lab_pin.sym} 300 -70 0 1 {name=p12 lab=p2}
T {CU2_3: W=L=1.43 -- bit 2, Cu} 350 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -100 0 0 {name=CU2_3 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -130 0 1 {name=p13 lab=SUM}
C {lab_pin.sym} 450 -70 0 1 {name=p14 lab=p2}
T {CU3_0: W=L=1.43 -- bit 3 unit 1 of 8: Cu = 4.99 fF} -100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=CU3_0 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=p15 lab=SUM}
C {lab_pin.sym} 0 180 0 1 {name=p16 lab=p3}
T {CU3_1: W=L=1.43 -- bit 3, Cu} 50 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 150 0 0 {name=CU3_1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 120 0 1 {name=p17 lab=SUM}
C {lab_pin.sym} 150 180 0 1 {name=p18 lab=p3}
T {CU3_2: W=L=1.43 -- bit 3, Cu} 200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=CU3_2 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=p19 lab=SUM}
C {lab_pin.sym} 300 180 0 1 {name=p20 lab=p3}
T {CU3_3: W=L=1.43 -- bit 3, Cu} 350 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 150 0 0 {name=CU3_3 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 120 0 1 {name=p21 lab=SUM}
C {lab_pin.sym} 450 180 0 1 {name=p22 lab=p3}
T {CU3_4: W=L=1.43 -- bit 3, Cu} 500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=CU3_4 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 120 0 1 {name=p23 lab=SUM}
C {lab_pin.sym} 600 180 0 1 {name=p24 lab=p3}
T {CU3_5: W=L=1.43 -- bit 3, Cu} 650 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 150 0 0 {name=CU3_5 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 120 0 1 {name=p25 lab=SUM}
C {lab_pin.sym} 750 180 0 1 {name=p26 lab=p3}
T {CU3_6: W=L=1.43 -- bit 3, Cu} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 150 0 0 {name=CU3_6 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 120 0 1 {name=p27 lab=SUM}
C {lab_pin.sym} 900 180 0 1 {name=p28 lab=p3}
T {CU3_7: W=L=1.43 -- bit 3, Cu} 950 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 150 0 0 {name=CU3_7 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 120 0 1 {name=p29 lab=SUM}
C {lab_pin.sym} 1050 180 0 1 {name=p30 lab=p3}
T {CU4_0: W=L=1.43 -- bit 4 unit 1 of 16: Cu = 4.99 fF} -100 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CU4_0 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=p31 lab=SUM}
C {lab_pin.sym} 0 430 0 1 {name=p32 lab=p4}
T {CU4_1: W=L=1.43 -- bit 4, Cu} 50 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 400 0 0 {name=CU4_1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 1 {name=p33 lab=SUM}
C {lab_pin.sym} 150 430 0 1 {name=p34 lab=p4}
T {CU4_2: W=L=1.43 -- bit 4, Cu} 200 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CU4_2 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 1 {name=p35 lab=SUM}
C {lab_pin.sym} 300 430 0 1 {name=p36 lab=p4}
T {CU4_3: W=L=1.43 -- bit 4, Cu} 350 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 400 0 0 {name=CU4_3 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 370 0 1 {name=p37 lab=SUM}
C {lab_pin.sym} 450 430 0 1 {name=p38 lab=p4}
T {CU4_4: W=L=1.43 -- bit 4, Cu} 500 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CU4_4 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=p39 lab=SUM}
C {lab_pin.sym} 600 430 0 1 {name=p40 lab=p4}
T {CU4_5: W=L=1.43 -- bit 4, Cu} 650 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 400 0 0 {name=CU4_5 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 370 0 1 {name=p41 lab=SUM}
C {lab_pin.sym} 750 430 0 1 {name=p42 lab=p4}
T {CU4_6: W=L=1.43 -- bit 4, Cu} 800 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=CU4_6 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=p43 lab=SUM}
C {lab_pin.sym} 900 430 0 1 {name=p44 lab=p4}
T {CU4_7: W=L=1.43 -- bit 4, Cu} 950 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 400 0 0 {name=CU4_7 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 370 0 1 {name=p45 lab=SUM}
C {lab_pin.sym} 1050 430 0 1 {name=p46 lab=p4}
T {CU4_8: W=L=1.43 -- bit 4, Cu} 1100 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CU4_8 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=p47 lab=SUM}
C {lab_pin.sym} 1200 430 0 1 {name=p48 lab=p4}
T {CU4_9: W=L=1.43 -- bit 4, Cu} 1250 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 400 0 0 {name=CU4_9 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 370 0 1 {name=p49 lab=SUM}
C {lab_pin.sym} 1350 430 0 1 {name=p50 lab=p4}
T {CU4_10: W=L=1.43 -- bit 4, Cu} 1400 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CU4_10 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=p51 lab=SUM}
C {lab_pin.sym} 1500 430 0 1 {name=p52 lab=p4}
T {CU4_11: W=L=1.43 -- bit 4, Cu} 1550 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 400 0 0 {name=CU4_11 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 370 0 1 {name=p53 lab=SUM}
C {lab_pin.sym} 1650 430 0 1 {name=p54 lab=p4}
T {CU4_12: W=L=1.43 -- bit 4, Cu} 1700 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CU4_12 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=p55 lab=SUM}
C {lab_pin.sym} 1800 430 0 1 {name=p56 lab=p4}
T {CU4_13: W=L=1.43 -- bit 4, Cu} 1850 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 400 0 0 {name=CU4_13 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 370 0 1 {name=p57 lab=SUM}
C {lab_pin.sym} 1950 430 0 1 {name=p58 lab=p4}
T {CU4_14: W=L=1.43 -- bit 4, Cu} 2000 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 400 0 0 {name=CU4_14 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=p59 lab=SUM}
C {lab_pin.sym} 2100 430 0 1 {name=p60 lab=p4}
T {CU4_15: W=L=1.43 -- bit 4, Cu} 2150 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 400 0 0 {name=CU4_15 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 370 0 1 {name=p61 lab=SUM}
C {lab_pin.sym} 2250 430 0 1 {name=p62 lab=p4}
T {CU5_0: W=L=1.43 -- bit 5 unit 1 of 32: Cu = 4.99 fF} -100 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 650 0 0 {name=CU5_0 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 620 0 1 {name=p63 lab=SUM}
C {lab_pin.sym} 0 680 0 1 {name=p64 lab=p5}
T {CU5_1: W=L=1.43 -- bit 5, Cu} 50 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 650 0 0 {name=CU5_1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 620 0 1 {name=p65 lab=SUM}
C {lab_pin.sym} 150 680 0 1 {name=p66 lab=p5}
T {CU5_2: W=L=1.43 -- bit 5, Cu} 200 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 650 0 0 {name=CU5_2 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 620 0 1 {name=p67 lab=SUM}
C {lab_pin.sym} 300 680 0 1 {name=p68 lab=p5}
T {CU5_3: W=L=1.43 -- bit 5, Cu} 350 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 650 0 0 {name=CU5_3 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 620 0 1 {name=p69 lab=SUM}
C {lab_pin.sym} 450 680 0 1 {name=p70 lab=p5}
T {CU5_4: W=L=1.43 -- bit 5, Cu} 500 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 650 0 0 {name=CU5_4 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 620 0 1 {name=p71 lab=SUM}
C {lab_pin.sym} 600 680 0 1 {name=p72 lab=p5}
T {CU5_5: W=L=1.43 -- bit 5, Cu} 650 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 650 0 0 {name=CU5_5 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 620 0 1 {name=p73 lab=SUM}
C {lab_pin.sym} 750 680 0 1 {name=p74 lab=p5}
T {CU5_6: W=L=1.43 -- bit 5, Cu} 800 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 650 0 0 {name=CU5_6 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 620 0 1 {name=p75 lab=SUM}
C {lab_pin.sym} 900 680 0 1 {name=p76 lab=p5}
T {CU5_7: W=L=1.43 -- bit 5, Cu} 950 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 650 0 0 {name=CU5_7 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 620 0 1 {name=p77 lab=SUM}
C {lab_pin.sym} 1050 680 0 1 {name=p78 lab=p5}
T {CU5_8: W=L=1.43 -- bit 5, Cu} 1100 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 650 0 0 {name=CU5_8 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 620 0 1 {name=p79 lab=SUM}
C {lab_pin.sym} 1200 680 0 1 {name=p80 lab=p5}
T {CU5_9: W=L=1.43 -- bit 5, Cu} 1250 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 650 0 0 {name=CU5_9 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 620 0 1 {name=p81 lab=SUM}
C {lab_pin.sym} 1350 680 0 1 {name=p82 lab=p5}
T {CU5_10: W=L=1.43 -- bit 5, Cu} 1400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 650 0 0 {name=CU5_10 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 620 0 1 {name=p83 lab=SUM}
C {lab_pin.sym} 1500 680 0 1 {name=p84 lab=p5}
T {CU5_11: W=L=1.43 -- bit 5, Cu} 1550 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 650 0 0 {name=CU5_11 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 620 0 1 {name=p85 lab=SUM}
C {lab_pin.sym} 1650 680 0 1 {name=p86 lab=p5}
T {CU5_12: W=L=1.43 -- bit 5, Cu} 1700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 650 0 0 {name=CU5_12 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 620 0 1 {name=p87 lab=SUM}
C {lab_pin.sym} 1800 680 0 1 {name=p88 lab=p5}
T {CU5_13: W=L=1.43 -- bit 5, Cu} 1850 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 650 0 0 {name=CU5_13 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 620 0 1 {name=p89 lab=SUM}
C {lab_pin.sym} 1950 680 0 1 {name=p90 lab=p5}
T {CU5_14: W=L=1.43 -- bit 5, Cu} 2000 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 650 0 0 {name=CU5_14 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 620 0 1 {name=p91 lab=SUM}
C {lab_pin.sym} 2100 680 0 1 {name=p92 lab=p5}
T {CU5_15: W=L=1.43 -- bit 5, Cu} 2150 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 650 0 0 {name=CU5_15 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 620 0 1 {name=p93 lab=SUM}
C {lab_pin.sym} 2250 680 0 1 {name=p94 lab=p5}
T {CU5_16: W=L=1.43 -- bit 5, Cu} -100 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CU5_16 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=p95 lab=SUM}
C {lab_pin.sym} 0 930 0 1 {name=p96 lab=p5}
T {CU5_17: W=L=1.43 -- bit 5, Cu} 50 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 900 0 0 {name=CU5_17 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 150 870 0 1 {name=p97 lab=SUM}
C {lab_pin.sym} 150 930 0 1 {name=p98 lab=p5}
T {CU5_18: W=L=1.43 -- bit 5, Cu} 200 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CU5_18 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=p99 lab=SUM}
C {lab_pin.sym} 300 930 0 1 {name=p100 lab=p5}
T {CU5_19: W=L=1.43 -- bit 5, Cu} 350 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 900 0 0 {name=CU5_19 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 870 0 1 {name=p101 lab=SUM}
C {lab_pin.sym} 450 930 0 1 {name=p102 lab=p5}
T {CU5_20: W=L=1.43 -- bit 5, Cu} 500 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 900 0 0 {name=CU5_20 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=p103 lab=SUM}
C {lab_pin.sym} 600 930 0 1 {name=p104 lab=p5}
T {CU5_21: W=L=1.43 -- bit 5, Cu} 650 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 900 0 0 {name=CU5_21 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 870 0 1 {name=p105 lab=SUM}
C {lab_pin.sym} 750 930 0 1 {name=p106 lab=p5}
T {CU5_22: W=L=1.43 -- bit 5, Cu} 800 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CU5_22 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=p107 lab=SUM}
C {lab_pin.sym} 900 930 0 1 {name=p108 lab=p5}
T {CU5_23: W=L=1.43 -- bit 5, Cu} 950 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 900 0 0 {name=CU5_23 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 870 0 1 {name=p109 lab=SUM}
C {lab_pin.sym} 1050 930 0 1 {name=p110 lab=p5}
T {CU5_24: W=L=1.43 -- bit 5, Cu} 1100 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CU5_24 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=p111 lab=SUM}
C {lab_pin.sym} 1200 930 0 1 {name=p112 lab=p5}
T {CU5_25: W=L=1.43 -- bit 5, Cu} 1250 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 900 0 0 {name=CU5_25 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1350 870 0 1 {name=p113 lab=SUM}
C {lab_pin.sym} 1350 930 0 1 {name=p114 lab=p5}
T {CU5_26: W=L=1.43 -- bit 5, Cu} 1400 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CU5_26 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 1 {name=p115 lab=SUM}
C {lab_pin.sym} 1500 930 0 1 {name=p116 lab=p5}
T {CU5_27: W=L=1.43 -- bit 5, Cu} 1550 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 900 0 0 {name=CU5_27 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1650 870 0 1 {name=p117 lab=SUM}
C {lab_pin.sym} 1650 930 0 1 {name=p118 lab=p5}
T {CU5_28: W=L=1.43 -- bit 5, Cu} 1700 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=CU5_28 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 1 {name=p119 lab=SUM}
C {lab_pin.sym} 1800 930 0 1 {name=p120 lab=p5}
T {CU5_29: W=L=1.43 -- bit 5, Cu} 1850 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 900 0 0 {name=CU5_29 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 870 0 1 {name=p121 lab=SUM}
C {lab_pin.sym} 1950 930 0 1 {name=p122 lab=p5}
T {CU5_30: W=L=1.43 -- bit 5, Cu} 2000 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 900 0 0 {name=CU5_30 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 1 {name=p123 lab=SUM}
C {lab_pin.sym} 2100 930 0 1 {name=p124 lab=p5}
T {CU5_31: W=L=1.43 -- bit 5, Cu} 2150 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 900 0 0 {name=CU5_31 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2250 870 0 1 {name=p125 lab=SUM}
C {lab_pin.sym} 2250 930 0 1 {name=p126 lab=p5}
T {CH: W=L=1 -- half unit: the kit's minimum MIM, 2.645 fF = 0.530 Cu (R9: ratio booked)} -100 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1150 0 0 {name=CH model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 1 {name=p127 lab=SUM}
C {lab_pin.sym} 0 1180 0 1 {name=p128 lab=ph}
T {MU0: W=1 L=0.5 nf=1 -- plate to VSTEP; W=1: Ron ~5 kohm is ample} -100 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1550 0 0 {name=MU0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=p129 lab=p0}
C {lab_pin.sym} -20 1550 0 0 {name=p130 lab=T0}
C {lab_pin.sym} 20 1580 0 1 {name=p131 lab=VSTEP}
C {lab_pin.sym} 20 1550 0 1 {name=p132 lab=AVSS}
T {MD0: W=1 L=0.5 nf=1 -- plate to AVSS; W=1 as MU0} 200 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1550 0 0 {name=MD0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1520 0 1 {name=p133 lab=p0}
C {lab_pin.sym} 280 1550 0 0 {name=p134 lab=T0_B}
C {lab_pin.sym} 320 1580 0 1 {name=p135 lab=AVSS}
C {lab_pin.sym} 320 1550 0 1 {name=p136 lab=AVSS}
T {MU1: W=1 L=0.5 nf=1 -- as MU0} 500 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1550 0 0 {name=MU1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1520 0 1 {name=p137 lab=p1}
C {lab_pin.sym} 580 1550 0 0 {name=p138 lab=T1}
C {lab_pin.sym} 620 1580 0 1 {name=p139 lab=VSTEP}
C {lab_pin.sym} 620 1550 0 1 {name=p140 lab=AVSS}
T {MD1: W=1 L=0.5 nf=1 -- as MD0} 800 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1550 0 0 {name=MD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1520 0 1 {name=p141 lab=p1}
C {lab_pin.sym} 880 1550 0 0 {name=p142 lab=T1_B}
C {lab_pin.sym} 920 1580 0 1 {name=p143 lab=AVSS}
C {lab_pin.sym} 920 1550 0 1 {name=p144 lab=AVSS}
T {MU2: W=1 L=0.5 nf=1 -- as MU0} 1100 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1550 0 0 {name=MU2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1520 0 1 {name=p145 lab=p2}
C {lab_pin.sym} 1180 1550 0 0 {name=p146 lab=T2}
C {lab_pin.sym} 1220 1580 0 1 {name=p147 lab=VSTEP}
C {lab_pin.sym} 1220 1550 0 1 {name=p148 lab=AVSS}
T {MD2: W=1 L=0.5 nf=1 -- as MD0} 1400 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1550 0 0 {name=MD2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1520 0 1 {name=p149 lab=p2}
C {lab_pin.sym} 1480 1550 0 0 {name=p150 lab=T2_B}
C {lab_pin.sym} 1520 1580 0 1 {name=p151 lab=AVSS}
C {lab_pin.sym} 1520 1550 0 1 {name=p152 lab=AVSS}
T {MU3: W=1 L=0.5 nf=1 -- as MU0} 1700 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1550 0 0 {name=MU3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1520 0 1 {name=p153 lab=p3}
C {lab_pin.sym} 1780 1550 0 0 {name=p154 lab=T3}
C {lab_pin.sym} 1820 1580 0 1 {name=p155 lab=VSTEP}
C {lab_pin.sym} 1820 1550 0 1 {name=p156 lab=AVSS}
T {MD3: W=1 L=0.5 nf=1 -- as MD0} 2000 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1550 0 0 {name=MD3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 1520 0 1 {name=p157 lab=p3}
C {lab_pin.sym} 2080 1550 0 0 {name=p158 lab=T3_B}
C {lab_pin.sym} 2120 1580 0 1 {name=p159 lab=AVSS}
C {lab_pin.sym} 2120 1550 0 1 {name=p160 lab=AVSS}
T {MU4: W=1 L=0.5 nf=1 -- as MU0} 2300 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1550 0 0 {name=MU4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1520 0 1 {name=p161 lab=p4}
C {lab_pin.sym} 2380 1550 0 0 {name=p162 lab=T4}
C {lab_pin.sym} 2420 1580 0 1 {name=p163 lab=VSTEP}
C {lab_pin.sym} 2420 1550 0 1 {name=p164 lab=AVSS}
T {MD4: W=1 L=0.5 nf=1 -- as MD0} 2600 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 1550 0 0 {name=MD4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 1520 0 1 {name=p165 lab=p4}
C {lab_pin.sym} 2680 1550 0 0 {name=p166 lab=T4_B}
C {lab_pin.sym} 2720 1580 0 1 {name=p167 lab=AVSS}
C {lab_pin.sym} 2720 1550 0 1 {name=p168 lab=AVSS}
T {MU5: W=1 L=0.5 nf=1 -- as MU0} 2900 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3000 1550 0 0 {name=MU5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3020 1520 0 1 {name=p169 lab=p5}
C {lab_pin.sym} 2980 1550 0 0 {name=p170 lab=T5}
C {lab_pin.sym} 3020 1580 0 1 {name=p171 lab=VSTEP}
C {lab_pin.sym} 3020 1550 0 1 {name=p172 lab=AVSS}
T {MD5: W=1 L=0.5 nf=1 -- as MD0} 3200 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3300 1550 0 0 {name=MD5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3320 1520 0 1 {name=p173 lab=p5}
C {lab_pin.sym} 3280 1550 0 0 {name=p174 lab=T5_B}
C {lab_pin.sym} 3320 1580 0 1 {name=p175 lab=AVSS}
C {lab_pin.sym} 3320 1550 0 1 {name=p176 lab=AVSS}
T {MUH: W=1 L=0.5 nf=1 -- as MU0} 3500 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1550 0 0 {name=MUH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1520 0 1 {name=p177 lab=ph}
C {lab_pin.sym} 3580 1550 0 0 {name=p178 lab=H}
C {lab_pin.sym} 3620 1580 0 1 {name=p179 lab=VSTEP}
C {lab_pin.sym} 3620 1550 0 1 {name=p180 lab=AVSS}
T {MDH: W=1 L=0.5 nf=1 -- as MD0} 3800 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3900 1550 0 0 {name=MDH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3920 1520 0 1 {name=p181 lab=ph}
C {lab_pin.sym} 3880 1550 0 0 {name=p182 lab=H_B}
C {lab_pin.sym} 3920 1580 0 1 {name=p183 lab=AVSS}
C {lab_pin.sym} 3920 1550 0 1 {name=p184 lab=AVSS}
C {iopin.sym} -600 -600 0 0 {name=p185 lab=SUM}
C {ipin.sym} -600 -570 0 0 {name=p186 lab=VSTEP}
C {ipin.sym} -600 -540 0 0 {name=p187 lab=T0}
C {ipin.sym} -600 -510 0 0 {name=p188 lab=T0_B}
C {ipin.sym} -600 -480 0 0 {name=p189 lab=T1}
C {ipin.sym} -600 -450 0 0 {name=p190 lab=T1_B}
C {ipin.sym} -600 -420 0 0 {name=p191 lab=T2}
C {ipin.sym} -600 -390 0 0 {name=p192 lab=T2_B}
C {ipin.sym} -600 -360 0 0 {name=p193 lab=T3}
C {ipin.sym} -600 -330 0 0 {name=p194 lab=T3_B}
C {ipin.sym} -600 -300 0 0 {name=p195 lab=T4}
C {ipin.sym} -600 -270 0 0 {name=p196 lab=T4_B}
C {ipin.sym} -600 -240 0 0 {name=p197 lab=T5}
C {ipin.sym} -600 -210 0 0 {name=p198 lab=T5_B}
C {ipin.sym} -600 -180 0 0 {name=p199 lab=H}
C {ipin.sym} -600 -150 0 0 {name=p200 lab=H_B}
C {iopin.sym} -600 -120 0 0 {name=p201 lab=AVDD}
C {iopin.sym} -600 -90 0 0 {name=p202 lab=AVSS}
