# Long exposure: the simulator's gmin read as dark signal

**What failed.** The first whole 1 ms frame at ff (`make long-frame`, benches/long_frame.sp: the
channel with its logic, calibration, a dark frame at tint 100, then a dark frame at tint 10000, the
photodiode dark; run on 2026-12-23 on the tree before this fix, its record not kept) read 75.6 mV more at OUT in the 1 ms frame than in the 10 us one, against the
10 mV budget of M5, while the row that CI runs for the same figure, `dark_signal_1ms` from the
leakage rate on the short `dark_leak` bench, gave 4.0 mV (x2) and 6.8 mV (x4) at ff. The two
benches disagreed by a factor of almost 20 on one circuit at one corner.

**Cause.** The simulator, not the circuit. ngspice places its gmin (1e-12 S unless set) in parallel
with every junction. The CTIA's input node PD sits at about 1.3 to 1.5 V against AVSS and carries
the photodiode's and the reset and anti-blooming devices' junctions: a few times 1e-12 S there is
about 2.6 pA, the current that moves the CTIA's 60 fF by 43 mV over 1 ms, and OUT by about 78 mV
through the clamp and the charge amplifier's gain of ~1.8 from the CTIA output: the 75.6 mV seen.
The kit's junction models at 85 C leak about twenty times less. The `dark_leak` bench already set
`gmin=1e-18` for that reason (its comment); the long frame's deck did not.

**Fix.** benches/long_frame.sp sets `.options gmin=1e-18`, as dark_leak does, so that the kit's
junction models carry the leakage in both; the circuit is unchanged. The frame bench and the others
of CI integrate for 10 us at most, where gmin's 2.6 pA is 0.43 mV at the CTIA's output, about the
same in the dark frame that each lit frame's figure subtracts; they keep the default. The long frame's record after the fix is doc/long-frame.md
(`make long-frame`), beside the `dark_signal_1ms` row of the sign-off run.
