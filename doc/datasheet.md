# arclume -- datasheet

One self-calibrating column readout channel: CTIA pixel, clamp CDS, switched-capacitor charge amplifier
with a 6-bit trim DAC on its summing node, latched comparator, and the sequencer with its start-up
offset search. SKY130: g5v0d10v5 devices on AVDD 3.0-3.6 V; logic in sky130_fd_sc_hd on DVDD
1.62-1.98 V; -40 to 85 C. Views: the schematics (xschem) and the drawn core (Magic), the channel top
(SPICE), the controller (SystemVerilog, routed through the kit's stock OpenROAD flow), and a
real-number model of the channel (SystemVerilog, Icarus) whose parameters come from block simulations.

Contents: operation, pins, the channel's figures, read-noise budget, blocks, layout, crossings and
mismatch, the real-number model and its records, the logic, known limits.

**Where the figures come from.** Four blocks are drawn in Magic (layout/*.tcl): charge_amp with its
OTA, cds_clamp, trim_dac and level_shifter (every control's shifter); every bench simulates them
**extracted** (capacitance only). The pixel, bias bank, comparator, down shifter and kit cells are
**schematic** (junction areas, estimated wire loads between blocks). Each table names its run.
Corners: tt 3.3 V 27 C; ss 3.0 V -40 C (MIM and resistors high, DVDD 1.62 V); ff 3.6 V 85 C (low,
DVDD 1.98 V). Unless a table says otherwise, the figures of the benches that run the logic (`cal`,
`frame`, `early`, `supply`, `modes`, `first_frame`, `cosim`, `drift`, `model`, `logic`, `flow`) come
from one simulation of them (`signoff sim signoff/arclume.toml BENCHES -j 8` on commit 97aadc8,
2026-12-24 17:58 to 18:22 UTC), and the other benches' from one simulation of every bench but `logic`
and `flow` on commit fa45faa (2026-12-24 15:07 to 15:30 UTC), whose sources they have kept; drawn
blocks extracted. These are the runs that the README's tables name. The drawn blocks' figures from
their own `signoff run signoff/CELL.toml` come from `.ci/run` on a clean clone of commit 043e431
(2026-12-23 23:47 to 2026-12-24 01:04 UTC), and none of those blocks has changed since. Figures from
earlier runs say so.

## Operation

- **Power-up.** Hold rst_n low at least 10 us after AVDD and DVDD are good. While rst_n is low the
  logic holds the reset state (pixel reset and select on; clamp, S1, S3 closed; S2 open; trim at rest,
  code 32 with the half unit at VSTEP).
- **Calibration** (cycles of the 10 MHz clock after rst_n's release; the pixel stays in reset):
  cycles 0-17 reset state; 18 clamp opens; 19 S3 opens; 20 S1 opens; 21 S2 closes with code 32; 24 the
  half unit drops (OUT rises half a step, so the search ends on the nearer code); latches at 26 + 3k,
  bit 5 - k kept while OUT(trial) > VREF. Then the check transfer: 42-47 reset state (S1 shares C1's
  plate onto B, and the clamp settles B again: doc/notes/check-reclamp.md); 48 clamp opens; 52 S3
  opens (four times the search's clamp-to-S3 interval); 53 S1; 54 S2 closes with code c - 1; latch at
  57 (must read OUT > VREF); 58 code c + 2; latch at 61 (must read OUT < VREF). At 62 the channel
  idles with code c: cal_done = 1 (63 clock edges after the release), cal_sat if the code is 0 or 63,
  cal_err if a check failed. A flagged code is not to be used: release rst_n again, later.
- **Frame** (on a rising edge of start, taken when idle): 0-4 reset state; 5 pixel reset opens, the
  clamp stays closed HOLD = 7 cycles (0.7 us: the CTIA settles the reset switch's release and takes
  up the light's ramp, while a glint can climb only 0.7 us at the CTIA's slew before the clamp takes
  its reference: doc/notes/overexposure-glint.md); 12 clamp opens, integration of N = tint cycles;
  N + 12 S3 opens; N + 13 S1 opens; N + 14 S2 closes with the code; OUT is valid 400 ns later
  (11.8 us after start at N = 100; a 1 V step settles to 0.1 % in 187 ns at ss, -40 C, in the first
  lit frame after a calibration too: `first_frame`). From N + 15 the channel idles: pixel reset and clamp closed, S2
  holding OUT. It stays busy 8 cycles after S2 closes (OUT valid, then held 400 ns for the next
  stage): the next frame or calibration starts at N + 22 at the earliest.
- **Exposure (tint[13:0]).** The clamp-open-to-S3-open interval in cycles of 100 ns, read at the edge
  that begins the frame: 10 (1 us) to 10,000 (1 ms); values below 10 give 10, above 10,000 give
  10,000 (0 -> 10, 9 -> 10, 10,001 -> 10,000, 16,383 -> 10,000: the logic bench holds each). 100 is
  the specification's frame (10 us). A change of tint during a frame changes nothing until the next.
- **x4 gain (gain4 in, g4 out).** gain4 asks for C1/C2 = 4 (a second C1 bank joins C1, the output
  band limit CL is switched out, and the clamp takes VCDS4 in place of VCDS, so that the dark level
  stays at VREF). It reaches the switches only through the logic's gain register g4, which takes the
  synchronised pin at cycle 2 of every calibration (power-up or on demand). While the pin and g4
  differ, cal_done is low: the code in use belongs to the other gain. Raise gain4, then ask for a
  calibration (cal); frames meanwhile run in the gain of the last calibration.
- **Calibration on demand (cal).** A rising edge of cal (asynchronous; high and low at least two
  cycles each) runs the whole calibration above (search and check transfer) from its cycle 0, with no
  rst_n: cal_done falls 2-3 edges after the request and rises at its cycle 62. cal_sat and cal_err
  describe the last calibration.
- **Requests while busy.** A cal or a start that lands in a calibration or a frame is held and runs
  at the first idle edge (the calibration first when both wait); more edges of the same pin merge
  into one request; rst_n clears both. start is synchronous to the clock (a frame at the edge that
  sees it rise); a start held high across the end of a calibration or a frame starts one frame only.
  The logic bench (`logic`) holds each of these cases.
- **Comparator asleep (cmp_en, inside the channel).** The comparator's preamplifier is awake from the
  first cycle of every calibration (2.6 us before its first latch) to 5 cycles after cal_done rises,
  asleep otherwise (its tail units cut at their sources; VBP_CMP, which also sets the OTA's tail, is
  left alone; its input switched off OUT and the pair's gates held at VREF, so that a sleeping
  pair takes no charge from OUT as OUT climbs in a frame). Its sleep moves OUT by a settled 0.1 mV
  or less; it lands once OUT has been valid after
  the calibration (doc/notes/comparator-sleep-kick.md).
- **Idle.** After calibration and after each frame the channel idles with the pixel in reset, the
  clamp closed and S2 holding OUT with the code; the comparator sleeps. A lit pixel never saturates
  while it waits.

```
 rst_n   ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 clamp   ~~~~~~~~~~\____________________________/~~~~\_________________/~~~~~~~~~~~~~~~~~~
 S3      ~~~~~~~~~~~\___________________________/~~~~~~~~~\_______________________________
 S2      ___________ /~~~~~~~~~~~~~~~~~~~~~~~~~~\____________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 latch   __________________|___|___|___|___|___|_________________|__|_____________________
 cal_done _____________________________________________________________/~~~~~~~~~~~~~~~~~~
          0         18 19 21  26 ...      41 42     48   52 54  57 61 62   (cycles after release)
```

A calibration on demand in x4 after a power-up calibration in x2 (the `cal` and `modes` benches run
this sequence; cycles of the calibration from the edge that begins it):

```
 gain4    ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 cal      __________/~~~\___________________________________________________________
 cal_done ~~~~~~~\_______________________________________________________/~~~~~~~~~~~~
 g4       _____________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 cmp_en   ___________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
 clamp    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____/~~~~~~~~~~\_______/~~~~~~~~~~~~~~~~~~~~~~
          gain4 up: cal_done falls   0  2 (g4 = gain4)  18 ... 42 48 ... 62 (cal_done)  67 (asleep)
```

A frame of exposure N = tint (cycles from the edge that takes start; N taken into 10..10,000):

```
 start    __/~\_______________________________________________________________________
 rst_pix  ~~~~~~~~~\_________________________________________________/~~~~~~~~~~~~~~~~~
 clamp    ~~~~~~~~~~~~~~~\_______________________________________________/~~~~~~~~~~~~~
 S3       ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____________________
 S1       ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\__________________
 S2       ~~~~\______________________________________________________________/~~~~~~~~~~~
 OUT      ----reset level-------------------------------------------------<valid, held>
          0   5 (reset opens)  12 (clamp opens)  <- N cycles ->  N+12  N+13  N+14  N+18 valid
```

## Pins

| pin | what |
|---|---|
| AVDD, AVSS | 3.0-3.6 V analog supply |
| DVDD, DVSS | 1.62-1.98 V supply of the level shifters' inputs and the decision's output |
| PD | the CTIA input; the photodiode (100 fF bench model) sits between PD and the detector common |
| VPIX 0.45 V, VCDS 1.088 V, VCDS4 1.193 V, VBIAS 1.30 V, VREF 0.90 V, VSTEP 0.193 V | references, each fed through 100 ohm with 100 pF of decoupling at the pin, as in every testbench of the channel; a weaker source is characterised only in the calibration (Known limits); VCDS4 is the clamp's reference in x4 (VBIAS - (VBIAS - VREF) / 4, set so that the x4 dark level before trim lies on the same side of VREF as x2's, +7..+27 mV) |
| IBIAS | 5 uA into the pin |
| RST_PIX SEL CLAMP S1 S2 S3 LATCH TRIM5..0 HALF | 1.8 V controls from arclume_ctrl, active high |
| G4 | 1.8 V, from arclume_ctrl's gain register: 1 = x4 (second C1 bank, CL out, VCDS4) |
| CMP_EN | 1.8 V, from arclume_ctrl: 1 = comparator's preamplifier awake |
| CMP | 1.8 V decision: 1 when OUT > VREF |
| OUT | dark at VREF, rising with light; drives 1 pF |
| arclume_ctrl: clk, rst_n, start, cal, gain4, tint[13:0], cmp in; the controls above (with g4 and cmp_en), cal_done, cal_sat, cal_err out | the logic, 10 MHz; start and tint synchronous to clk, cal and gain4 asynchronous (two-stage synchronisers) |

## Channel (x2; the runs of commits 97aadc8 and fa45faa)

| | tt | ss | ff |
|---|---|---|---|
| conversion gain, 40 fC frame (`frame`) | 25.3 mV/fC | 22.7 mV/fC | 28.3 mV/fC |
| weakest signal, 0.4 fC (`frame`) | 9.99 mV | 9.00 mV | 11.08 mV |
| dark level after a calibration lit at 4 nA, OUT - VREF (`frame`) | -0.43 mV | -0.90 mV | +0.19 mV |
| linear range above dark / INL over 1.4 V (`range`, no logic, code 32) | 1.899 V / 0.132 % | 1.698 V / 0.079 % | 2.126 V / 0.187 % |
| calibration, clock edges from rst_n's release to cal_done (`cal`) | 63 | 63 | 63 |
| residual offset (`cal`) | 1.21 mV worst of 20 seeds (mean 0.58) | 0.83 mV nominal | 0.71 mV nominal |
| calibration at ss, 3.0 V, 85 C, 8 seeds and nominal (`cal` at 85 C): flags; residual; OUT - VREF at check A / check B | | 0; 1.75 mV worst; +2.88 mV least / -1.30 mV greatest | |
| offset before trim (`cal`) | 17.6..21.5 mV (20 seeds; nominal 19.6) | 10.2 mV | 30.8 mV |
| settling of a 1 V step to 0.1 % (`settle`) | | 183.9 ns (-40 C); 248.5 ns (85 C) | |
| settling of a 1 V step to 0.1 %, first lit frame after a calibration, whole channel with its logic (`first_frame`) | | 187.3 ns (-40 C) | |
| analog supply current over a frame, comparator asleep (`supply`) | 109.6 uA | | |
| read noise after CDS, 85 C, estimate (`noise`) | 507.4 uV rms | | |
| offset drift, calibrated at 27 C, code held, to -40 / 85 C (`drift`) | 1.40 mV worst | | |
| rst_n released 2 / 4.5 / 6 / 8 us after the supplies (`early`): flag, or dark offset | flagged / 0.43 / 0.43 / 0.43 mV | flagged / 2.86 / 0.81 / 0.87 mV | 2.00 / 0.19 / 0.19 / 0.19 mV |
| 4 nA frame after 100 us of idle against back to back (`frame`) | 0.002 mV | 0.013 mV | 0.002 mV |

The 40 fC gain is (C1/C2) x alpha x Gsf / Cint with the charge amplifier's 1.84-1.88 in place of 2; the
MIM corners move Cint by about +-15 %, which the ss and ff columns show. Read noise frozen into the
trim code by the single calibration transfer (about 0.3 mV rms) is invisible to the noiseless
transient and adds to the residual offset's spread (design review R8); the real-number model carries
it (one draw per transfer), and its record over 10,000 channels includes it (Real-number model, below).

Curves from the same runs' waveforms (generated by arclume/plot.py, as `make plots` draws them:
`cal` and `frame` from the run of commit 97aadc8, `range` and `settle` from that of fa45faa; drawn
blocks extracted, the rest schematic): OUT above dark against charge at the
three corners (`range`), the charge amplifier's settling at ss (`settle`, -40 C), the calibration at
ss (`cal`: the search, the check transfer and cal_done, then the calibration on demand in x4), and
the whole channel at tt (`frame`: power-up, a lit calibration, dark, 40 pA and 4 nA frames, 100 us of
idle, one more frame, then the frames at tint 25).

![range](img/range.png)
![settling at ss](img/settle_ss.png)
![calibration at ss](img/cal_ss.png)
![frame at tt](img/frame_tt.png)

## Modes (whole channel, same runs)

| | tt | ss | ff | run |
|---|---|---|---|---|
| x4 gain ratio, x4 over x2 (4 nA over 2.5 us in each gain, over its dark frame) | 1.783 | 1.785 | 1.783 | `modes` |
| x4: linear range above dark / INL over 1.4 V (0 to 37.5 fC, tint 50) | 1.697 V / 0.100 % | 1.524 V / 0.044 % | 1.892 V / 0.166 % | `range` at gain4 1 |
| x4: settling of a 1 V step to 0.1 %, -40 C / 85 C | | 138.0 / 192.2 ns | | `settle` at gain4 1 |
| x4: charge-amplifier loop, least phase margin | 80.7 deg | 82.1 deg | 79.2 deg | `ota_loop` at gain4 1 |
| x4: offset before trim, calibration on demand | 17.8 mV | 8.2 mV | 29.3 mV | `cal` |
| x4: residual offset after a calibration on demand | 1.46 mV worst of 20 seeds (mean 0.68), 0 flags | 0.44 mV nominal | 0.34 mV nominal | `cal` |
| x4: calibration on demand at ss, 3.0 V, 85 C, 8 seeds and nominal: flags; residual; OUT - VREF at check A / check B | | 0; 1.29 mV worst; +3.43 mV least / -1.75 mV greatest | | `cal` at 85 C |
| x4: 0.4 fC signal / over the ratio | 17.84 / 10.00 mV | 16.03 / 8.98 mV | 19.75 / 11.08 mV | `modes` |
| x4: read noise at OUT, 85 C (estimate) / over the ratio | 863.1 / 484.0 uV | | | `noise` at gain4 1 |
| x4 dark frame after a power-up calibration in x2, gain4 raised and a calibration on demand (lit at 4 nA) | 0.17 mV, unflagged | 0.85 mV, unflagged | 1.03 mV, unflagged | `modes` |
| cycles of a calibration on demand, from its first cycle to cal_done | 63 | 63 | 63 | `cal` |
| exposure: 4 nA at tint 25 against tint 100, off proportion (row: 1 %) | 0.21 % | 0.88 % | 1.39 % | `frame` (**unmet**) |
| readout's own dark signal over 1 ms (photodiode open), x2 / x4 | 0.003 / 0.005 mV | 0.0001 / 0.0001 mV | 4.00 / 6.83 mV | `dark_leak` |
| OUT's step as the comparator falls asleep after a calibration | 0.051 mV | 0.027 mV | 0.047 mV | `sleep` |
| analog supply current over a frame, comparator asleep (120 uA awake) | 109.6 uA | | | `supply` |

The ratio is 1.78, not 2: the charge amplifier alone gives 1.98 (block figures below), and in x4 the
clamp's capacitance divides the column's step between Cc and the larger C1 bank (alpha 0.810 against
0.893). The x4 rows' limits that scale with the ratio use this measured ratio. **The 1 ms record**: a
whole dark frame of tint 10,000 at ff, the channel with its logic, reads 3.92 mV of dark signal, the
frame at tint 100 before it 0.07 mV (`make long-frame`, doc/long-frame.md, commit c2ed28b, 59
minutes); the row above estimates the same 1 ms from a leakage rate in CI (4.00 mV in x2).

## Overexposure (the run of commit fa45faa, `glint` bench)

The channel saturates monotonically. Light beyond the range raises OUT to its saturation and holds it
there: with tint 25 (a 2.5 us exposure), frames lit at 4, 10, 20, 40, 100, 200, 400, 700 and
1,000 nA read above dark

| | 4 nA | 10 nA | 40 nA | 100 nA | 400 nA | 1 uA | PD's lowest | next dark frame |
|---|---|---|---|---|---|---|---|---|
| tt | 0.253 V | 0.630 V | 2.115 V | 2.255 V | 2.251 V | 2.255 V | +0.150 V | 0.51 mV off |
| ss | 0.229 V | 0.570 V | 1.906 V | 1.929 V | 1.909 V | 1.919 V | +0.121 V | 1.28 mV off |
| ff | 0.280 V | 0.698 V | 2.338 V | 2.532 V | 2.538 V | 2.539 V | +0.192 V | 0.36 mV off |

Every glint reads above the 4 nA frame (least margin 377 / 341 / 418 mV, at 10 nA), and above
100 nA OUT stays within 20 mV of its saturation (at ss it dips 20 mV from 100 to 200 nA). The
pixel's anti-blooming device feeds the photocurrent once the CTIA saturates, so PD stays above
+0.12 V (the row asks more than AVSS - 0.3 V), and the clamp holds for only 0.7 us after the pixel's
reset opens, so that a glint climbs little before the clamp takes its reference
(doc/notes/overexposure-glint.md). Not met: where the exposure is so long that the 4 nA frame
saturates too (tint 400, 160 fC), a glint reads up to 133 mV (ss) below it; both read above the
linear range's top, as saturated (signoff/pending).

## Read-noise budget (tt, 85 C, output-referred, `noise`, the run of commit fa45faa)

| term | uV rms at OUT, x2 |
|---|---|
| charge-amplifier OTA: frozen on SUM as S3 opens 256, during the transfer 179, combined with their correlation | 306 |
| CTIA (M1, M2 and the open reset switch; CL 3 pF) | 229 |
| follower, column sink and column wire | 191 |
| bias bank (VBP, VBN_COL feeds) | 155 |
| S1's kT/C on C1 / S3's kT/C on C2 | 130 / 92 |
| pixel reset's release: the residue the 0.7 us clamp hold leaves | 129 |
| trim switches (frozen and held) / S2 held / the gain's mode switches | 74 / 21 / 23 |
| clamp's kT/C on B (9.6 pF) / references | 42 / 11 |
| **total (rss)** | **507.4 (limit 600)** |

OUT's load in a frame is the next stage and the sleeping comparator, whose input is then switched off
OUT. In x4 the same bench gives 863.1 uV at OUT (`noise --at gain4=1`), 484.0 uV over the
measured gain ratio 1.783, against the 600 uV that the x4 row allows there.

The method (design review R5): `.noise` with every switch open for the amplifiers, each term referred
to OUT by its gain and shaped by the CDS difference; closed switches as kT/C of the capacitance they
leave, or 4kT/gds through their plate capacitance (gds from replicas of the schematic's switches at
the amplify phase's bias, since the extracted devices lose their names); sparse solver.

## Blocks

The block benches that no row uses (`pixel`, `trim`, `comparator`, `shifters`) ran at each corner in
the run of commit fa45faa named at the top, as did the loop margins; the drawn blocks' own rows come
from their configurations in the CI of commit 043e431.

| block | figure | tt | ss | ff | run |
|---|---|---|---|---|---|
| ctia_pixel | reset level (PD) | 1.40 V | 1.51 V | 1.29 V | `pixel` (schematic; clamp extracted) |
| | CTIA swing at 75 fC | 1.16 V | 1.03 V | 1.31 V | `pixel` |
| | AVDD - CTIA output at 75 fC (load headroom) | 0.68 V | 0.40 V | 0.92 V | `pixel` |
| | front end's AVDD current in reset | 38.3 uA | 38.0 uA | 38.7 uA | `pixel` |
| | CTIA loop, least phase margin | 88.6 deg | 88.0 deg | 88.7 deg | `ctia_loop` (whole run) |
| cds_clamp | alpha = dB / dCOL with C1 on B | 0.893 | 0.893 | 0.894 | signoff/cds_clamp.toml (extracted) |
| | alpha in x4 (C1 and C1x, 2 pF, on B) | 0.810 | 0.810 | 0.811 | signoff/cds_clamp.toml (extracted) |
| | node B at 75 fC | 2.16 V | 2.04 V | 2.29 V | `pixel` |
| charge_amp | settling of a 1 V step, block alone | 232 ns | 229 ns | 227 ns | signoff/charge_amp.toml (extracted) |
| | closed-loop gain dOUT/dB | 1.876 | 1.891 | 1.857 | signoff/charge_amp.toml (extracted) |
| | loop, least phase margin, the comparator asleep on OUT | 75.1 deg | 74.5 deg | 74.9 deg | `ota_loop` |
| | x4: settling of a 1 V step, block alone | 204 ns | 202 ns | 198 ns | signoff/charge_amp.toml (extracted) |
| | x4: closed-loop gain dOUT/dB | 3.716 | 3.751 | 3.675 | signoff/charge_amp.toml (extracted) |
| | x4: loop, least phase margin | 80.7 deg | 82.1 deg | 79.2 deg | `ota_loop --at gain4=1` |
| | OTA supply current, either gain | 67.6 uA | 63.2 uA | 70.9 uA | benches/charge_amp_block.sp (a block run of the `model` bench; run of 2026-12-23 before the level shifter was drawn) |
| trim_dac | step, in the channel | 2.001 mV | 2.190 mV | 1.822 mV | `trim` |
| | worst DNL / INL | 0.013 / 0.050 LSB | 0.010 / 0.028 LSB | 0.015 / 0.074 LSB | `trim` |
| | worst DNL, block alone | 0.012 LSB | 0.010 LSB | 0.015 LSB | signoff/trim_dac.toml (extracted) |
| | half unit | 0.55 LSB | 0.58 LSB | 0.54 LSB | `trim` |
| comparator | offset (nominal) | -0.017 mV | -0.010 mV | -0.016 mV | `comparator` (schematic) |
| | hysteresis | 0.10 mV | 0.12 mV | 0.09 mV | `comparator` |
| | latch command to CMP, slowest | 22.5 ns | 32.0 ns | 18.2 ns | `comparator` |
| | supply current, awake | 12.2 uA | 10.5 uA | 14.0 uA | `comparator` |
| level_shifter | delay rise / fall (Y) | 0.42 / 2.82 ns | 0.58 / 3.69 ns | 0.34 / 2.41 ns | `shifters` (extracted) |
| | static AVDD current | 0.03 nA | 0.01 nA | 1.1 nA | `shifters` |
| down_shifter | delay rise / fall | 0.19 / 0.77 ns | 0.28 / 1.11 ns | 0.14 / 0.61 ns | `shifters` (schematic) |

**Gain x4 (blocks).** G4 high (static, AVDD level, changed only in the reset state) joins a second C1
bank C1x to C1 (C1/C2 = 4 with C2 unchanged, so the trim step and S3's injection at OUT stay as in x2),
switches the band limit CL out (x4 then settles faster than x2), and makes the clamp take VCDS4 =
1.193 V (the dark level before trim then sits where x2's does: trim bench, code 32, +16.2 / +7.2 /
+26.8 mV at tt / ss / ff against x2's +15.8 / +7.5 / +25.7 mV; runs of 2026-12-23 on the design with
the x4 gain, core extracted). The gain ratio x4/x2: 1.98 for the charge amplifier alone (block rows
above), 1.78 for the whole channel (Modes, above), where the clamp's alpha falls from 0.893 to 0.810
with the larger C1 bank on B (doc/notes/charge-amp-x4.md).

The trim step follows the MIM corner (the kit widens every MIM side by a fixed amount, which moves a
1.4 um unit far more than C2, and the drawn array adds 0.69 fF of wiring to every unit): the search
still ends within half a step, +-1.1 mV at ss (doc/notes/trim-step-mim-corner.md,
trim-dac-layout.md).

## Layout

| block | size | DRC | LVS | picture |
|---|---|---|---|---|
| charge_amp (OTA; C1x C1 C2 C1 C1x in 2 x 5 common-centroid in 18 dummies; CL; S1-S3; mode switches MG1, MG2, MCL, MCX) | 136.8 x 82.5 um | 0 | match (29 devices, 15 ports) | doc/img/charge_amp.png |
| cds_clamp (Cc as two stacked MIM pairs, B in the middle; clamp TG; mode gates to VCDS, VCDS4; column sink) | 96.5 x 38.0 um | 0 | match (9 devices, 11 ports) | doc/img/cds_clamp.png |
| trim_dac (63 units and the half unit in an 8 x 8 common-centroid grid, dummy ring, 14 switches in a row) | 42.5 x 48.5 um | 0 | match | doc/img/trim_dac.png |
| level_shifter (cross-coupled pair and its pull-downs mirrored about the cell's axis, output inverters at the ends, the DVDD inverter in a row of its own) | 15.5 x 21.8 um (337 um2) | 0 | match (10 devices, 7 ports) | doc/img/level_shifter.png |

DRC is the kit's KLayout deck and Magic's full rules, LVS Magic and netgen, both from each block's
`signoff run signoff/CELL.toml` in the CI of commit 043e431 (SIGNOFF PASS for each). The level
shifter's own row, its worst delay from a kit buffer into 100 fF on each output, extracted: 2.81 /
3.68 / 2.39 ns at tt / ss / ff and 3.11 ns at DVDD 1.62 V with AVDD 3.6 V, -40 C (limit 10 ns,
signoff/level_shifter.toml; doc/notes/level-shifter-layout.md). The pictures are drawn from the GDS
by `make layout-png` (arclume/layout_png.py, KLayout's Python module).

![charge_amp](img/charge_amp.png)
![cds_clamp](img/cds_clamp.png)
![trim_dac](img/trim_dac.png)
![level_shifter](img/level_shifter.png)

## Crossings and mismatch

`make crossings` runs each block's shortest bench and the whole-channel `cal` and `frame` once at the
crossings that the specification's ranges allow (ss at 85 C; ff at 3.0 V and DVDD 1.62 V, 85 C; ff at
-40 C and 3.6 V; ss devices with MIM and resistors low; ff devices with them high): doc/crossings.md,
with its run named there. `make mismatch` runs 20 seeds of the comparator's offset, the trim step and
DNL, the drawn charge amplifier's gain and the residual offset at ss and ff: doc/mismatch.md. Both are
generated by arclume/records.py from their runs alone; neither is in CI.

Crossings (run of 2026-12-23 00:58-01:20 UTC, commit 0869260, core extracted; every figure from
doc/crossings.md): every row met at every crossing, no run stopped. The closest figures:

| figure | least margin | where |
|---|---|---|
| settling of a 1 V step (`settle`, channel) | 296.7 ns of 400 | ss_hot (kept as the row settling_ss_hot; first cut with the band limit: 386 ns, doc/notes/settling-at-ss-hot.md) |
| settling, charge_amp alone (`charge_amp_block`) | 305.3 ns of 400 | ss_hot |
| dark offset after a lit calibration (`frame`) | 0.79 mV of 4 | ff_lowv_hot (first cut with CL 3 pF: 4.52 mV at ff_rc_high, doc/notes/dark-offset-reset-release.md) |
| 40 fC signal (`frame`) | 0.887 V, limit 0.75..1.7 | ff_rc_high |
| weakest signal (`frame`) | 8.74 mV, limit 8..16.6 | ff_rc_high |
| residual offset, nominal (`cal`) | 1.37 mV of 4 | ss_hot |
| OTA / CTIA phase margin | 73.7 / 88.5 deg, limit 60 | ss_rc_low |
| pixel load, AVDD - CTIA output at the 75 fC top of the range stimulus (`pixel`, no row) | 0.08 V | ss_rc_low (MIM low: Cint small, the 75 fC swing 1.28 V); the whole path's linear range there is 1.83 V with 0.08 % INL (`signoff sim signoff/parts/crossings.toml range --corner ss_rc_low`, 2026-12-23, same commit): the range row holds, and the top points sit beyond 1.4 V above dark |

Mismatch (run of 2026-12-23 01:19-01:37 UTC, commit 0869260, core extracted; doc/mismatch.md), 20
fixed seeds each:

| item | mean | sigma | worst | limit |
|---|---|---|---|---|
| comparator offset, tt (schematic) | +0.07 mV | 0.55 mV | 1.19 mV | budget sigma 0.68 mV |
| trim step, tt | 2.001 mV | 0.001 mV | 2.002 mV | - |
| trim DNL, tt | 0.027 LSB | 0.017 LSB | 0.078 LSB | 0.25 LSB (budget) |
| residual offset, ss | 0.62 mV | 0.52 mV | 1.99 mV | 4 mV (the row holds at tt) |
| residual offset, ff | 0.90 mV | 0.61 mV | 2.47 mV | 4 mV (the row holds at tt) |
| offset before trim, ss / ff | 12.9 / 34.2 mV | 0.82 / 0.86 mV | 14.5 / 35.8 mV | trim range +-62 mV |
| charge-amplifier gain, tt (block alone) | 1.8607 | 0.0006 | 1.8597 | 1.8..2.0 (budget) |

The residual at tt over 20 seeds is the row residual_offset (2.15 mV worst, README). Residual
offsets are magnitudes, so their mean is no signed mean.

## Real-number model

`model/arclume_channel_model.sv` is the analog side of one channel as the controller sees it, for
Icarus: the same 1.8 V controls in (rst_pix, sel, clamp, s1, s2, s3, latch, trim[5:0], half), the
decision cmp out, OUT as a real, and the photocurrent in as a real (iph_a, amperes). It runs with the
same `arclume_ctrl` RTL that the channel benches run in d_cosim. Its equations, as its head comment
gives them (q: charge on the CTIA since the pixel reset opened; t: time since the supplies started):

| stage | equation | parameters |
|---|---|---|
| CTIA | v_cto = -dv_rise(t) + s (1 - FE_CURV s), s = q / CINT | CINT_F, FE_CURV_PER_V |
| power-up | dv_rise: PIX_RISE_V until PIX_RISE_DELAY_S, then falling at PIX_SLEW_V_PER_S down to PIX_TAIL_V, then PIX_TAIL_V exp(-t' / PIX_RISE_TAU_S) | PIX_RISE_V, PIX_RISE_DELAY_S, PIX_SLEW_V_PER_S, PIX_TAIL_V, PIX_RISE_TAU_S |
| follower | v_col = GSF v_cto | GSF |
| clamp | v_B = VCDS + CLAMP_INJ + ALPHA (v_col - v_col when the clamp opened); VCDS while closed | ALPHA, CLAMP_INJ_V |
| sample | v_1 = v_B as S3 opens (bottom-plate sampling) | |
| transfer | OUT = VREF + OUT_OFFSET + G_CA y (1 - CA_CURV G_CA y) + STEP (W(32) - W(code)) + STEP HALF (1 - half) + n, y = v_1 - VCDS, while S2 is closed; W(c) sums the set bits' TRIM_Wk | G_CA, CA_CURV_PER_V, OUT_OFFSET_V, STEP_V, HALF_LSB, TRIM_W0_LSB..TRIM_W5_LSB |
| limits | OUT clipped to OUT_MIN_V..OUT_MAX_V; VBIAS while S3 is closed | OUT_MIN_V, OUT_MAX_V, VBIAS_V |
| noise | n ~ N(0, NOISE_OUT_V), one draw a transfer: the single calibration transfer's noise stays in all its compares (design review R8) | NOISE_OUT_V, SEED |
| comparator | at latch's rise, cmp = (OUT - VREF - CMP_OFFSET + h > 0) after CMP_DELAY_NS; h = +-CMP_HYST / 2 toward the last decision | CMP_OFFSET_V, CMP_HYST_V, CMP_DELAY_NS |
| x4 (g4 = 1) | the clamp takes VCDS4; the transfer G_CA4, CA_CURV4, OUT_OFFSET4, STEP4 in place of x2's; ALPHA4 for ALPHA, and the clamp's step scaled by ALPHA4 / ALPHA; a transfer keeps the gain of its sample | G_CA4, CA_CURV4_PER_V, ALPHA4, VCDS4_V, OUT_OFFSET4_V, STEP4_V |
| comparator asleep | a latch while cmp_en is low, or less than CMP_WAKE_NS after it rose, decides wrong and is counted (the logic bench holds it at none) | CMP_WAKE_NS |

**Where the parameters come from.** The command bench `model` (arclume/bench/model.py,
signoff/parts/model.toml) runs, at each corner and in the row's gain (`at = {gain4 = 1}` for the x4
rows), the block benches that give them, with the drawn blocks extracted: `benches/pixel.sp` at 20,
40 and 75 fC, read at the frame's instants (0.7 us after the reset's release and 10 us later: CINT_F,
GSF, FE_CURV_PER_V), `benches/model/pixel_rise.sp` (the pixel's climb after power-up),
`benches/cds_clamp_block.sp` (ALPHA, CLAMP_INJ_V; ALPHA4 in x4), `benches/charge_amp_block.sp` at
five input steps (G_CA, CA_CURV_PER_V and the limits; G_CA4, CA_CURV4_PER_V in x4), `benches/sleep.sp`,
the readout's own transfer at code 32 with the comparator awake (OUT_OFFSET_V, or OUT_OFFSET4_V: its
offset before trim less the clamp's step through the gain; doc/notes/model-pretrim-term.md),
`benches/trim.sp` (STEP_V or STEP4_V, HALF_LSB, each bit's weight) and `benches/comparator.sp`
(offset, hysteresis, delay); the references are the fixture's. Every block bench drives its switches
as the channel does, from a kit buffer through the level shifter. The bench writes `params.svh`
(named overrides) and `params.txt` (each value with the run it came from) into its run folder, runs
the whole path on transistors (calibration at power-up, then frames of 0, 20 and 40 fC; in x4 with
gain4 high from the start and frames of 0, 10 and 20 fC), runs the model with the RTL on the same
stimulus (`benches/model/model_run.sv`), and prints the conversion gain of each with
`gain_error_pct`, both offsets before trim with `pretrim_error_mv`, and both trim codes with
`code_error`. Benches share no results; nothing is cached.

To use the model on its own: run the model bench at a corner, then compile with its parameters,

    signoff sim signoff/arclume.toml model --corner tt --out build/model_tt
    iverilog -g2012 -I build/model_tt/spec/model/tt -s model_run \
        rtl/arclume_ctrl.sv model/arclume_channel_model.sv benches/model/charge_window.sv \
        benches/model/model_run.sv
    vvp -n a.out +stim=STIMULUS      # the stimulus format is in benches/model/model_run.sv's head

or instantiate `arclume_channel_model #(`include "params.svh") chan (...)` in a bench of your own.
Without a parameter file it takes the typical corner's defaults.

What the model leaves out: OUT settles at once (the transistors take up to 0.3 us; the controller
gives two cycles); B settles at once when the clamp closes, so the share of C1's plate onto B at the
check transfer's start is not in it (the transistors take 110 to 125 ns a time constant at ss, 85 C;
the controller gives six cycles: doc/notes/check-reclamp.md); the CTIA's lag (the front end's conversion is taken at the frame's instants, which
holds it for a 10 us exposure, not for others); a deselected pixel; noise other than one draw per
transfer.

**Model against transistors** (the `model` bench in the run named at the top; the
model's parameters from block runs with the drawn blocks extracted, the whole path on transistors
with them extracted and the rest schematic):

| | tt | ss | ff |
|---|---|---|---|
| conversion gain, transistors / model (3 frames: 0, 20, 40 fC) | 25.308 / 25.494 mV/fC | 22.665 / 22.827 mV/fC | 28.297 / 28.527 mV/fC |
| gain_error_pct (row model_gain, at most 2 %) | 0.73 % | 0.72 % | 0.81 % |
| dark frame, transistors / model | 0.8996 / 0.8994 V | 0.8991 / 0.8992 V | 0.9002 / 0.9008 V |
| offset before trim, transistors / model (row model_pretrim, at most 1 mV apart) | 19.59 / 19.51 mV | 10.22 / 10.23 mV | 30.83 / 30.08 mV |
| trim code after calibration, transistors / model (row model_code, at most 1 apart) | 42 / 42 | 37 / 37 | 49 / 48 |
| residual after calibration, transistors / model | +0.24 / -0.57 mV | +0.35 / -0.76 mV | +0.10 / +0.84 mV |
| x4 (frames of 0, 10, 20 fC): gain, transistors / model; error | 45.15 / 45.74 mV/fC; 1.29 % | 40.49 / 41.02 mV/fC; 1.32 % | 50.41 / 51.09 mV/fC; 1.35 % |
| x4: offset before trim, transistors / model | 17.73 / 17.47 mV | 8.27 / 8.18 mV | 29.31 / 28.42 mV |
| x4: trim code, transistors / model | 41 / 41 | 36 / 36 | 48 / 48 |

G1 is met: the model's offset before trim now carries the readout's own transfer at code 32 with the
comparator awake, which the block benches had missed (doc/notes/model-pretrim-term.md), and its codes
equal the transistors' at every corner in both gains but ff in x2, where the offsets before trim lie
0.75 mV apart and the codes one apart (the row allows one). Its gain reads 0.7 to 1.4 % high: its
curve bends less than the transistors' (below). The x4 offset at ff is 0.89 mV apart (row: 1 mV).

The model's parameters at each corner, with the block run each came from, are in the bench's
params.txt (build/signoff/arclume/spec/model/CORNER/ in a sign-off run); doc/model-records.md
tabulates them. The planted
fault wire_load_units_on_b (tests/faults/wire_load_units_on_b.patch: the channel top's wire load on B
typed 20p for 20f) leaves every block bench, and so the model, as it was, and moves the whole path's
gain to a third; in CI the fault is judged on the x4 linear range, which falls short of 1.4 V (caught
in the CI of commit 043e431), and the model's gain row fails on it too (185 to 233 % in the run of
commit 6d65378).

**Records on the model** (`make model-records`, run of 2026-12-23 04:28-05:18 UTC at commit e03d5d7
with the record's own five files then uncommitted and since committed unchanged; doc/model-records.md
has every figure, its runs and its sources). Each is set beside the transistor runs of the same job,
made by the same target, and timed against them (CPU seconds of the transistors' `signoff sim` for the
job over the model's Icarus seconds for the same points):

| record | model | transistors | time ratio |
|---|---|---|---|
| linearity over 0-75 fC, 0.25 fC steps (301 frames): linear range / INL over 1.4 V | tt 1.908 V / 0.093 %; ss 1.691 V / 0.042 %; ff 2.161 V / 0.129 % | range bench, 12 frames: 1.898 V / 0.108 %; 1.682 V / 0.058 %; 2.140 V / 0.163 % | 9,648 (tt), 16,062 (ss), 10,551 (ff) |
| residual offset over 10,000 channels at tt (comparator sigma 0.55 mV, trim units by MIM area mismatch, pre-trim sigma 0.86 mV, 417 uV of frozen noise per transfer) | mean 0.74 mV, sigma 0.55 mV, 99.9 % point 3.00 mV, worst 3.62 mV, none beyond 4 mV; no cal_sat, no cal_err | cal bench, 20 seeds: mean 0.97 mV, worst 2.15 mV | 8,489 |
| calibration against rst_n released 1-12 us after the supplies, 0.1 us steps (111 releases) | flagged / right / wrong: tt 23 / 88 / 0; ss 45 / 66 / 0; ff 13 / 98 / 0; right from 3.3, 5.5, 2.3 us | early bench, 4 releases a corner: same class but at ss 5.52 us and ff 3.02 us (transistors flagged, model right) | 6,710 (tt), 7,639 (ss), 7,289 (ff) |

No record failed. The residual histogram (model, with the transistor seeds marked):

![residual histogram](img/residual_hist.png)


## Logic

`rtl/arclume_ctrl.sv`: the sequencer, the offset search and its check transfer, the gain register,
calibration on demand, the exposure and the comparator's sleep; synthesisable SystemVerilog (yosys's
read_slang). Its own checks, with the figures of the `logic` bench in the run of commit 97aadc8:

| check | what | result | run |
|---|---|---|---|
| logic bench (row logic_bench) | benches/logic/logic_bench.sv: the controller with the real-number model, self-checking: 8 channels side by side (ideal, typical, trim weights off by up to 4 %, comparator offset and hysteresis of either sign, frozen noise, all together) over pre-trim offsets from -70 to +69 mV in 1.3 mV steps and across a few steps in 0.1 mV, both saturated ends, the five known answers, a detector lit at 4 nA during calibration, dark, weak, strong, clipped and interrupted frames, 100 us of idle, start at every awkward time, rst_n in a frame and in a calibration; 564 channels released early on a climbing pixel; each mode's cases (gain4 toggled and cal and start raised in every state, tint at 0, 9, 10, 10,000, 10,001 and 16,383, known answers in x4) | 5,873 checks, 0 failures; 44 listed misses (exponential climbs that the channel does not show: doc/notes/check-transfer-decaying-climb.md) | `logic` |
| reset test (row logic_reset) | benches/logic/reset_test.sv: rst_n asserted in every state (each cycle of calibration, idle, each cycle of a frame, with start high, between and on clock edges): no output x or z, the reset state at once and through the next release | 587 assertions, 0 unknown outputs, 0 reset-state errors | `logic` |
| search bench | tests/logic/tb_arclume_ctrl.sv around an integer comparator model (make test-logic, in pytest) | all pass | pytest |
| planted fault | tests/faults/half_unit_at_rest_in_search.patch: the half unit's drop typed at cycle 42 instead of 24 | caught by the logic bench | `signoff run`, faults |
| planted fault of a mode | tests/faults/gain_register_loaded_in_frames.patch: the gain register loaded in every frame too, so that a gain4 change reaches the switches without a calibration | caught by the search bench (make test-logic) | `signoff run`, faults |

**Through the stock OpenROAD flow** (flow/run.sh, `flow` bench; doc/flow.md): sky130hd, CORNERS =
slow fast (ss 1.60 V -40 C, ff 1.95 V -40 C), a 100 ns clock, a 5 % derate, hold repair to 0.2 ns;
the routed layout timed at each Liberty corner with the flow's extracted parasitics. Figures from the
`flow` bench in the run of commit 97aadc8 (the flow took 2.4 minutes on 2 threads there; doc/flow.md has an
earlier run's).

| figure | value |
|---|---|
| worst setup slack, slow / slow at 100 C / fast (row flow_setup: at least 0) | 87.84 / 88.68 / 92.92 ns |
| worst hold slack, slow / slow at 100 C / fast (row flow_hold: at least 0) | 0.299 / 0.327 / 0.188 ns |
| detailed-route violations (row flow_violations: at most 0) | 0 |
| cells / their area | 505 / 5,106 um2 (133 well taps and 879 fill cells apart) |
| die / utilisation | 10,605 um2 / 54.7 % |

The routed logic (drawn by arclume/layout_png.py, as `make flow-png` draws it, from the GDS of the
`flow` bench in the run of commit 97aadc8; doc/flow.md). signoff runs no DRC or LVS on the flow's layout: the
figures above are the stock flow's own.

![arclume_ctrl routed](img/arclume_ctrl.png)

## Known limits

- Read noise is an estimate (ngspice has no periodic noise analysis); the OTA's frozen and transfer
  terms are combined with their correlation, and closed switches are analytic.
- Magic's sky130A extraction books metal4 over a MIM's top-plate contact as metal4-to-metal3 overlap,
  which the MIM screens in silicon: up to 0.17 fF a trim unit (the extracted step up to ~3 % high)
  and about 310 fF from B to COL in the stacked clamp capacitor (alpha about 0.0035 high; the
  schematic's 0.890 stands). doc/notes/charge-amp-layout.md, trim-dac-layout.md.
- A flagged calibration (cal_err, cal_sat) needs the camera to release rst_n again; an unflagged one
  after an early release may sit up to 2.4 mV from its settled offset by design of the check.
- The real-number model: its curve bends less at the top of the range (OUT above dark 0.5 % high at
  75 fC at tt and ss, 1.0 % at ff, in the record of commit e03d5d7), so its gain reads 0.7 to 1.4 %
  above the transistors' (row: 2 %); at ff its trim code is 1 from the transistors' (row: 1) and
  its x4 offset before trim 0.89 mV (row: 1 mV); its pixel climb after power-up, fitted on the front end alone
  (benches/model/pixel_rise.sp), settles sooner than the whole channel's, so it calls some early
  releases right that the transistors flag (doc/model-records.md).
- The check transfer after the search catches a front end that drifts steadily, and the channel's own
  slew-limited climb, but not every exponential settling: a front end settling with a time constant
  near 2 us, released early, can end unflagged up to 10 mV off (doc/notes/check-transfer-decaying-climb.md;
  listed misses of the logic bench). The channel asks rst_n low 10 us after the supplies.
- References: every figure is measured with each reference fed through 100 ohm with 100 pF at its
  pin. Fed through 1 kohm with 10 pF (the `cal` bench on a copy of commit 80709b6 with that source,
  schematic), both calibrations, x2 at power-up and x4 on demand, raised no flag: nominal devices at
  tt and ss, each also at 85 C, and ff; 20 seeds at ss and 8 at ss, 85 C (residual at most 2.01 mV).
  No other figure was run with that source.
- The routed logic's layout is the stock flow's: signoff runs no DRC or LVS on it, and the figures
  of the Logic section are the flow's own.
- Thin margins, each met in the run named at the top: the model's trim code at ff (1 of 1) and its
  x4 offset before trim at ff (0.89 mV of 1).
- Not met, in signoff/pending: the exposure's proportion at tint 25 against 100 (1.39 % at ff,
  0.88 % at ss; row 1 %), after three recorded attempts (doc/notes/overexposure-glint.md); and a
  glint against a 4 nA frame that saturates too (tint 400), which reads up to 133 mV below it.
- The range bench runs the readout path without the logic, with the trim code at 32: the logic's
  timing and the calibrated dark level are the frame, cal and modes benches' (doc/notes/range-bench-time.md).
