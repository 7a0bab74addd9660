# Taps pulled low during the power-on hold

## What failed

On the startup bench at typ (supplies ramped in 10 us, outputs starting at zero), the bias settled within 5.7 us, but the 0.5 V tap sat at 0.389 V and the 1.25 V tap at 1.258 V through the whole hold. They reached their targets only after READY, and then moved again while OUT1 charged. The settle time read 39.2 us against the 30 us of the specification, and READY rose 6.5 us before the last tap was within 1 %. The measurement took each tap's final value from the last 0.5 us of a 40 us run that ended 7 us after READY, so a tap held low for the whole run would have passed. The slow_cold run stopped with a time step too small at 7.3 us.

## Cause

During the hold the sequencer keeps SEL1 and EQ high, so that the error amplifier sees defined inputs. The feedback switch of channel 1 closed with SEL1, so the equaliser tied the 0.5 V tap to the divider midpoint of OUT1 at 0 V through 100 kohm, which is less than the 50 kohm below the tap can hold. The reference buffer regulates only the 1.2 V tap, so the whole string tilted.

The slow_cold run stopped where the VDDD detectors of the ten level shifters switch over together (VDD 2.18 V, VDDD 0.79 V, every ABSENT node at 1.02 V). Short runs to 7.6 us stopped there with gear or trapezoidal integration, with abstol at 1e-10, gmin at 1e-10 and reltol at 1e-3, and passed with the KLU solver in place of Sparse.

## Fix

The feedback tap switches now close with ONi, so the hold loads no tap (spice/erramp.spice). The startup bench runs to 66 us, more than a dozen slots after READY, with gear integration, reltol 1e-4 and KLU.

scripts/startup_measure.py now judges every tap against its nominal voltage (0.5, 0.6, 0.75, 1.2 and 1.25 V), not against its own final value. Every tap is switched into the amplifier in every slot, and with the outputs still empty the amplifier inputs sit near 0 V, so in phase B the taps dip by up to 50 % and take up to 640 ns to come back (typ). The break at the end of each slot kicks them again for about 10 ns. After READY the samples from 250 ns before each EQ rise to 1 us after it are therefore left out, and a tap must be within 1 % of its nominal in the rest of every slot. A tap held low, or still settling, is outside the band in that part of the slot and fails. The bias currents are judged the same way against their own final values.

| Corner | settle_us | ready_us | ready_margin_us | Worst tap error | CPU |
|---|---|---|---|---|---|
| typ (Sparse) | 10.06 | 32.63 | 22.56 | 0.002 % | 394 s |
| slow_cold | 10.11 | 33.88 | 23.77 | 0.010 % | 357 s |
| fast_hot | 10.02 | 31.63 | 21.60 | 0.003 % | 372 s |

The runs were `signoff sim signoff/modrail.toml startup --corner CORNER` with the mismatch samples left out (folders build/signoff/startup_CORNER). The typ run was made before KLU was added. The outputs reached 0.07 to 0.17 V by the end of the run.

## Still open

The taps dip by up to 50 % in phase B while the outputs charge from zero. This is the charge of the two 240u/1u input gates of the error amplifier, which the equaliser shares with the tap, and it is judged as slot switching. A tap string that must stay within 1 % through phase B as well would need a buffered or much lower-impedance tap.
