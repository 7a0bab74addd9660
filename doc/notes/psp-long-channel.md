# Floating nodes of long PMOS stacks driven to -13 V

## What failed

In the run of .ci/run on a clean clone at commit 4c8c6c0, the frame bench at slow_cold, mismatch sample 3, stopped at 0.64 us with a time step too small, while VDD and VDDD still ramped. Every other frame run of that sign-off run completed. The run folder, run again alone with KLU and with the default solver, stopped at the same time step, so the solver was not the cause.

A run of the same deck to 0.7 us that saved every node showed the inner nodes of the VDDD detector's pull-up stack in every level shifter (four 0.3u/100u PMOS in series, gates at VSS) at -4 to -13 V, and node S of the bias start-up (driven by the 0.5u/100u pull-up xs1) at -0.43 V. No current path in the circuit reaches below VSS, so these voltages come from the device model, not from the circuit.

## Cause

A level shifter alone, with VDD and VDDD ramped in 1 us, showed the stack nodes at about -13 V in each of eight mismatch samples at slow_cold and also at typ without mismatch. With the stack drawn as four devices of 0.3u/50u the nodes reached -8.2 V, with 0.3u/20u -1.8 V, and with 0.3u/10u (four or sixteen in series) no node went more than 0.1 mV below 0 V. The kit's PSP model of sg13_hv_pmos therefore gives charges or currents that no device can have once the channel is 20 um long or more. The mismatch sample only decided which run stopped.

## Fix

No MOSFET of the macro is longer than 10 um. The level shifter's pull-up stack is eight 0.3u/10u devices, its hold device one 0.3u/10u (see the next section), the bias start-up pull-up six 0.3u/10u (the W/L of the 0.5u/100u it replaces) and the VDDD pull-up of BIAS_OK two 0.5u/10u. The erramp has no MOSFET longer than 4 um, so its layout does not change.

## Result

The block benches (`signoff sim benches/blocks/blocks.toml` and `benches/crossings/crossings.toml`, levelshift_absent, levelshift_tran, bias_dc and bias_startup) at the three sign-off corners and the five crossings: every run completed. A level shifter now draws 0.22 to 0.54 uA from VDD with VDDD up (0.07 to 0.11 uA before), 3.8 uA for the ten at typ. OUT falls 0.01 to 0.38 us after VDDD is removed (up to 1.06 us before). With VDDD absent OUT stays below 19 mV during the ramp, and with five mismatch samples at ss_3v6_cold every sample rose to VDD once VDDD was up. The start-up pull-up gives 0.30 to 0.72 uA and the bias settles in 10.15 to 10.37 us, as before.

The frame bench at slow_cold with three mismatch samples (`signoff sim signoff/modrail.toml frame --corner slow_cold --samples 3 -j 3`, before the change was committed) completed every run. Without mismatch it gave the figures of the sign-off run at 4c8c6c0 to the digits printed (DC error -0.342 to -0.134 %, ripple 8.53 to 9.23 mV). Samples 1 to 3 each regulated four channels, with DC errors from -0.316 to -0.085 %, ripple of at most 9.35 mV and settling of at most 1.45 mV. Sample 3, which had stopped, ran in 543 s. These are new draws: the samples are drawn per device, and the circuit now has more devices.

## A second stop: the node inside the hold stack

The hold device was first drawn as two 0.3u/10u in series. In the run of .ci/run on a clean clone at commit cfc3498 every frame run completed, but the startup bench at slow_cold stopped at 7.27 us with a time step too small, where the level shifters of SEL1 and EQ (both high in the hold) flip as VDDD passes about 0.79 V. The node between the two hold devices had floated when PRESENT rose at 6.6 us and was lifted through their gates to 2.55 V, 0.38 V above VDD.

The deck of that run was run cut at 7.6 us as it was, and cut at 9 us with small changes: the VDDD ramp at 9.6, 9.8, 10.2 and 10.4 us, the VDD ramp at 9.9 us, and reltol at 5e-5 and 2e-4. With the two-device hold it stopped in two of eight runs (the deck as it was, and reltol 2e-4 at 6.58 us, as PRESENT rose). With a single 0.3u/10u hold device it completed all eight. The deck as it was also completed with the old level shifter, and with the old bias and the new level shifter, so one completed run of a changed circuit shows little on its own.

The hold device is therefore one 0.3u/10u, four times the W/L of the first 0.3u/40u (its current was not measured alone). levelshift_absent and levelshift_tran at the three corners and the five crossings, and levelshift_absent with five mismatch samples at ss_3v6_cold, gave the figures of the section above to the digits printed. The whole startup bench at slow_cold (`signoff sim signoff/modrail.toml startup --corner slow_cold -j 1`, before the change was committed) then completed in 366 s, with the bias and every tap settled at 10.08 us and READY 23.8 us after the last tap.
