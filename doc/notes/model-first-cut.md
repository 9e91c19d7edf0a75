# The real-number model's first cut: sampling instant and pixel climb

**What failed.** (1) The first cut of model/arclume_channel_model.sv sampled node B when S1 opened.
Run with its typical defaults on frames of 0, 20 and 40 fC (benches/model/model_run.sv), it gave
0.5098 V for 20 fC where its own equation, (q / CINT) GSF ALPHA G_CA, gives 0.5048 V: 1 % high.
(2) Its pixel climb after power-up was one exponential from a delay. Fitted to
benches/model/pixel_rise.sp at tt (CTIA output 0.86 V at 4 us, 1.478 V from 8 us on), the fit gave a
0.62 V step decaying with 0.4 us, which misses the shape that an early release of rst_n meets.

**Cause.** (1) The charge amplifier samples on its bottom plate: when S3 opens, the summing node's
charge is frozen, and B's later movement with S1 still closed moves nothing at OUT once S2 closes. S1
opens one cycle later, so the first cut integrated 100 ns more of the photocurrent (1 % of a 10 us
integration). (2) The pixel climbs to its reset level at a slew set by its load's current into the
CTIA's output capacitance (0.42 to 0.61 V/us over the corners), then settles with a short tail
(benches/model/pixel_rise.sp written out every 0.25 us at tt: 0.06 V at 2 us, 1.41 V at 5 us, within
1 mV of its final level by 5.75 us).

**Fix.** (1) The model samples B as S3 opens, as the transistors do; the charge that the benches
integrate for a frame is the photocurrent from the clamp's opening to S3's (arclume.measure.readout
reads the transistors' frames the same way). The model bench's gain error is then 0.06 to 0.24 %.
(2) The climb is a slew from PIX_RISE_DELAY_S at PIX_SLEW_V_PER_S down to PIX_TAIL_V (2 mV), then an
exponential tail with PIX_RISE_TAU_S; arclume/bench/model.py fits the slew between 20 % and 80 % of
the climb and the tail from the 2 mV point on (tests/test_model_bench.py: a known curve).
What stays: the climb is fitted on the front end alone, and the whole channel's comes later at ss
and ff (doc/model-records.md, record 3).
