* Bench fixture of the whole-channel benches (range, cal, frame, supply, drift): the supplies ramping
* up, the references through their source impedance and decoupling, the 5 uA bias current, the
* 10 MHz clock and the reset, the logic with its kit output cells (ctrl_io) and the next stage's load
* on OUT. A deck adds the device under test, the start pulses and, with a pixel, the photodiode, and
* the logic's mode inputs cal, gain4 and tint13..tint0 at their 50 ohm resistors here: static, from the
* parameters gain4 and tint, by benches/common/inputs_static.spice, or by sources of its own.
*
* Power-up (R3): AVDD and DVDD ramp from 0 over 1 us; rst_n stays low 10 us after they are good and
* rises between clock edges; the calibration then runs on its own.
.param tramp=1u trst=11.02u
.param vref=0.9 vbias=1.30 vcds=1.088 vcds4=1.193 vstep=0.193 vpix=0.45 vdet=1.0
* modes: gain4 (1: the x4 gain) and tint (cycles of exposure, 100: the 10 us frame), read by
* benches/common/inputs_static.spice; a row's `at` sets them
.param gain4=0 tint=100

* KLU: the whole-channel transients run ~17 % faster than on ngspice's default sparse solver with the
* same figures (kit-and-tool notes: the frame bench at tt, 5 m 34 s against 6 m 40 s). Every deck that
* includes this fixture is a transient; no .noise runs here.
.options klu

* supplies: 1 ohm source, 1 nF decoupling; i(vavdd) is the analog supply current
Vavdd avdd_s 0 PWL(0 0 {tramp} {vdd})
Ravdd avdd_s avdd 1
Cavdd avdd 0 1n
Vdvdd dvdd_s 0 PWL(0 0 {tramp} {dvdd})
Rdvdd dvdd_s dvdd 1
Cdvdd dvdd 0 1n

* references: each from a 100 ohm source with 100 pF of decoupling at the channel's pin
Vvpix vpix_s 0 PWL(0 0 {tramp} {vpix})
Rvpix vpix_s vpixc 100
Cvpix vpixc 0 100p
Vvcds vcds_s 0 PWL(0 0 {tramp} {vcds})
Rvcds vcds_s vcdsc 100
Cvcds vcdsc 0 100p
Vvbias vbias_s 0 PWL(0 0 {tramp} {vbias})
Rvbias vbias_s vbiasc 100
Cvbias vbiasc 0 100p
Vvref vref_s 0 PWL(0 0 {tramp} {vref})
Rvref vref_s vrefc 100
Cvref vrefc 0 100p
Vvcds4 vcds4_s 0 PWL(0 0 {tramp} {vcds4})
Rvcds4 vcds4_s vcds4c 100
Cvcds4 vcds4c 0 100p
Vvstep vstep_s 0 PWL(0 0 {tramp} {vstep})
Rvstep vstep_s vstepc 100
Cvstep vstepc 0 100p
Vvdet vdet_s 0 PWL(0 0 {tramp} {vdet})
Rvdet vdet_s detc 100
Cvdet detc 0 100p

* bias current: 5 uA into the channel's IBIAS pin, 100 Mohm output resistance
Iibias avdd ibias PWL(0 0 {tramp} 5u)
Ribias avdd ibias 100Meg

* clock (10 MHz, 2 ns edges) and reset, each through 50 ohm
Vclk clk_s 0 PULSE(0 {dvdd} 0 2n 2n 48n 100n)
Rclk clk_s clk 50
Vrst rst_s 0 PWL(0 0 {trst} 0 {trst + 2n} {dvdd})
Rrst rst_s rst_n 50
Rstart start_s start 50
Rcal cal_s cal 50
Rgain4 gain4_s gain4 50
Rtint13 tint13_s tint13 50
Rtint12 tint12_s tint12 50
Rtint11 tint11_s tint11 50
Rtint10 tint10_s tint10 50
Rtint9 tint9_s tint9 50
Rtint8 tint8_s tint8 50
Rtint7 tint7_s tint7 50
Rtint6 tint6_s tint6 50
Rtint5 tint5_s tint5 50
Rtint4 tint4_s tint4 50
Rtint3 tint3_s tint3 50
Rtint2 tint2_s tint2 50
Rtint1 tint1_s tint1 50
Rtint0 tint0_s tint0 50

* the logic: d_cosim, its kit output cells on DVDD
Xlogic clk rst_n start cal gain4 tint13 tint12 tint11 tint10 tint9 tint8 tint7 tint6 tint5 tint4
+ tint3 tint2 tint1 tint0 cmp rst_pix sel clamp s1 s2 s3 latch trim5 trim4 trim3 trim2 trim1 trim0
+ half g4 cmp_en cal_done cal_sat cal_err dvdd 0 ctrl_io

* next stage on OUT
Cnext out 0 1p

* Finer time steps while the comparator decides: it regenerates from a few mV in a few ns, and steps
* of 1 ns can decide it instead of the input (doc/notes/comparator-timestep.md). A calibration latches
* at its cycles 26, 29, 32, 35, 38, 41 (the search) and 57, 61 (the check transfer); the comparator
* evaluates from LATCH's rise, a few ns after that cycle's clock edge, and has decided within 33 ns
* (ss). latch_steps holds the steps to 0.5 ns from 1 ns before each of those eight edges to 59 ns
* after, with the breakpoints of sources that drive nothing but their own resistors; e0 is the clock
* edge of the calibration's cycle 0. Elsewhere steps stay at 5 ns or less, which the logic's
* interface asks (doc/notes/cosim-double-clock-edge.md). A deck that asks for a calibration on demand
* adds an instance at that calibration's cycle 0 (doc/notes/latch-step-windows.md).
.subckt latch_steps ref e0=0
V26 s26 ref PULSE(0 1 {e0 + 26*100n - 1n} 0.25n 0.25n 0 0.5n 120)
R26 s26 ref 1k
V29 s29 ref PULSE(0 1 {e0 + 29*100n - 1n} 0.25n 0.25n 0 0.5n 120)
R29 s29 ref 1k
V32 s32 ref PULSE(0 1 {e0 + 32*100n - 1n} 0.25n 0.25n 0 0.5n 120)
R32 s32 ref 1k
V35 s35 ref PULSE(0 1 {e0 + 35*100n - 1n} 0.25n 0.25n 0 0.5n 120)
R35 s35 ref 1k
V38 s38 ref PULSE(0 1 {e0 + 38*100n - 1n} 0.25n 0.25n 0 0.5n 120)
R38 s38 ref 1k
V41 s41 ref PULSE(0 1 {e0 + 41*100n - 1n} 0.25n 0.25n 0 0.5n 120)
R41 s41 ref 1k
V57 s57 ref PULSE(0 1 {e0 + 57*100n - 1n} 0.25n 0.25n 0 0.5n 120)
R57 s57 ref 1k
V61 s61 ref PULSE(0 1 {e0 + 61*100n - 1n} 0.25n 0.25n 0 0.5n 120)
R61 s61 ref 1k
.ends latch_steps
* the power-up calibration: its cycle 0 is the first clock edge (every 100 ns) after rst_n rises
Xfine 0 latch_steps e0={ceil(trst/100n)*100n}
