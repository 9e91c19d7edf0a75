# arclume

A self-calibrating column readout channel for the short-wave infrared focal-plane readout IC of
line-inspection cameras, in SKY130: g5v0d10v5 devices on AVDD 3.0-3.6 V, logic in sky130_fd_sc_hd on
DVDD 1.62-1.98 V, -40 to 85 C. A CTIA pixel feeds a clamp CDS and a switched-capacitor charge
amplifier with a 6-bit trim DAC on its summing node; a latched comparator and a SystemVerilog search
trim each column's output offset at power-up, so that column fixed-pattern noise does not bury weak
signals. Its key figure is the column offset after start-up calibration: at most 4 mV.

```
 photodiode (100 fF, 40 pA..4 nA)                                                DVDD 1.8 V
   |  +------- ctia_pixel --------+  column line     +- cds_clamp -+  +-- charge_amp ----------+
   +--| M1 CS, M2 load, reset     |--SF--(~2 kohm,---| Cc 8.3 pF   |--| S1  C1 = 1 pF  C2 0.5pF |--OUT--> next stage
      | Cint 60 fF, CL 1.5 pF     |   row   ~2 pF)   | clamp->VCDS |  | S2->VBIAS S3  5T OTA    |   |     (1 pF)
      +---------------------------+  select  10 uA   +-------------+  +----------SUM------------+   |
                                            sink        trim_dac -----+ 63 Cu + half, ->VSTEP      |
 arclume_ctrl (SystemVerilog, 10 MHz) -> sky130_fd_sc_hd buffers -> level_shifter x14 -> switches, trim
                      ^---------------- down_shifter <---------- comparator (OUT vs VREF) <--------+
```

## Results

All figures come from the whole sign-off run `signoff run signoff/arclume.toml` of 2026-12-22 on the
**schematic** (every analog block as transistors with junction areas and estimated wire loads; no
block is drawn yet), with the logic acting in ngspice's d_cosim where a row needs it. Corners: tt
3.3 V 27 C; ss 3.0 V -40 C (MIM and resistors high, DVDD 1.62 V); ff 3.6 V 85 C (low, DVDD 1.98 V).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| linear output range above dark (1 % INL) | >= 1.4 V | 1.93 V | 1.71 V | 2.18 V | `range` (*) |
| INL over 1.4 V above dark | <= 1 % | 0.11 % | 0.07 % | 0.16 % | `range` |
| residual offset after calibration, worst of 20 seeds | <= 4 mV | 1.95 mV | | | `cal` |
| offset before trim (reported) | - | 16.2 mV, worst of 20 seeds (12.6..16.2) | 5.4 mV, nominal | 24.7 mV, nominal | `cal` |
| calibration cycles (10 MHz) | <= 64 | 43 | 43 | 43 | `cal` |
| settling to 0.1 % of a 1 V step | <= 400 ns | | 152 ns | | `settle` (**) |
| read noise after CDS, 85 C | <= 600 uV rms | 559 uV | | | `noise` (estimate) |
| analog supply current over a frame | <= 200 uA | 92 uA | | | `supply` |
| 40 fC signal after calibration | 0.75..1.7 V | 1.029 V | 0.911 V | 1.165 V | `frame` |
| 0.4 fC (40 pA) signal after calibration | 8..16.6 mV | 10.18 mV | | | `frame` |
| charge-amplifier loop, least phase margin | >= 60 deg | 74.6 | 74.0 | 74.6 | `ota_loop` |
| CTIA loop, least phase margin | >= 60 deg | 88.4 | 88.3 | 88.4 | `ctia_loop` |
| offset drift, calibrated at 27 C, code held (stretch) | <= 3 mV | 1.55 mV | | | `drift` |
| dark offset after a calibration lit at 4 nA (own row) | <= 4 mV | 0.62 mV | 1.20 mV | 1.09 mV | `frame` |
| 4 nA frame after 100 us idle vs back to back (own row) | <= 4 mV | 0.03 mV | 0.01 mV | 0.03 mV | `frame` |
| model against transistors on conversion gain | <= 2 % | not built yet | | | (pending) |
| logic bench, reset test, flow slack and violations | | not built yet | | | (pending) |

(*) The range bench tops at 75 fC; the figure is the whole measured span, every point within 1 % INL.
(**) The specification judges settling on the extracted layout; the charge amplifier is not drawn
yet, so this is the schematic's figure, and the layout stands in `signoff/pending`.

Read noise is an estimate, as the specification says: ngspice has no periodic noise analysis, so the
`noise` bench runs `.noise` with every switch open for the amplifiers and counts closed switches as
kT/C of the capacitance they leave (its terms: CTIA 315, follower and column 195, bias bank 179, OTA
329, S1 132, S3 93, trim switches 75, clamp 43 uV rms at OUT).

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.
The block figures (comparator, shifters, trim DAC, pixel) are in `doc/datasheet.md`.

Plots (from the same run's waveforms; schematic): the channel at tt through power-up, calibration with
the detector lit, a dark, a 40 pA and a 4 nA frame, 100 us of idle and one more 4 nA frame
(`doc/img/frame_tt.png`); OUT above dark against charge at the three corners (`doc/img/range.png`).

![frame at tt](doc/img/frame_tt.png)
![range](doc/img/range.png)

## Commands

    make channel     # the main job: the whole channel at typical, its figures, and build/frame_tt.png
    make test        # the tests: netlists and logic from source, pytest (measurements, search logic),
                     # then `signoff run signoff/arclume.toml` whole, then signoff/pending

`make test` is what `.ci/run` calls, after installing what the project uses (requirements.txt).
A whole `make test` takes about 12 minutes on 8 cores.

The project needs `signoff`, the sign-off tool installed on this machine, and runs it whole: its
last line is the verdict, and only **SIGNOFF PASS** is signed off. While parts are still open it says
SIGNOFF OPEN: all that failed stands in `signoff/pending`. Other tools it uses where they lie:
xschem (netlists from the schematics, with the kit's xschemrc), ngspice with d_cosim and Icarus
Verilog, Yosys (a synthesis check, `make synth-logic`), and the sky130A kit under `PDK_ROOT`.

## Using the channel

| pin | what |
|---|---|
| AVDD, AVSS | 3.0-3.6 V analog supply |
| DVDD, DVSS | 1.62-1.98 V supply of the level shifters' inputs and the decision's output |
| PD | the CTIA input; the photodiode sits between PD and the detector common |
| VPIX 0.45 V, VCDS 1.088 V, VBIAS 1.30 V, VREF 0.90 V, VSTEP 0.193 V | references, each from a source impedance with decoupling |
| IBIAS | 5 uA into the pin |
| RST_PIX SEL CLAMP S1 S2 S3 LATCH TRIM5..0 HALF | 1.8 V controls from `arclume_ctrl`, active high |
| CMP | 1.8 V decision: 1 when OUT > VREF |
| OUT | the output: dark at VREF, rising with light; drives 1 pF |

- Power-up: hold `rst_n` low for at least 10 us after AVDD and DVDD are good (the pixel climbs to its
  reset level through its 1 uA load once the bias bank's filters have settled: 8 us at ss, -40 C).
  Calibration then runs by itself and raises `cal_done` 43 cycles after the release; `cal_sat` flags
  an offset beyond the trim's +-62 mV.
- A frame starts on a rising edge of `start` while idle: pixel reset 1 us, clamp 1 us more, 10 us of
  integration, then S3, S1 and S2; OUT is valid 400 ns after S2 closes (12.6 us after `start`). Between
  frames the channel idles with the pixel in reset, the clamp closed and S2 holding OUT.
- VCDS sits below (VREF + VBIAS)/2 because the charge amplifier's gain is 1.87-1.90, not 2
  (doc/notes/charge-amp-gain-deficit.md): the dark level then sits near VREF at code 32.

## Layout of the repository

| path | what |
|---|---|
| `xschem/*.sch` | the leaf blocks, one a file, with the reason for each size beside the device |
| `spice/arclume_channel.spice` | the channel top (`arclume_readout`: clamp to comparator; `arclume_channel`: with bias, pixel and column line) |
| `spice/ctrl_io.spice` | the logic in a bench: d_cosim with its kit input and output cells |
| `rtl/arclume_ctrl.sv` | the sequencer and offset search (synthesisable SystemVerilog) |
| `benches/*.sp` | plain ngspice decks, one a bench; `benches/common/fixture.spice` is the whole-channel benches' supplies, references, clock and reset |
| `arclume/measure/` | measurements (numpy) that the benches' post scripts run; `arclume/bench/drift.py` the drift bench |
| `tests/` | pytest tests of the measurements and the search logic (Icarus) |
| `signoff/` | the sign-off configuration, the locked limits' copy and the pending list |
| `doc/` | the design review table, the datasheet, notes of design failures, plots |
