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
      | Cint 60 fF, CL 3 pF       |   row   ~2 pF)   | clamp->VCDS |  | S2->VBIAS S3  5T OTA CL |   |     (1 pF)
      +---------------------------+  select  10 uA   +-------------+  +----------SUM------------+   |
                                            sink        trim_dac -----+ 63 Cu + half, ->VSTEP      |
 arclume_ctrl (SystemVerilog, 10 MHz) -> sky130_fd_sc_hd buffers -> level_shifter x14 -> switches, trim
                      ^---------------- down_shifter <---------- comparator (OUT vs VREF) <--------+
```

## Results

The figures of the benches that run the logic (`cal`, `frame`, `early`, `supply`, `modes`,
`first_frame`, `cosim`, `drift`, `model`, `logic`, `flow`) come from one simulation of them
(`signoff sim signoff/arclume.toml BENCHES -j 8` on commit 97aadc8, 2026-12-24 17:58 to 18:22 UTC);
the other benches' from one simulation of every bench but `logic` and `flow` (the same command on
commit fa45faa, 2026-12-24 15:07 to 15:30 UTC), whose sources they have kept since. Every row of the
specification is met, and what fails stands in `signoff/pending` (below). The drawn
blocks (charge_amp, cds_clamp, trim_dac and level_shifter, drawn in Magic) are simulated
**extracted** (capacitance only); the other blocks (pixel, bias bank, comparator, down shifter, kit
cells) are **schematic**, with junction areas and estimated wire loads; the logic acts in ngspice's
d_cosim where a row needs it. signoff's own table labels such a mixed netlist "schematic". Corners:
tt 3.3 V 27 C; ss 3.0 V -40 C (MIM and resistors high, DVDD 1.62 V); ff 3.6 V 85 C (low, DVDD
1.98 V). The model, logic and flow rows are marked with what they come from.

The specification's rows:

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| linear output range above dark (1 % INL) | >= 1.4 V | 1.899 V | 1.698 V | 2.126 V | `range` (*) |
| INL over 1.4 V above dark | <= 1 % | 0.132 % | 0.079 % | 0.187 % | `range` |
| residual offset after calibration, worst of 20 seeds | <= 4 mV | 1.21 mV (mean 0.58) | | | `cal` |
| offset before trim (reported) | - | 17.6..21.5 mV (20 seeds) | 10.2 mV, nominal | 30.8 mV, nominal | `cal` |
| calibration cycles (10 MHz) | <= 64 | 63 | 63 | 63 | `cal` |
| settling to 0.1 % of a 1 V step | <= 400 ns | | 183.9 ns | | `settle` |
| read noise after CDS, 85 C | <= 600 uV rms | 507.4 uV | | | `noise` (estimate) |
| analog supply current over a frame | <= 200 uA | 109.6 uA | | | `supply` |
| 40 fC signal after calibration | 0.75..1.7 V | 1.0123 V | 0.9067 V | 1.1319 V | `frame` |
| 0.4 fC (40 pA) signal after calibration | 8..16.6 mV | 9.99 mV | | | `frame` |
| charge-amplifier loop, least phase margin | >= 60 deg | 75.1 | 74.5 | 74.9 | `ota_loop` |
| CTIA loop, least phase margin | >= 60 deg | 88.6 | 88.0 | 88.7 | `ctia_loop` |
| offset drift, calibrated at 27 C, code held (stretch) | <= 3 mV | 1.40 mV | | | `drift` |
| real-number model against transistors on conversion gain (model: Icarus) | <= 2 % | 0.73 % | 0.72 % | 0.81 % | `model` |
| failed checks of the logic bench around the model (Icarus; 5,873 checks, 44 listed misses) | 0 | 0 | | | `logic` |
| outputs unknown after reset, rst_n in every state (Icarus; 587 resets) | 0 | 0 | | | `logic` |
| worst setup slack, slow and fast Liberty, 5 % derate (routed by the stock flow) | >= 0 ns | 87.84 ns | | | `flow` |
| worst hold slack, slow and fast Liberty, 5 % derate (routed by the stock flow) | >= 0 ns | 0.188 ns | | | `flow` |
| router violations of the routed logic | 0 | 0 | | | `flow` |

The project's own rows (signoff/arclume.toml and signoff/parts/), as binding as the
specification's: the review's cases, the model's repairs (G1, G2), overexposure (G5) and the modes.
The x4 rows run the same decks with `at` parameters (gain4 = 1).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| dark offset after a calibration lit at 4 nA | <= 4 mV | 0.43 mV | 0.90 mV | 0.19 mV | `frame` |
| 4 nA frame after 100 us idle vs back to back | <= 4 mV | 0.002 mV | 0.013 mV | 0.002 mV | `frame` |
| calibration flags at the datasheet's power-up timing | 0 | 0 | 0 | 0 | `frame` |
| rst_n released 2, 4.5, 6, 8 us after the supplies: flagged, or dark offset | <= 4 mV | flagged / 0.43 / 0.43 / 0.43 mV | flagged / 2.86 / 0.81 / 0.87 mV | 2.00 / 0.19 / 0.19 / 0.19 mV | `early` |
| settling at ss, 85 C (a crossing kept as a row) | <= 400 ns | | 248.5 ns | | `settle` |
| settling of a 1 V step in the first lit frame after a calibration, whole channel with its logic | <= 400 ns | | 187.3 ns | | `first_frame` |
| model against transistors: offset before trim (G1) | <= 1 mV | 0.08 mV | 0.01 mV | 0.75 mV | `model` |
| model against transistors: trim code (G1) | <= 1 | 0 | 0 | 1 | `model` |
| calibration flags over the 20 seeds, power-up in x2 (G2) | 0 | 0 | | | `cal` |
| calibration flags at ss, 3.0 V, 85 C: power-up in x2 over 8 seeds; x4 on demand, nominal and 8 seeds (G7) | 0 | | 0; 0 and 0 | | `cal` at 85 C |
| glint (1 uA) read above the 4 nA frame, tint 25 (G5) | >= 0 mV | 377 mV | 341 mV | 417 mV | `glint` |
| PD's lowest level under a 1 uA glint (G5) | >= -0.3 V | 0.150 V | 0.121 V | 0.192 V | `glint` |
| next dark frame after the glint (G5) | <= 4 mV | 0.51 mV | 1.28 mV | 0.36 mV | `glint` |
| x4: linear range above dark (1 % INL) | >= 1.4 V | 1.697 V | 1.524 V | 1.892 V | `range` at gain4 1, tint 50 |
| x4: INL over 1.4 V | <= 1 % | 0.100 % | 0.044 % | 0.166 % | `range` |
| x4: settling at ss, -40 C and 85 C | <= 400 ns | | 138.0 / 192.2 ns | | `settle` |
| x4: charge-amplifier loop, least phase margin | >= 60 deg | 80.7 | 82.1 | 79.2 | `ota_loop` |
| x4: offset before trim (reported) | - | 17.8 mV | 8.2 mV | 29.3 mV | `cal` |
| x4: residual offset after a calibration on demand, worst of 20 seeds | <= 4 mV | 1.46 mV (mean 0.68) | | | `cal` |
| x4: calibration flags over the 20 seeds | 0 | 0 | | | `cal` |
| x4: gain ratio x4 / x2, measured (reported; never taken as 2) | - | 1.783 | | | `modes` |
| x4: 0.4 fC signal over the ratio | 8..16.6 mV | 10.00 mV (17.84 mV in x4) | | | `modes` |
| x4: read noise at OUT, 85 C (estimate), and over the ratio | <= 600 uV x ratio | 863.1 uV; 484.0 uV over 1.783 | | | `noise` |
| x4: dark frame after a power-up calibration in x2, gain4 raised and a calibration on demand | <= 4 mV | 0.17 mV | 0.85 mV | 1.03 mV | `modes` |
| x4: that calibration on demand flagged | 0 | 0 | 0 | 0 | `modes` |
| cycles of a calibration on demand | <= 64 | 63 | 63 | 63 | `cal` |
| model against transistors in x4: gain / offset before trim / code | <= 2 % / 1 mV / 1 | 1.29 % / 0.26 mV / 0 | 1.32 % / 0.09 mV / 0 | 1.35 % / 0.89 mV / 0 | `model` |
| exposure: 4 nA at tint 25 against tint 100, off proportion | <= 1 % | 0.21 % | 0.88 % | 1.39 % | `frame` (**unmet**, pending) |
| readout's own dark signal over 1 ms, x2 / x4 | <= 10 mV | 0.003 / 0.005 mV | 0.0001 / 0.0001 mV | 4.00 / 6.83 mV | `dark_leak` |
| supply current over a frame, comparator asleep | <= 112 uA | 109.6 uA | | | `supply` |
| OUT's step as the comparator falls asleep | <= 0.2 mV | 0.051 mV | 0.027 mV | 0.047 mV | `sleep` |

(*) The range bench runs the readout path without the logic, its controls in the controller's frame
order and the trim code at 32 (doc/notes/range-bench-time.md); it tops at 75 fC (37.5 fC in x4), and
the figure is the whole measured span where every point lies within 1 % INL. In the `early` row
"flagged" means cal_err or cal_sat rose (the figure is then 0). The rows of the `logic` and `flow`
benches sit at one corner: no process corner bears on an RTL simulation, and the flow times its own
slow and fast Liberty corners (ss 1.60 V -40 C, ff 1.95 V -40 C; doc/flow.md). The logic bench's
listed misses are cases that fail by design and stay in without failing the row: a front end
settling exponentially in about 2 us, released early (doc/notes/check-transfer-decaying-climb.md).
The x4 gain ratio is 1.785 at ss and 1.783 at ff (`modes`, same run). A whole 1 ms dark frame at ff
reads 3.92 mV of dark signal (`make long-frame`, doc/long-frame.md, commit c2ed28b).

Thin margins: the model's trim code at ff (1 of 1) and its x4 offset before trim at ff (0.89 mV of
1).

Read noise is an estimate, as the specification says: ngspice has no periodic noise analysis, so the
`noise` bench runs `.noise` with every switch open for the amplifiers and counts closed switches as
kT/C of the capacitance they leave (its terms at OUT in x2: OTA 306, CTIA 229, follower and column
191, bias bank 155, S1 130, pixel reset 129, S3 92, trim switches 74, mode switches 23, clamp 42, S2
21, references 11 uV rms). OUT's load in a frame is the next stage and the sleeping comparator, whose
input is then switched off OUT.

The drawn blocks pass their own configurations (DRC zero in KLayout and Magic, LVS match, a row on
the block alone): `signoff run signoff/charge_amp.toml`, `cds_clamp.toml`, `trim_dac.toml`,
`level_shifter.toml`, each **SIGNOFF PASS** in the CI run of commit 043e431. The five planted faults
are caught in that run: a trim unit wired to the wrong bit fails LVS (signoff/trim_dac.toml); the bias block's OTA
diode drawn ten times too wide fails the settling row; the channel top's wire load on B typed 20p for
20f leaves the block benches, and so the model, unchanged and fails the x4 linear range; the half
unit's drop typed at cycle 42 instead of 24 fails the logic bench; the gain register loaded in every
frame (a gain4 change reaching the switches without a calibration) fails the controller's own bench
(signoff/arclume.toml).

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints:
the exposure row (1.39 % at ff, after three recorded attempts) and a glint against
a 4 nA frame that saturates too (tint 400), which reads up to 133 mV below it. Block figures, the
noise budget, the modes, overexposure, the model and its records, the logic and its flow, the
crossings and the mismatch records are in `doc/datasheet.md`, `doc/model-records.md`, `doc/flow.md`,
`doc/crossings.md`, `doc/mismatch.md` and `doc/long-frame.md`.

Plots (drawn by arclume/plot.py, as `make plots` does, from the waveforms of the runs named above:
`cal` and `frame` of commit 97aadc8, `range` and `settle` of commit fa45faa; drawn blocks extracted): the channel
at tt through power-up, calibration with the detector lit, a dark, a 40 pA and a 4 nA frame, 100 us
of idle and one more 4 nA frame (`doc/img/frame_tt.png`); OUT above dark against charge at the three
corners (`doc/img/range.png`); the charge amplifier's settling and the calibration at ss
(`doc/img/settle_ss.png`, `doc/img/cal_ss.png`). The residual offset over 10,000 channels of the model with the transistor
seeds marked (`doc/img/residual_hist.png`, `make model-records`). The drawn blocks and the routed
logic, from their GDS (`make layout-png`, `make flow-png`): `doc/img/charge_amp.png`,
`doc/img/cds_clamp.png`, `doc/img/trim_dac.png`, `doc/img/level_shifter.png`,
`doc/img/arclume_ctrl.png`.

![frame at tt](doc/img/frame_tt.png)
![range](doc/img/range.png)

## Commands

    make channel     # the main job: the whole channel at typical, its figures, and build/frame_tt.png
    make test        # the tests: netlists, logic and layouts from source, pytest (measurements,
                     # search logic, model bench, logic bench, flow, records, plots), then
                     # `signoff run` whole on every configuration in signoff/ (arclume,
                     # cds_clamp, charge_amp, level_shifter, trim_dac), then signoff/pending

Both install the Python packages they import first (`make setup`, requirements.txt). `make test` is
what `.ci/run` calls. The last whole `.ci/run` (a clean clone of commit 959c58b, 2026-12-24) took
34 minutes 53 seconds on 8 cores and 239 CPU-minutes, against the project's budget of 60
CPU-minutes; the same benches took 191 CPU-minutes (27 minutes 39 seconds) at commit df25966 earlier
that day on the same machine, and 195 before the check transfer's re-clamp (commit 2994ca8); on a
slower machine the run of commit 043e431 took 76 minutes 29 seconds the day before. Every whole-channel bench with the logic pays each clock edge in the
transient (doc/notes/range-bench-time.md); the longest are the frame bench's runs (about 40 minutes
of the clock each on the slower machine; their time-out is 60). The excess stands in
`signoff/pending`. The `first_frame` bench is one run at ss of 32 us with the logic: 1.9
CPU-minutes alone on this machine, 3.1 with five other runs beside it. The `cal` rows at ss and 85 C
(G7) add 9 runs of 1.7 to 2.1 minutes, about 17 CPU-minutes. The run of commit 97aadc8 named above
took 24 minutes on 8 cores; the run of commit fa45faa 176 CPU-minutes (23 minutes on 8 cores).

Other targets: `make layout` (the GDS of the drawn blocks, build/layout/), `make layout-png` (their
pictures in doc/img/), `make plots` (the datasheet's curves from a whole sign-off run's waveforms),
`make crossings`, `make mismatch`, `make model-records` and `make long-frame` (records too long for
CI, written to doc/crossings.md, doc/mismatch.md, doc/model-records.md and doc/long-frame.md), `make flow` (the logic through the stock
OpenROAD flow into build/flow) and `make flow-png` (its picture), `make test-logic`, `make synth-logic`.

The project needs `signoff`, the sign-off tool installed on this machine, and runs it whole: its
last line is the verdict, and only **SIGNOFF PASS** is signed off. While parts are still open it says
SIGNOFF OPEN: all that failed stands in `signoff/pending`. Other tools it uses where they lie:
xschem (netlists from the schematics, with the kit's xschemrc), Magic (the layouts, from Tcl scripts),
KLayout's Python module in `$PYTHON_EXE` (the layout pictures), ngspice with d_cosim and Icarus
Verilog (the logic's benches and the real-number model), Yosys (a synthesis check, `make
synth-logic`), the kit's stock OpenROAD flow under `$FLOW_HOME` (the logic's route), and the sky130A
kit under `PDK_ROOT`.

## Using the channel

| pin | what |
|---|---|
| AVDD, AVSS | 3.0-3.6 V analog supply |
| DVDD, DVSS | 1.62-1.98 V supply of the level shifters' inputs and the decision's output |
| PD | the CTIA input; the photodiode sits between PD and the detector common |
| VPIX 0.45 V, VCDS 1.088 V, VCDS4 1.193 V, VBIAS 1.30 V, VREF 0.90 V, VSTEP 0.193 V | references, each fed through 100 ohm with 100 pF of decoupling at the pin, as in every testbench of the channel; a weaker source is characterised only in the calibration (datasheet, Known limits); VCDS4 is the clamp's reference in x4 |
| IBIAS | 5 uA into the pin |
| RST_PIX SEL CLAMP S1 S2 S3 LATCH TRIM5..0 HALF | 1.8 V controls from `arclume_ctrl`, active high |
| G4 | 1.8 V, from `arclume_ctrl`'s gain register: 1 = x4 |
| CMP_EN | 1.8 V, from `arclume_ctrl`: 1 = the comparator's preamplifier awake |
| CMP | 1.8 V decision: 1 when OUT > VREF |
| OUT | the output: dark at VREF, rising with light; drives 1 pF |
| `arclume_ctrl`: clk, rst_n, start, cal, gain4, tint[13:0] in; cal_done, cal_sat, cal_err out | the logic at 10 MHz; start and tint synchronous to clk, cal and gain4 asynchronous |

- Power-up: hold `rst_n` low for at least 10 us after AVDD and DVDD are good (the pixel climbs to its
  reset level through its 2 uA load once the bias bank's filters have settled). Calibration then runs
  by itself: the search, then a check transfer with four times its clamp-to-S3 interval; `cal_done`
  rises 63 cycles after the release. `cal_sat` flags an offset beyond the trim's +-62 mV; `cal_err`
  flags a front end that moved while calibration sampled it (rst_n released too early): release
  rst_n again, later (doc/notes/early-reset-check.md).
- A frame starts on a rising edge of `start` while idle: pixel reset 0.5 us, the clamp held 0.7 us
  more, `tint` cycles of integration (10 us at 100), then S3, S1 and S2; OUT is valid 400 ns after S2
  closes (11.8 us after `start` at `tint` 100): a 1 V step settles to 0.1 % in 187 ns at ss, -40 C,
  in the first lit frame after a calibration too (`first_frame`). Between frames the channel idles with the pixel in
  reset, the clamp closed and S2 holding OUT.
- Exposure: `tint[13:0]`, read with `start`, sets the clamp-open-to-S3-open interval in cycles of
  100 ns, 10 (1 us) to 10,000 (1 ms); a value below 10 gives 10, above 10,000 gives 10,000.
- x4 gain: raise `gain4`, then give `cal` a rising edge. The pin reaches the switches (G4) only
  through the logic's gain register, loaded at the start of every calibration; while pin and register
  differ `cal_done` is low, and frames run in the gain of the last calibration. In x4 the clamp takes
  VCDS4, so that the dark level stays at VREF.
- Calibration on demand: a rising edge of `cal` runs the whole calibration (search and check) without
  rst_n; `cal_done` falls at once and rises when the new code is in. A `cal` or `start` that lands in
  a frame or a calibration waits until idle.
- The comparator sleeps (CMP_EN low) outside calibration, its input switched off OUT; the logic wakes
  it at the first cycle of every calibration. Timing diagrams of each mode are in doc/datasheet.md (Operation).
- Overexposure: OUT rises with light to its saturation and stays there up to 1 uA of photocurrent;
  anti-blooming holds PD above AVSS, and the next dark frame reads as before (datasheet,
  Overexposure).
- VCDS sits below (VREF + VBIAS)/2 because the charge amplifier's gain is below 2 (1.84-1.88 with the
  layout extracted, doc/notes/charge-amp-gain-deficit.md): the dark level then sits within the trim's
  range of VREF at code 32 (+13 to +34 mV before trim).
- VSTEP 0.193 V gives the trim's 2.0 mV step at tt on the drawn array (doc/notes/trim-dac-layout.md).

## Layout of the repository

| path | what |
|---|---|
| `xschem/*.sch` | the leaf blocks, one a file, with the reason for each size beside the device |
| `spice/arclume_channel.spice` | the channel top (`arclume_readout`: clamp to comparator; `arclume_channel`: with bias, pixel and column line) |
| `spice/ctrl_io.spice` | the logic in a bench: d_cosim with its kit input and output cells |
| `rtl/arclume_ctrl.sv` | the sequencer, offset search and its check transfer (synthesisable SystemVerilog) |
| `model/arclume_channel_model.sv` | the real-number model of one channel (SystemVerilog, Icarus): its equations and parameters with units in their names |
| `flow/` | the logic through the kit's stock OpenROAD flow: `run.sh`, `config.mk`, `constraint.sdc`, the corner timing `corners.tcl` (doc/flow.md) |
| `layout/*.tcl` | the drawn blocks (charge_amp, cds_clamp, trim_dac, level_shifter): one Magic Tcl script each |
| `benches/*.sp` | plain ngspice decks, one a bench; `benches/common/fixture.spice` is the whole-channel benches' supplies, references, clock and reset; `benches/model/` the model's Icarus tops and its pixel power-up deck; `benches/logic/` the logic bench around the model and the reset test |
| `arclume/measure/` | measurements (numpy) that the benches' post scripts run |
| `arclume/bench/` | the command benches: `drift`, `model` (block runs, parameters, model against transistors), `logic` (the logic bench and the reset test), `flow` (the stock OpenROAD flow) |
| `arclume/plot.py`, `arclume/layout_png.py`, `arclume/records.py` | the plots, the layout pictures, the crossings and mismatch tables |
| `tests/` | pytest tests of the measurements, plots, records and the search logic (Icarus); `tests/faults/` the planted faults' patches |
| `signoff/` | the configurations CI runs (arclume, and each drawn block's), the locked limits' copy and the pending list; `signoff/parts/` the fragments they include, and the crossings and mismatch configurations |
| `doc/` | the design review table, the datasheet, the crossings and mismatch records, notes of design failures, plots |
