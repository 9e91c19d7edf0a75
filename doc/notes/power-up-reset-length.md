# Calibration sampled a pixel still climbing after power-up

**Seen:** `frame` at tt (schematic, 3.3 V, 27 C) with rst_n released 3 us after the supplies were good
(the plan's R3 figure): the pre-trim offset read +190 mV, the search saturated at code 63, and the
dark frame after calibration sat 18.6 mV below VREF. `cal`, whose column comes from a source, read a
pre-trim offset of +39 mV on the same blocks.

**Cause:** the CTIA output reaches its reset level only by its 1 uA load charging CL (1.53 pF), and that
load starts late: the bias bank's noise filters (5 pF through triode devices) bring VBP down from AVDD
about 3 us after the supply ramp. With the photodiode lit during power-up, PD and CTO start below
ground (-0.36 V at tt, -0.5 V at ss). The pixel reached its reset level 5.4 us after the supplies were
good at tt and 8 us at ss, -40 C, 3.0 V; the clamp opened 4.8 us after, on a column still rising
~1 V/us, and the search took that movement for offset. The plan's 2 us came from a hand estimate
without the filters and without a lit detector.

**Fix:** the channel asks rst_n low at least 10 us after AVDD and DVDD are good (ss needs 8 us); the
benches release rst_n at 11.02 us. No limit moved; cal_cycles still counts from the release of rst_n.
The runs that show it: `frame` and `cal` at each corner (README's table).
