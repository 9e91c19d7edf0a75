# The check transfer misses a front end that settles exponentially in about 2 us

**What failed.** The logic bench (benches/logic/logic_bench.sv, model in place of the channel) with a
front end that settles along an exponential instead of the pixel's own slew: a CTIA output 0.3 V
above its reset level at 2 us after the supplies, decaying with tau 1.5 us, rst_n released at 2 us,
pre-trim +22 mV: calibration ended on code 39 instead of 43, neither cal_err nor cal_sat, and the dark
frame read +5.8 mV (limit 4 mV). A climb of 0.5 V from 4 us with tau 2.5 us ends unflagged 4.1 to
10.2 mV off for releases between 5 and 8 us (it is still moving during the frame too).

**Cause.** The check transfer (doc/notes/early-reset-check.md) assumes a drift that lasts: it repeats
the transfer about 3 us after the search with four times the search's clamp-to-S3 interval, and a
steady drift shows it three times more than the search saw. An exponential with tau near 2 us has
slowed by exp(-3 / tau) (0.14 to 0.30) by the time of the check, so its four cycles move OUT about as
far as the search's one, and both tests pass on a wrong code.

**Why the product is not changed.** The channel's own pixel does not settle this way. The model bench
(arclume/bench/model.py, benches/model/pixel_rise.sp) shows a slew-limited climb (0.42 to 0.54 V/us:
the load's current into the CTIA's 3 pF) that ends in a 2 mV tail, and on transistors the `early`
bench holds the row early_reset_right_or_flagged at every corner (README). Both exponential climbs stay
in the logic bench as listed misses (`MISS` lines, `listed_misses` in the `logic` bench's figures: 44
of their 188 cases with the check transfer's six-cycle re-clamp, doc/notes/check-reclamp.md;
`signoff sim signoff/arclume.toml logic`, 2026-12-24), not as failures. The datasheet states the limit: a front end of
another kind released early may end unflagged and wrong; the channel asks rst_n low 10 us after the
supplies, which every case above meets. A check that waits for the front end (a second check after a
longer idle) would close it at the cost of more cycles than the 64 allowed.
