# arclume -- datasheet (first cut, schematic)

One self-calibrating column readout channel: CTIA pixel, clamp CDS, switched-capacitor charge amplifier
with a 6-bit trim DAC on its summing node, latched comparator, and the sequencer with its start-up
offset search. SKY130: g5v0d10v5 devices on AVDD 3.0-3.6 V; logic in sky130_fd_sc_hd on DVDD
1.62-1.98 V; -40 to 85 C.

Every figure here is from the **schematic** (transistors with junction areas and estimated wire
loads; nothing is drawn yet). Corners: tt 3.3 V 27 C; ss 3.0 V -40 C (MIM and resistors high,
DVDD 1.62 V); ff 3.6 V 85 C (low, DVDD 1.98 V). The specification's rows and their figures are in the
README's table (whole sign-off run of 2026-12-22). The block figures below come from
`signoff sim signoff/arclume.toml BENCH --corner C`, run on 2026-12-22 for each bench and corner named.

## Channel (whole sign-off run)

| | tt | ss | ff |
|---|---|---|---|
| conversion gain, 40 fC frame (`frame`) | 25.7 mV/fC | 22.8 mV/fC | 29.1 mV/fC |
| weakest signal, 0.4 fC (`frame`) | 10.18 mV | 9.03 mV | 11.43 mV |
| dark level after calibration, OUT - VREF (`frame`, lit 4 nA during calibration) | +0.62 mV | -1.20 mV | +1.09 mV |
| linear range above dark (`range`, to the 75 fC top of the stimulus) | 1.93 V | 1.71 V | 2.18 V |
| calibration, cycles of 10 MHz from rst_n's release (`cal`) | 43 | 43 | 43 |
| residual offset, 20 mismatch seeds (`cal`) | 1.95 mV worst | | |
| offset before trim (`cal`) | 12.6..16.2 mV (20 seeds) | 5.4 mV | 24.7 mV |
| analog supply current over a frame (`supply`) | 92 uA | | |
| read noise after CDS, 85 C, estimate (`noise`) | 559 uV rms | | |
| offset drift, calibrated at 27 C, code held, to -40 / 85 C (`drift`) | -1.40 / +1.55 mV | | |

The 40 fC gain is 2 x alpha x Gsf / Cint with the charge amplifier's 1.87-1.90 in place of 2; the
MIM corners move Cint by about +-15 %, which the ss and ff columns show. Read noise frozen into the trim
code by the single calibration transfer (about 0.3 mV rms) is invisible to the noiseless transient and
adds to the residual offset's spread (design review R8); the model that will carry it is not built yet.

## Blocks

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| ctia_pixel | reset level (PD) | 1.44 V | 1.55 V | 1.35 V | `pixel` |
| | CTIA swing at 75 fC | 1.16 V | 1.02 V | 1.33 V | `pixel` |
| | load headroom at 75 fC | 0.63 V | 0.37 V | 0.85 V | `pixel` |
| | CTIA loop, least phase margin | 88.4 deg | 88.3 deg | 88.4 deg | `ctia_loop` (whole run) |
| cds_clamp | node B at 75 fC | 2.16 V | 2.03 V | 2.31 V | `pixel` |
| charge_amp | loop, least phase margin | 74.6 deg | 74.0 deg | 74.6 deg | `ota_loop` (whole run) |
| | settling to 0.1 % of 1 V | | 152 ns | | `settle` (whole run) |
| trim_dac | step | 1.997 mV | 2.232 mV | 1.769 mV | `trim` |
| | worst DNL / INL | 0.003 / 0.035 LSB | 0.002 / 0.019 LSB | 0.004 / 0.056 LSB | `trim` |
| | half unit | 0.52 LSB | 0.55 LSB | 0.50 LSB | `trim` |
| comparator | offset (nominal) | -0.014 mV | 0.000 mV | -0.016 mV | `comparator` |
| | hysteresis | 0.11 mV | 0.10 mV | 0.08 mV | `comparator` |
| | latch command to CMP, slowest | 22.1 ns | 32.8 ns | 18.6 ns | `comparator` |
| | supply current | 13.1 uA | 11.3 uA | 14.9 uA | `comparator` |
| level_shifter | delay rise / fall (Y) | 0.39 / 2.28 ns | 0.53 / 2.96 ns | 0.32 / 1.95 ns | `shifters` |
| | static AVDD current | 0.03 nA | 0.01 nA | 1.1 nA | `shifters` |
| down_shifter | delay rise / fall | 0.19 / 0.73 ns | 0.28 / 1.05 ns | 0.14 / 0.57 ns | `shifters` |

The trim step follows the MIM corner (the kit widens every MIM side by a fixed amount, which moves a
1.4 um unit far more than C2): the search still ends within half a step, +-1.1 mV at ss
(doc/notes/trim-step-mim-corner.md).

## Plots

`doc/img/frame_tt.png`: OUT through power-up, calibration and four frames at tt (the `frame` bench of
the whole run). `doc/img/range.png`: OUT above dark against charge at tt, ss and ff (the `range`
bench of the whole run). Both drawn by `python3 -m arclume.plot` from the runs' waveform files.
