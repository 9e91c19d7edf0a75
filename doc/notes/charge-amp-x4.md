# The x4 gain in the charge amplifier and the clamp

The high-gain mode of the plan (architecture, Modes; review findings M1 and M4): a static control G4
(AVDD level, with G4_B), changed only in the reset state (S1, S3 and the clamp closed, S2 open), sets
the charge amplifier's C1/C2 to 4 and makes the clamp take a second reference VCDS4. This note gives
the route, its budget, the figures and the failures met on the way. Ports:
`charge_amp B SUM OUT VBIAS VBN_OTA S1 S1_B S2 S2_B S3 S3_B G4 G4_B AVDD AVSS` and
`cds_clamp COL B VCDS VCDS4 CLAMP CLAMP_B G4 G4_B VBN_COL AVDD AVSS`.

## Route

- **A second C1 bank, C1x**: four more 11 um units. C2 stays two units, so the trim step at OUT
  (Cu VSTEP / C2) and S3's injection at OUT stay as in x2, and an x4 calibration keeps the +-1 mV
  quantisation. Halving C2 instead would double both and take beta to ~0.11-0.125 (M4).
- **x2: C1x shorted on SUM.** MG1 (TG, W = 2/2) ties C1x's bottom plate c1x to SUM, so C1x carries no
  charge and does not load SUM as a capacitor to ground would (beta would fall from ~0.24 to ~0.16
  in x2 too, by estimate). What it still adds to SUM is its plates' substrate capacitance and its coupling to
  C1's plates (below). **x4:** MG2 (TG, W = 4/4) joins c1x to c1l, so S1 and S2 switch both banks;
  S1 and S2 keep their sizes (MG2 and S2 in series put ~2 kohm on C1x at tt 85 C, replicas of the
  noise bench: ~2 ns in the transfer).
- **Settling in x4: CL switched out.** Budget before choosing (`settle`, ss, schematic): x2 settles in
  204 / 279 ns (-40 / 85 C); the loop's beta falls from 1/4.1 to 1/5.8 in x4 (the noise bench's loop
  impedances), which at an unchanged load stretches the linear part of the settling by ~1.4: x4 with
  CL kept (a run with MCL held closed and MCX open) settled in 301 / 419 ns, past the 400 ns row at
  85 C (M4). Without CL (1.47 pF of ~3.7 pF on OUT) the load falls further than beta, and the OTA
  slews into ~2.2 pF: 178 / 249 ns (schematic). More tail current in x4 only would have needed a
  switched tail branch in the OTA, a second bias and, by estimate, ~70 uA more of the 200 uA supply;
  it was not needed. The cost is noise: CL is the band limit of the OTA's noise, and x4 has the
  budget 600 uV times the gain ratio.
- **How CL is switched.** MCL (nfet W = 20, nf = 2, at Vgs = AVDD) holds CL's bottom plate cll on
  AVSS in x2: 0.12 kohm at tt 85 C (the noise bench's replica), whose zero with CL lies near 0.9 GHz,
  far above the loop (fu 13-17 MHz, `ota_loop`; mirror pole ~40 MHz). In x4 MCX (TG, W = 2/2) ties
  cll to OUT, so CL is shorted rather than left floating: a floating bottom plate follows OUT, and
  after an idle at a bright level, where its junction has leaked it towards AVSS, a fall of OUT at
  the next reset would take it below AVSS and forward-bias MCL's drain, putting CL back on OUT
  through the diode during the transfer (reasoning; not simulated). The switch at the bottom plate
  keeps the x2 path low-ohmic and at a fixed level (0 V).
- **The clamp**: the clamp TG on B is kept; its far side vc goes to VCDS through MV2 (x2, G4_B) or to
  VCDS4 through MV4 (x4, G4), nfets W = 8 (1.1-1.2 V: a pfet would not conduct). Being static, they
  switch no charge onto B, and their junctions sit on vc and the references, not on B. Their series
  resistance slows the clamp's settling of B (`b_settle_ns`, a 0.45 V step on B to 1 mV) from 233 to
  264 ns at ss in x2, 301 ns in x4 (`cds_clamp_block`); the clamp is closed for at least 300 ns (the
  check transfer), where the pixel has stayed in reset and B starts near its reference.
- **VCDS4 = 1.193 V.** The plan's arithmetic gives VBIAS - (VBIAS - VREF)/G4 = 1.192 V with the
  measured G4. The dark level before trim, OUT - VREF at code 32 (trim bench, B held at the reference:
  `signoff sim signoff/arclume.toml trim --corner C --at vcds=1.088`, and `--at gain4=1 --at
  vcds4=1.193`), at tt / ss / ff: x2 with VCDS 1.088 V +15.8 / +7.5 / +25.7 mV; x4 with VCDS4 1.193 V
  +16.2 / +7.2 / +26.8 mV. x4 thus sits where x2 sits, on the same side, 35 mV or more inside the
  trim's +-62 mV; the channel's own additions (the clamp's injection, under 0.3 mV at OUT; S3's
  edges through the level shifters) do not scale with the gain. The channel's x4 offset before trim
  has not been run (below).

## Figures

Runs of 2026-12-23 on this design, core extracted (charge_amp, cds_clamp and trim_dac drawn; bias
bank, pixel, comparator, shifters schematic). "x2 before" is the same bench on the design before this
change, extracted. `signoff sim signoff/arclume.toml BENCH --corner C [--at gain4=1]`, or the block's
own `signoff run signoff/charge_amp.toml` / `signoff/cds_clamp.toml` (both SIGNOFF PASS: DRC zero in
KLayout and Magic, LVS match).

| figure (bench) | x2 before | x2 | x4 |
|---|---|---|---|
| settling of a 1 V step, ss -40 C / ss 85 C (`settle`, channel) | 220.5 / 296.7 ns | 224.5 / 302.8 ns | 193.7 / 267.8 ns |
| settling, block alone, tt / ss / ff (`charge_amp_block`) | 227.7 / 225.1 / 221.9 ns | 232.9 / 229.4 / 227.7 ns | 204.3 / 202.3 / 198.6 ns |
| settling, block alone, crossing ss_hot (`signoff/parts/crossings_charge_amp.toml`) | 305.3 ns | 311.7 ns | 282.2 ns |
| settling with CL kept in x4, ss -40 C / 85 C (`settle`, schematic, not the design) | | | 300.8 / 419.1 ns |
| block gain dOUT/dB, tt / ss / ff (`charge_amp_block`) | 1.861 / 1.878 / 1.840 | 1.876 / 1.891 / 1.857 | 3.716 / 3.749 / 3.675 |
| loop phase margin, least of reset / dark / top, tt / ss / ff (`ota_loop`) | 76.0 / 75.2 / 76.0 deg | 76.2 / 75.4 / 76.2 deg | 80.0 / 80.7 / 79.0 deg |
| alpha = dB/dCOL, tt / ss / ff (`cds_clamp_block`) | 0.893 / 0.893 / 0.894 | 0.893 / 0.893 / 0.894 | 0.810 / 0.810 / 0.811 |
| trim step, tt / ss / ff (`trim`) | 2.002 / 2.190 / 1.823 mV | 2.001 / 2.190 / 1.822 mV | 1.994 / 2.184 / 1.813 mV |
| trim DNL / INL worst, tt (`trim`) | | 0.013 / 0.050 LSB | 0.012 / 0.051 LSB |
| read noise, tt 85 C, estimate (`noise`) | 484.7 uV | 490.5 uV | 819.2 uV |
| gain B to OUT in the noise bench's own transients, tt 85 C | 1.836 | 1.851 | 3.659 |
| OTA supply current (AVDD), tt / ss / ff (`charge_amp_block`) | | 67.6 / 63.2 / 70.9 uA | 67.6 / 63.2 / 70.9 uA |
| CTIA loop phase margin, tt / ss / ff (`ctia_loop`) | | 89.1 / 88.8 / 89.1 deg | 89.1 / 88.8 / 89.1 deg |

- **Gain ratio x4/x2**, as measured: the charge amplifier alone 1.981 / 1.982 / 1.979 (tt / ss / ff,
  block bench), 1.977 in the noise bench at tt 85 C; for the signal from the column, with alpha,
  (3.716 x 0.810) / (1.876 x 0.893) = 1.797 at tt. It is not 2: C1x's share of the loop's finite gain
  (beta ~1/5.8 against ~1/4.1: the loop's gain error grows) and alpha's fall (B carries 2 pF of C1).
- **x4 read noise** 819 uV against 600 uV x 1.797 = 1078 uV (the ratio with alpha, the stricter:
  the specification's noise is input-referred) or 600 x 1.977 = 1186 uV with the noise bench's own
  B-to-OUT ratio. Its terms at OUT: CTIA 443, OTA 468 (frozen 417, transfer 233), bias bank 328,
  follower 303, S1 182, S3 91, clamp 79, trim 73, S2 39, MG2 24 uV. The locked row read_noise (600 uV)
  is the x2 figure; `--at gain4=1` prints it as missed, which is the x4 budget's business, not the row's.
- **x4 is calibrated in x4.** The x2 code is wrong in x4; the logic loads the gain into its register as
  a calibration starts (M3).

## What x2 pays for the x4 bank

C1x on SUM in x2 adds its plates' substrate capacitance (24 fF, extracted) and 7.7 fF of coupling to
C1's plates and buses, which acts as more C1; MG1's and MCX's junctions add a little to SUM and OUT.
Against the design before: gain +0.8 % (the dark level before trim -3 mV: trim bench at code 32,
0.941 -> 0.938 V at tt with B at 1.10 V), settling +4 to +6 ns, OTA noise frozen on SUM +2 % (beta
1/4.03 -> 1/4.12), read noise 484.7 -> 490.5 uV (+1.2 %: +18 uV of MCL in series with CL, counted in the
estimate as noise_mode, and the front end's terms by the +0.8 % gain), phase margin +0.2 deg. The trim
step is unchanged.

## Failures met and their fixes

1. **DRC of the switch column** (first drawing): Magic found HV n-wells of the stacked switch rows
   closer than 2.0 um (nwell.8, three places) and a local-interconnect gap of a narrow nfet's ring tap
   (li.3): the mode rows squeezed between S1, S2 and S3, and the W = 2 nfet ring too short to take its
   tap clear of the pfet's. Fix: the rows placed with their n-wells 2 um apart (S1 48.1, MG2 37.4,
   MG1 16.9 um), the W = 2 rings tapped 0.9 um above their centre with that row's lines starting at
   x 7.4.
2. **C1x coupled to OUT and to C1 in x2** (first extraction): the OUT bus in the channel ran under
   C1x's plates, the c1x bus under C1's and OUT's plates, and the OUT and c1x risers ran 0.45 um apart
   for 10 um. `signoff run signoff/charge_amp.toml` (pex) gave OUT-c1x 5.8 fF and c1l-c1x 11.9 fF; in x2
   c1x is SUM, so the first acts as more C2: the trim step fell 1 % (1.983 mV at tt against 2.002).
   Fix: C2's column goes straight down on metal1 under its own plate and the dummies to the OTA's
   output line, which also feeds S3 (no OUT bus in the channel); the c1x and c1l buses lie 1.8 um
   apart; and each column's two plates are joined by a 0.6 um neck, so a bus passes only under other
   columns' necks. Extracted: OUT-c1x 0.8 fF, c1l-c1x 7.7 fF; trim step 2.001 mV. What is left of
   c1l-c1x (adjacent columns, the risers and the two mode rows' lines) is the +0.8 % of x2 gain above;
   widening the gaps between C1x's and C1's columns by 1.2 um took off 1 fF of it and was not kept.

## Not run here

The whole channel in x4 (the channel top, the logic's gain register and its level shifter take the
new ports): the x4 offset before trim and residual after calibration, the x4 linear range, and the
mode change itself (G4 switching in the reset state, C1x recharged from SUM) on a transient. Until the
channel top carries the new ports, the whole-channel decks do not run with these blocks.
