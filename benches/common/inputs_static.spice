* Static mode inputs of the logic for the whole-channel benches: cal held low, gain4 and the exposure
* tint (cycles) from the fixture's parameters gain4 and tint (a row's `at` sets them), each bit at its
* 50 ohm resistor of benches/common/fixture.spice, ramping up with DVDD. A deck that changes them in a run has its own sources.
Vcal cal_s 0 0
Vgain4 gain4_s 0 PWL(0 0 {tramp} {dvdd*gain4})
Vtint13 tint13_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/8192) - 2*floor(tint/16384))})
Vtint12 tint12_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/4096) - 2*floor(tint/8192))})
Vtint11 tint11_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/2048) - 2*floor(tint/4096))})
Vtint10 tint10_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/1024) - 2*floor(tint/2048))})
Vtint9 tint9_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/512) - 2*floor(tint/1024))})
Vtint8 tint8_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/256) - 2*floor(tint/512))})
Vtint7 tint7_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/128) - 2*floor(tint/256))})
Vtint6 tint6_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/64) - 2*floor(tint/128))})
Vtint5 tint5_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/32) - 2*floor(tint/64))})
Vtint4 tint4_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/16) - 2*floor(tint/32))})
Vtint3 tint3_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/8) - 2*floor(tint/16))})
Vtint2 tint2_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/4) - 2*floor(tint/8))})
Vtint1 tint1_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/2) - 2*floor(tint/4))})
Vtint0 tint0_s 0 PWL(0 0 {tramp} {dvdd*(floor(tint/1) - 2*floor(tint/2))})
