# Error amplifier gain spread across corners

## Failure

The first erramp set its DC gain with a single 2.1 Mohm rhigh load from EAO to the output level replica VX. At typ the gain was 52.2 dB on channel 1 and 54.3 dB on channel 4. Across the corners it moved from 47.8 dB at fast_hot to 58.9 dB at slow_cold, and the loop phase margin at 1 mA fell to 41 degrees at slow_cold (erramp_loop bench, 5 uA ideal bias currents).

## Cause

The input pair runs in weak inversion, so its gm falls with temperature at a fixed bias current, and rhigh falls by a further 2300 ppm/K. The two drifts add. At slow_cold both rise, so the gain climbs while the EAO pole (set by the same resistor) drops, and the crossover moves above the EAO pole. The NMOS pair on a 5 uA tail added another 2 to 2.5 dB on channel 4.

## Fix

The load is now 0.8 Mohm of rhigh followed by 0.8 Mohm of rppd. This halves the drift of the load, and the larger capacitance of the rppd half sits behind the rhigh half, away from EAO. The NMOS tail was cut to 2.5 uA, so channel 4 gains only 1.2 to 1.5 dB over channel 1.

## Result

| Corner | Bias | Gain ch1 / ch4 (dB) | Margin at 1 mA, ch1 / ch4 (deg) |
|---|---|---|---|
| typ | ideal 5 uA | 50.3 / 51.5 | 65.7 / 63.8 |
| slow_cold | ideal 5 uA | 53.7 / 55.3 | 53.5 / 51.5 |
| fast_hot | ideal 5 uA | 47.0 / 47.5 | 77.2 / 76.6 |
| typ | bias block | 50.6 / 51.8 | 65.3 / 63.4 |
| slow_cold | bias block | 52.1 / 53.5 | 56.0 / 53.9 |
| fast_hot | bias block | 49.4 / 50.0 | 74.2 / 73.3 |

With the constant-gm bias block in place of the ideal sources (a private variant of erramp_loop), the gain stays within 48 to 54 dB at all three corners. With ideal 5 uA sources it does not, because only the constant-gm current tracks the input pair's gm. The margin at slow_cold is above the specification's 50 degrees but below the 60 degrees aimed for.

## At the crossings

With ideal 5 uA sources the crossing runs of commit 7c053a0 put the gain at 46.8 to 47.4 dB at ff, 3.0 V, 105 C and 53.8 to 55.3 dB at ss, 3.6 V, -40 C, with 54.9 deg at 1 mA there. With the bias block in place of the sources, `make crossing-loop` at commit 5c33237 gave 49.1 to 53.9 dB at typ and every crossing, in the block bench and in the macro's own loop, and the macro's loop kept 71.1 to 88.8 deg at 1 mA (doc/crossings.md, section "Loop with the macro's own bias").
