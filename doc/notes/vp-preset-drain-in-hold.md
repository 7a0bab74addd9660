# VP preset drained OUT1 in the hold and in reset

## What failed

A short run of the pass stage with the controls in their reset state (typ, 3.3 V, commit 9d04417) showed OUT1 sinking 88.5 uA, of which 80.9 uA flowed through the VP preset switch, about 35 times the current of its divider. A reset held low would drain OUT1 by about 88 mV a millisecond.

## Cause

In the hold and while RST_N is low the sequencer keeps SEL1 and EQ high with DRIVE low. SEL1 closed the OUT1 preset switch to VP while DRIVEB held the VP discharge device on, so the two formed a path from OUT1 to ground.

## Fix

The preset switches now join the selected output to an internal node VPS, and a 4u/1u CMOS switch on DRIVE joins VPS to VP (spice/pass_stage.spice). The preset then acts only in phases B and C, where DRIVE is high, and the hold sees no path. The frame_light bench at typ on the extracted error amplifier (commit 7cae147) still gives four regulated channels and at most 0.013 mV of drift a frame. The reset case itself was not simulated again.
