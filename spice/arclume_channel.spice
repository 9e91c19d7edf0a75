* arclume_channel -- one self-calibrating column readout channel (SKY130, g5v0d10v5 on AVDD).
*
*   PD -> ctia_pixel -> column line (wire estimate) -> cds_clamp (B) -> charge_amp (+ trim_dac on SUM)
*      -> OUT -> comparator (OUT vs VREF) -> down_shifter -> CMP (1.8 V decision)
*
* Every 1.8 V control from the logic enters through a level_shifter, which makes the AVDD-level true
* and complement drives that the switches need (nets <name>_a and <name>_ab; SPICE names are not
* case-sensitive, so they must differ from the 1.8 V ports' names). References (VPIX VCDS VCDS4 VBIAS VREF VSTEP)
* and the bias current (IBIAS, 5 uA into the pin) come from outside through the bench's source impedance.
*
* Modes: G4 (the logic's gain register, 1.8 V) sets the charge amplifier's C1/C2 to 4 and makes the
* clamp take VCDS4 in place of VCDS; it changes only while a calibration holds the reset state. CMP_EN
* (1.8 V) wakes the comparator's preamplifier for each calibration; it sleeps otherwise.
*
* Estimated wire loads between blocks. The core (cds_clamp, charge_amp, trim_dac) is drawn and
* simulated extracted, so only the wires that join blocks stay estimated here:
*   column line  ~2 kohm, ~2 pF distributed: four RC sections of 500 ohm / 0.5 pF
*   node B        20 fF  (cds_clamp's B edge to charge_amp's S1, side by side in the column)
*   SUM           10 fF  (charge_amp's SUM exit at its left edge to trim_dac's SUM pin, abutting)
*   OUT          100 fF  (to the comparator and the channel's output pin)
*   each switch control 20 fF (level shifter to the switch gates)
* The next stage's 1 pF on OUT belongs to the bench.

* Two levels: arclume_readout is the column's readout from the clamp to the comparator (what the
* calibration trims, and what the `cal` bench simulates with the logic); arclume_channel adds the bias
* bank, the pixel with its two control shifters and the column line.

.subckt arclume_readout AVDD AVSS DVDD DVSS COL VCDS VCDS4 VBIAS VREF VSTEP VBN_COL VBN_OTA VBP_CMP
+ CLAMP S1 S2 S3 LATCH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF G4 CMP_EN CMP OUT

* --- control level shifters (1.8 V in, AVDD-level true and complement out)
Xls_clamp CLAMP   clamp_a  clamp_ab  DVDD DVSS AVDD AVSS level_shifter
Xls_s1    S1      s1_a     s1_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_s2    S2      s2_a     s2_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_s3    S3      s3_a     s3_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_latch LATCH   latch_a  latch_ab  DVDD DVSS AVDD AVSS level_shifter
Xls_t5    TRIM5   t5_a     t5_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_t4    TRIM4   t4_a     t4_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_t3    TRIM3   t3_a     t3_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_t2    TRIM2   t2_a     t2_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_t1    TRIM1   t1_a     t1_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_t0    TRIM0   t0_a     t0_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_half  HALF    h_a      h_ab      DVDD DVSS AVDD AVSS level_shifter
Xls_g4    G4      g4_a     g4_ab     DVDD DVSS AVDD AVSS level_shifter
Xls_cen   CMP_EN  cen_a    cen_ab    DVDD DVSS AVDD AVSS level_shifter

* wire estimate on each switch control (level shifter to the switch gates)
Cw_cl    clamp_a   AVSS 20f
Cw_clb   clamp_ab AVSS 20f
Cw_s1    s1_a      AVSS 20f
Cw_s1b   s1_ab    AVSS 20f
Cw_s2    s2_a      AVSS 20f
Cw_s2b   s2_ab    AVSS 20f
Cw_s3    s3_a      AVSS 20f
Cw_s3b   s3_ab    AVSS 20f
Cw_la    latch_a   AVSS 20f
Cw_lab   latch_ab AVSS 20f
* the gain control runs to both the clamp and the charge amplifier: twice a switch wire
Cw_g4    g4_a      AVSS 40f
Cw_g4b   g4_ab    AVSS 40f
Cw_cen   cen_ab   AVSS 20f

* --- clamp CDS: Cc from the column to B, clamp to VCDS, column sink
Xcds COL B VCDS VCDS4 clamp_a clamp_ab g4_a g4_ab VBN_COL AVDD AVSS cds_clamp
Cw_b B AVSS 20f

* --- charge amplifier (OTA, C1 = 2 C2, S1 S2 S3) and the trim DAC on its summing node
Xamp B SUM OUT VBIAS VBN_OTA s1_a s1_ab s2_a s2_ab s3_a s3_ab g4_a g4_ab AVDD AVSS charge_amp
Xdac SUM VSTEP t0_a t0_ab t1_a t1_ab t2_a t2_ab t3_a t3_ab t4_a t4_ab t5_a t5_ab h_a h_ab AVDD AVSS trim_dac
Cw_sum SUM AVSS 10f
Cw_out OUT AVSS 100f

* --- decision: comparator (OUT vs VREF), back to 1.8 V
Xcmp OUT VREF latch_a latch_ab cen_ab dec VBP_CMP AVDD AVSS comparator
Xds dec CMP AVDD AVSS DVDD DVSS down_shifter

.ends arclume_readout


.subckt arclume_channel AVDD AVSS DVDD DVSS PD VPIX VCDS VCDS4 VBIAS VREF VSTEP IBIAS
+ RST_PIX SEL CLAMP S1 S2 S3 LATCH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF G4 CMP_EN CMP OUT

* --- bias bank: IBIAS 5 uA mirrored to the pixel load, column sink, OTA tail and preamp tail
Xbias IBIAS VBP VBN_COL VBN_OTA VBP_CMP AVDD AVSS bias

* --- the pixel's control shifters
Xls_rst   RST_PIX rst_a    rst_ab    DVDD DVSS AVDD AVSS level_shifter
Xls_sel   SEL     sel_a    sel_ab    DVDD DVSS AVDD AVSS level_shifter
Cw_rst   rst_a     AVSS 20f
Cw_rstb  rst_ab   AVSS 20f
Cw_sel   sel_a     AVSS 20f
Cw_selb  sel_ab   AVSS 20f

* --- pixel: CTIA with Cint 60 fF, follower and row select onto the column
Xpix PD colp VPIX VBP rst_a rst_ab sel_a sel_ab AVDD AVSS ctia_pixel

* --- column line: ~2 kohm, ~2 pF, four sections (estimate)
Rcol1 colp col1 500
Ccol1 col1 AVSS 0.5p
Rcol2 col1 col2 500
Ccol2 col2 AVSS 0.5p
Rcol3 col2 col3 500
Ccol3 col3 AVSS 0.5p
Rcol4 col3 COL 500
Ccol4 COL AVSS 0.5p

* --- readout: clamp, charge amplifier, trim DAC, comparator
Xro AVDD AVSS DVDD DVSS COL VCDS VCDS4 VBIAS VREF VSTEP VBN_COL VBN_OTA VBP_CMP
+ CLAMP S1 S2 S3 LATCH TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 HALF G4 CMP_EN CMP OUT arclume_readout

.ends arclume_channel
