# Model ripple short of the transistors

## What failed

The first model of the slot loop had one amplifier pole, a smooth current limit and no switch edges. Its block fits came from the same runs as now. Its ripple was 6.5 to 7.0 mV at every corner against 8.0 to 9.4 mV from the transistor frame of the same bench, so model.ripple_error_pct was 21 to 26 % at typ, 17 to 27 % at slow_cold and 18 to 30 % at fast_hot (signoff sim of the model bench at each corner, commit 3b278f1 with the model as then written). Channel 4 missed the limit of 25 % at typ and fast_hot.

## Cause

Two parts of the transistor ripple were missing from the model.

- The level-shifted gate edges of each output switch push sub-nanosecond spikes into the output through the 0.2 ohm ESR: +8.2 and -3.2 mA as channel 1 closes, and +7.0 mA as channel 4 opens, at typ. Their charge is only about 1 pC, but the pin moves by up to 1.6 mV for a fraction of a nanosecond, and the frame measurement takes the peak-to-peak value of the pin. The closing dip falls on the bottom of the sag and the opening spike of channel 4 on its end-of-slot level, so both add to the ripple.
- The equaliser ties the amplifier inputs together in phase B, so the error reaches the input pair only through the input pole once the taps are switched in. The first model took the error at once and answered about 30 ns early.

## Fix

A kick bench (benches/model/kick.sp) runs one frame of slot controls on the macro with each output held 1 % above target behind the ESR, and the fit takes the highest and lowest current at each closing and opening edge. The model shows each peak on the pin for one step and leaves the cap without its charge, and the frame table is written every nanosecond. The amplifier input now starts each phase C from zero and follows the error through the input pole, and the response is fitted with two real poles from magnitude and phase. The amplifier's slew rates and a sharper current limit came in at the same time.

## Result

Model ripple against the transistor frame of the same corner (signoff sim runs of commit 3b278f1, with the model of b3beeae fitted at the same corner): 1.1 to 10.6 % at typ, 3.6 to 13.4 % at slow_cold and 2.1 to 3.2 % at fast_hot. The model still lacks the overshoot of about 1.3 mV that follows the burst on the transistors, where the amplifier output lags while the current limit holds PG.
