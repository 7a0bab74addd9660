# Reference buffer margin at fast_hot

## What failed

The first cut of the reference buffer used a nulling resistor of about 15 kohm (rppd, 1 um by 58 um), close to 1/gm2 of the output stage. The refbuf bench gave 66 degrees of phase margin at typ and 69 degrees at slow_cold, but only 58 degrees at fast_hot, below the 60 degrees that the design aims for.

## Cause

The bias is constant-gm, so 1/gm2 of the output stage stays near 16.5 kohm at every corner. A 15 kohm resistor leaves the zero in the right half plane. At fast_hot the rppd resistor is 9 % low, so the zero falls to about 7 MHz, and the MIM capacitor is 10 % low, so the crossover rises. The right-half-plane zero then takes phase at the crossover on top of the output pole at TOP (tap string and switch load).

## Fix

The nulling resistor was lengthened to 75 um (about 19 kohm at typ). The zero now sits in the left half plane near 7 MHz at every corner and cancels part of the output pole. The refbuf bench then gives the margins below, with about 14 dB of gain margin.

| Corner | Phase margin | Crossover |
|---|---|---|
| typ | 83 deg | 1.45 MHz |
| slow_cold | 87 deg | 1.33 MHz |
| fast_hot | 74 deg | 1.55 MHz |

You should not lengthen the resistor much further. At 130 um the gain curve flattens above the zero and the typ crossover jumps to 5.3 MHz, where the tap load and the second-stage poles set the margin.
