# Crossing runs of the blocks

The sign-off corners pair slow devices with cold and fast devices with hot (slow_cold, fast_hot). The specification's ranges allow other pairings, and a block can fail at one of them while it passes both sign-off corners. Each block bench is therefore run once, outside CI, at the five crossings below, and the frame bench is run at ss, 3.0 V and 105 C to check the headroom of the pass device.

| Crossing | Devices | VDD | Temperature | Resistors, capacitors, HBT | VDDD |
|---|---|---|---|---|---|
| ss_3v0_hot | ss | 3.0 V | 105 C | wcs | 1.08 V |
| ff_3v0_hot | ff | 3.0 V | 105 C | bcs | 1.08 V |
| ss_3v6_cold | ss | 3.6 V | -40 C | wcs | 1.08 V |
| tt_passives_wcs | tt | 3.3 V | 27 C | wcs | 1.2 V |
| tt_passives_bcs | tt | 3.3 V | 27 C | bcs | 1.2 V |

The corners are defined in benches/crossings/crossings.toml, which includes the block bench list of benches/blocks/blocks.toml. Neither file is read by CI.

## Running

To run every block bench at every crossing, and levelshift_absent with five mismatch samples at ss_3v6_cold, type:

    make crossings JOBS=3

JOBS (1 to 3, default 1) sets how many benches run at once. Each run uses one thread and its own folder under build/crossings/runs/. The figures of every run are collected in build/crossings/summary.txt, and the command fails if any run failed. A bench that prints its figures has still to be read against its aim in the tables below, because the block benches have no limits of their own.

To run the frame bench with the pass device's operating point at ss_3v0_hot, type:

    make crossing-frame

The deck (benches/crossings/frame_headroom.sp) is the frame bench with the pass device's own vds, vdss and ids saved. For the kit's PSP model of a PMOS, vds is VSD and vdss is its saturation voltage. scripts/frame_measure.py prints the usual frame figures and the pass device figures of the 2.5 V channel.

## Runs recorded here

Every run simulated the schematics. The error amplifier's schematic has carried no estimated wire loads since it was drawn, and its extraction is not used, because the crossing configuration has no layout. After these runs the VP preset of the pass stage was made to act only while DRIVE is high (commit 7cae147), and its switches were widened (commit 68ccd12). slot_kick was run again at typ and at every crossing on the circuit of 68ccd12 (section "VP preset after the wider switches" below); the other block benches of `make crossings` have not been run again since 7c053a0.

| Run | Command | Commit |
|---|---|---|
| Block benches at typ, for reference | `signoff sim benches/blocks/blocks.toml BENCH --corner typ --samples 0 -j 1` | 9d04417 |
| Block benches at the crossings | `make crossings JOBS=2` | 7c053a0 |
| Frame at ss_3v0_hot | `make crossing-frame` | d32c10a |
| Frame at typ, for reference | `signoff sim benches/crossings/crossings.toml frame_headroom --corner typ --schematic --samples 0 -j 1` | d32c10a |
| Loop with the macro's own bias, typ and every crossing | `make crossing-loop JOBS=3` | 5c33237 (the same figures at 9573f69) |

The circuits in spice/ and the block benches are the same at all three commits. All 55 block runs and the mismatch run completed and printed their figures. Every block bench completed at typ with the current subcircuit ports, so no bench deck needed a change.

## Results

| Bench | Block | Aims at the crossings |
|---|---|---|
| bias_dc | bias | met, except the start-up pull-up at ss_3v0_hot and the VDDD pull-up at ss_3v6_cold, both just outside their stated ranges |
| bias_startup | bias, refbuf, taps | met |
| refbuf | refbuf, taps | met |
| refbuf_dc | refbuf, taps | offset and tap ratios met, supply current above the block table at ff_3v0_hot and tt_passives_bcs |
| divider_dc | divider | ratios met, current above the block table at ff_3v0_hot and tt_passives_bcs |
| erramp_loop | erramp | with ideal 5 uA bias: gain outside 48 to 54 dB at ff_3v0_hot and ss_3v6_cold, margin below 60 deg at ss_3v6_cold; with the bias block: gain met everywhere, and the loop of the macro meets the margin everywhere (section "Loop with the macro's own bias") |
| pass_stage_dc | pass_stage | headroom, PG pole and current limit met, stage current above the block table everywhere, typ included |
| pass_stage_switch | pass_stage | met |
| levelshift_tran | levelshift | timing met, static current above 0.1 uA at ss_3v6_cold |
| levelshift_absent | levelshift | met, with five mismatch samples at ss_3v6_cold too, static current as above |
| slot_kick | macro without sequencer | charge aim met; VP preset above 0.2 V at typ and at every crossing in these runs, under it everywhere since 68ccd12 |
| frame_headroom | whole macro | four channels regulated at ss_3v0_hot, 144 mV of VSD less VDSAT at 5 mA, but the pass current peaks at 11.75 mA, where the pass device is in triode |

## Figures

Each table holds the figures that a bench printed at typ and at each crossing, in the units named. A range is the lowest to the highest value that the bench printed for its channels, loads or loop sweeps. The aims come from the sizing comments in spice/ and from the block table, loop section and budgets of the modrail architecture. Where an aim is the specification's own limit, its row says so. "none given" marks a figure with no stated aim, which is shown for reading the others. Supply currents that a bench prints as negative (idd_static_high, idd_vddd_present) are shown as magnitudes.

### bias_dc

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| ib_ref_ua | 5 uA nominal | 5.2 | 5.39 | 6.95 | 4.05 | 4.57 | 6.01 |
| bias_ivdd_ua | 12 uA | 8.92 | 8.99 | 11.8 | 7.12 | 7.81 | 10.4 |
| bias_ivddd_ua | 0.05 to 0.22 uA | 0.11 | 0.06 | 0.093 | 0.048 | 0.11 | 0.11 |
| startup_ua | 0.3 to 0.7 uA | 0.46 | 0.28 | 0.32 | 0.63 | 0.46 | 0.46 |
| vdd_ok_rise (V) | 2.5 to 2.8 V | 2.638 | 2.728 | 2.538 | 2.763 | 2.587 | 2.697 |
| vdd_ok_hyst_mv | 75 to 110 mV | 90 | 90 | 75 | 110 | 95 | 90 |
| bias_ok_v | VDDD | 1.2 | 1.08 | 1.08 | 1.08 | 1.2 | 1.2 |
| bias_ok_novdd_v | low | 4.3e-10 | 7.3e-08 | 3.8e-07 | 4.7e-12 | 4.3e-10 | 4.3e-10 |
| ib_line_pct | none given | 3.2 | 2.7 | 2.8 | 3.8 | 3.3 | 3.1 |

### bias_startup

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| settle_us | 30 us (the specification's) | 10.2 | 10.3 | 10.1 | 10.3 | 10.3 | 10.2 |
| bias_ok_rise_us | none given | 8.43 | 9.55 | 8.82 | 8.17 | 8.32 | 8.57 |
| bias_ok_rise_vdd (V) | 2.5 to 2.8 V | 2.65 | 2.73 | 2.54 | 2.77 | 2.6 | 2.71 |
| bias_ok_below_2v_max_v | low | 7.6e-07 | 7.5e-07 | 7.3e-07 | 2.0e-07 | 7.6e-07 | 7.6e-07 |

### refbuf

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| phase_margin_deg | 60 deg (the specification's 50 deg) | 83.2 to 86.1 | 85 to 87.4 | 71.2 to 74.1 | 90.4 to 93.5 | 89.3 to 92 | 73.7 to 76.8 |
| gain_margin_db | none given | 16.4 to 16.5 | 18.2 to 18.3 | 13.2 | 17 to 17.1 | 17.7 to 17.9 | 13.8 to 13.9 |
| ugf_hz (MHz) | 1.4 MHz design | 1.39 to 1.41 | 1.04 to 1.05 | 1.44 to 1.46 | 1.35 to 1.36 | 1.2 to 1.21 | 1.61 to 1.64 |
| dc_gain_db | none given | 76.6 | 74.8 | 70.2 | 81.1 | 78.3 | 74 |
| top_v | 1.25 V | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 |

### refbuf_dc

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| offset_mv | 1.5 mV (budget) | 0.0081 | 0.028 | -0.044 | 0.02 | 0.022 | -0.021 |
| tap050_error_pct | 0.1 % | -1.1e-04 | -1.1e-04 | -1.1e-04 | -1.1e-04 | -1.1e-04 | -1.1e-04 |
| tap075_error_pct | 0.1 % | -7.1e-05 | -7.1e-05 | -7.1e-05 | -7.1e-05 | -7.1e-05 | -7.1e-05 |
| taps_i_ua | 10 uA nominal | 10 | 9.61 | 16 | 6.88 | 8.01 | 13.3 |
| refbuf_ivdd_ua | 35 uA (25 plus 10 of taps) | 36.5 | 37.9 | 48.8 | 28.5 | 32.1 | 42.2 |
| top_line_mv | none given | 0.006 | 0.006 | 0.01 | 0.005 | 0.006 | 0.008 |

### divider_dc

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| divider_ratio | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| precharge_ratio | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |
| r_top (kohm) | 200 kohm nominal | 200 | 223 | 183 | 218 | 220 | 180 |
| i_divider_2v5 (uA) | 6.25 uA | 6.26 | 5.6 | 6.85 | 5.74 | 5.69 | 6.95 |
| i_precharge_2v5 (uA) | phase B only | 12.8 | 11.5 | 14 | 11.7 | 11.6 | 14.2 |

### erramp_loop

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| dc_gain_db | 48 to 54 dB | 50.2 to 51.5 | 49 to 50 | 46.8 to 47.4 | 53.8 to 55.3 | 51.6 to 52.8 | 48.6 to 49.8 |
| phase_margin_deg | 60 deg (the specification's 50 deg) | 67.4 to 89.3 | 69.6 to 89.5 | 79.1 to 89.7 | 54.9 to 88.2 | 61.4 to 89 | 74.1 to 89.6 |
| ugf_hz (kHz) | none given | 8.18 to 321 | 5.37 to 236 | 4.38 to 195 | 15.6 to 455 | 9.41 to 348 | 6.92 to 284 |
| eao_pole_hz (kHz) | near 400 kHz | 459 to 462 | 421 to 424 | 568 to 572 | 373 to 375 | 398 to 400 | 544 to 547 |
| erramp_iq_ua | 50 uA | 45.6 to 47.7 | 45.8 to 47.5 | 46.7 to 47.7 | 45.2 to 47.7 | 45.6 to 47.7 | 45.6 to 47.7 |

### pass_stage_dc

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| vsd_5m (V) | 0.35 V at ss, 3.0 V, 105 C | 0.722 | 0.4 | 0.428 | 1.01 | 0.722 | 0.722 |
| vsd_minus_vdsat_5m (V) | 0.05 V (design review, finding 7) | 0.5 | 0.144 | 0.178 | 0.812 | 0.5 | 0.5 |
| pg_pole_1m (MHz) | above 10 MHz | 16.7 | 14.7 | 14.6 | 18.5 | 16.6 | 16.7 |
| pg_pole_5m (MHz) | above 10 MHz | 14.4 | 12.3 | 12.2 | 16.3 | 14.4 | 14.4 |
| ipass_ch4_max (mA) | 10 to 20 mA | 12.8 | 11.3 | 11.9 | 12.9 | 12.8 | 12.8 |
| ilimit_ch1 (mA) | 10 to 20 mA | 13.5 | 13.9 | 13.6 | 13.4 | 13.5 | 13.5 |
| idd_stage_100u (uA) | 30 uA | 37.7 | 37.6 | 37.5 | 37.8 | 37.7 | 37.7 |
| idd_stage_5m (uA) | 30 uA | 49.9 | 49.6 | 50 | 50.1 | 49.9 | 49.9 |
| pg_park_below_vdd (V) | 0 V | 2.4e-10 | 8.8e-09 | 1.2e-07 | 1.5e-12 | 2.4e-10 | 2.4e-10 |
| ipass_parked (uA) | see text | -117 | -69.4 | -83.9 | -156 | -117 | -117 |

### pass_stage_switch

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| r_switch1 (ohm) | 30 ohm | 10.2 | 18.4 | 14.7 | 7.46 | 10.2 | 10.2 |
| r_switch2 (ohm) | 30 ohm | 11.7 | 22.5 | 16.2 | 8.27 | 11.7 | 11.7 |
| r_switch3 (ohm) | 30 ohm | 13.2 | 26.4 | 17.4 | 9.92 | 13.2 | 13.2 |
| r_switch4 (ohm) | 30 ohm | 15.6 | 19.9 | 14.4 | 17.6 | 15.6 | 15.6 |

### levelshift_tran

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| tpd_out_rise (ns) | 10 ns | 1.44 | 2.03 | 1.52 | 1.76 | 1.44 | 1.44 |
| tpd_out_fall (ns) | 10 ns | 3.28 | 4.78 | 3.64 | 4.29 | 3.28 | 3.28 |
| tpd_outb_rise (ns) | 10 ns | 2.18 | 3.16 | 2.24 | 3.37 | 2.18 | 2.17 |
| tpd_outb_fall (ns) | 10 ns | 2.48 | 3.51 | 2.9 | 2.57 | 2.48 | 2.48 |
| rise_fall_difference_out (ns) | 20 ns | 1.83 | 2.75 | 2.12 | 2.54 | 1.83 | 1.83 |
| idd_static_high (uA) | 0.1 uA | 0.0757 | 0.045 | 0.0566 | 0.107 | 0.0757 | 0.0757 |

### levelshift_absent

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| out_max_ramp (mV) | low | 7.01 | 10.3 | 18.8 | 8.31 | 7 | 7.02 |
| out_vddd_absent (V) | low | 6.6e-10 | 2.0e-08 | 1.4e-07 | 9.3e-13 | 6.6e-10 | 6.6e-10 |
| out_vddd_present (V) | VDD | 3.3 | 3 | 3 | 3.6 | 3.3 | 3.3 |
| out_vddd_removed (V) | low | 6.6e-10 | 2.0e-08 | 1.4e-07 | 9.3e-13 | 6.6e-10 | 6.6e-10 |
| t_release_after_vddd_off (us) | about 1 us | 1.01 | 1.61 | 1.37 | 0.618 | 1.01 | 1.01 |
| idd_vddd_present (uA) | 0.1 uA | 0.0757 | 0.045 | 0.0566 | 0.107 | 0.0757 | 0.0757 |

### slot_kick

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| slot_charge_pc | at most the divider draw of a frame, 20 to 50 pC | -11.5 to -3.53 | -5.1 to -2.42 | -11 to -3.44 | -10.1 to -3.2 | -7.96 to -3.2 | -12.9 to -3.92 |
| early_charge_pc | none given | -2.1 to 0.39 | -1.8 to 0.54 | -1.6 to 0.76 | -1.9 to 0.4 | -2.1 to 0.36 | -2.1 to 0.43 |
| ipass_c_peak_ma | none given | 1.28 to 6.56 | 0.739 to 4.4 | 1.02 to 6.62 | 1.45 to 6.86 | 1.27 to 6.27 | 1.3 to 6.91 |
| vp_b_max_v | none given | 1.114 to 2.768 | 1.175 to 2.734 | 1.239 to 2.857 | 1.107 to 2.745 | 1.097 to 2.735 | 1.134 to 2.809 |
| VP less the output at the end of phase B (mV, worst channel, read from the run's tables) | under 200 mV | 262 | 315 | 396 | 240 | 229 | 303 |
| inr_b_end_v | half the output | 0.5029 to 1.253 | 0.5035 to 1.253 | 0.5029 to 1.253 | 0.5032 to 1.253 | 0.5033 to 1.253 | 0.5028 to 1.253 |
| eao_c_min_v | none given | 2.07 to 2.08 | 1.85 to 1.86 | 2.04 to 2.06 | 2.12 to 2.14 | 2.09 to 2.1 | 2.05 to 2.06 |
| error_c_min_mv | none given | -0.014 to -0.012 | -0.015 to -0.007 | -0.015 to -0.011 | -0.013 to -0.0097 | -0.014 to -0.01 | -0.014 to -0.012 |

### levelshift_absent with mismatch

Five fixed-seed samples at ss_3v6_cold, in the run of `make crossings` above.

| Figure | Aim | Lowest | Highest |
|---|---|---|---|
| out_max_ramp (mV) | low | 8.25 | 8.30 |
| out_vddd_absent (V) | low | 9.2e-13 | 9.4e-13 |
| out_vddd_present (V) | VDD | 3.6 | 3.6 |
| out_vddd_removed (V) | low | 9.2e-13 | 9.4e-13 |
| t_release_after_vddd_off (us) | about 1 us | 0.617 | 0.628 |
| idd_vddd_present (uA) | 0.1 uA | 0.106 | 0.108 |

## Failures and their causes

### Error amplifier gain and margin (erramp_loop)

The DC gain is 46.8 to 47.4 dB at ff_3v0_hot and 53.8 to 55.3 dB at ss_3v6_cold, against the 48 to 54 dB of the architecture's loop section. At ss_3v6_cold the phase margin at 1 mA is 57.0 deg on channel 1 and 54.9 deg on channel 4, above the specification's 50 deg but below the 60 deg aimed for. The other crossings meet both aims.

The passives alone move the gain by +1.4 dB (tt_passives_wcs) and -1.6 dB (tt_passives_bcs) from typ, because the gain is set by the rhigh and rppd load. Devices, supply and temperature add 2.2 to 2.5 dB at ss_3v6_cold (against tt_passives_wcs) and take away 1.8 to 2.5 dB at ff_3v0_hot (against tt_passives_bcs), because the input pair runs in weak inversion and rhigh falls as it warms. At ss_3v6_cold the same load sets the EAO pole, which falls to 373 kHz while the 1 mA crossover rises to 401 kHz (channel 1) and 455 kHz (channel 4), so the crossover lies above the EAO pole and the margin drops.

Note that the bench feeds the amplifier from ideal 5 uA sources. The bias block gives 4.05 uA at ss_3v6_cold and 6.95 uA at ff_3v0_hot (bias_dc), and a constant-gm current moves the pair's gm towards its typ value. The runs with the amplifier's own bias are in the section "Loop with the macro's own bias" below: there the gain stays within 48 to 54 dB at every crossing, and the loop of the macro keeps at least 71.1 deg of margin.

### VP preset (slot_kick)

Fixed at commit 68ccd12; see "VP preset after the wider switches" below. The text that follows describes the runs of 7c053a0.

VP ends phase B 63 to 396 mV above the incoming output, against the "under 0.2 V" of the preset switch's sizing comment in the pass stage. The excess is seen at typ already (262 mV on channel 4). From the run's waveform tables, the worst values are 396 mV on channel 3 at ff_3v0_hot, 315 mV on channel 3 at ss_3v0_hot and 303 mV on channel 4 at tt_passives_bcs, and the best are 63 to 83 mV on channels 1 to 3 at ss_3v6_cold. The excess is largest at VDD 3.0 V and on the higher outputs, where the 1u/1u CMOS preset switch has the least gate drive, and smallest at 3.6 V.

The aim that matters here is met. No output that opens its slot 5 mV above target gains charge over the slot (slot_charge_pc is negative on every channel at every crossing). Closing the switch onto the high VP puts at most 0.76 pC into the output within 200 ns, with a current spike of up to 6.9 mA.

### Supply current of the refbuf and of the dividers (refbuf_dc, divider_dc)

The refbuf and its taps draw 48.8 uA at ff_3v0_hot and 42.2 uA at tt_passives_bcs, against the 25 uA and 10 uA of the architecture's block table. Every refbuf branch is a copy of IB_REF, which bias_dc gives as 6.95 and 6.01 uA there, and the taps draw 16.0 and 13.3 uA because rhigh is low at bcs and when hot. The 2.5 V divider draws 6.85 and 6.95 uA against 6.25 uA, because r_top is 183 and 180 kohm. The divider and tap ratios, which set the outputs, stay within 0.001 %. The specification's quiescent limit applies at typical only and was not run here.

### Pass stage current (pass_stage_dc)

The stage draws 37.5 to 37.8 uA besides its load at 100 uA, and 49.6 to 50.1 uA at 5 mA, at typ and at every crossing, against the 30 uA of the block table. The table counts the follower alone. The bench's figure also holds the 5 uA bias diode and the 2.5 uA NMOS bias branch, and at 5 mA the current limit's sense and threshold branches. The figure barely moves across the crossings.

ipass_parked is not the pass current. The bench parks PG with ON1 still closed, a state that the sequencer never makes, so the figure is the current of the VP pull-down (xmvpdis) drawn from OUT1 through the closed switch. pg_park_below_vdd stays below 1 uV, so the pass device is off.

### Bias start-up and VDDD pull-up (bias_dc)

The start-up pull-up (xs1) gives 0.28 uA at ss_3v0_hot against the 0.3 to 0.7 uA of its sizing comment, and the VDDD pull-up of BIAS_OK gives 48 nA at ss_3v6_cold against 50 to 220 nA. xs1 (0.5u/100u, gate at VSS) loses current to the low mobility at 105 C and to VDD at 3.0 V. The VDDD pull-up (0.5u/20u) loses it to slow devices, the higher thresholds at -40 C and VDDD at 1.08 V. Neither miss shows in the circuit's function at these crossings, because the core starts within the 10 us ramp (settle_us 10.1 to 10.3 us) and BIAS_OK reads VDDD with VDD up and below 1 uV without it.

### Level shifter static current (levelshift_tran, levelshift_absent)

With VDDD up, a level shifter draws 0.107 uA from VDD at ss_3v6_cold, against the "under 0.1 uA" of the detector's sizing comment. The current is that of the 0.3u/400u pull-up stack, whose gates are at VSS. It runs in strong inversion, so its current follows mobility, which rises at -40 C, and VDD at 3.6 V. The ten level shifters draw 1.07 uA in all.

### Devices no longer than 10 um (levelshift_absent, levelshift_tran, bias_dc, bias_startup)

The figures of the two sections above are of the devices before every MOSFET was limited to 10 um of length (doc/notes/psp-long-channel.md). These four benches were run again on the new devices, by `signoff sim` at typ, slow_cold and fast_hot (benches/blocks/blocks.toml) and at each of the five crossings (benches/crossings/crossings.toml), with levelshift_absent also with five mismatch samples at ss_3v6_cold, before the change was committed; the other benches were not run again. Every run completed. With VDDD up a level shifter draws 0.22 uA at ss_3v0_hot to 0.54 uA at ss_3v6_cold from VDD, through its stack of eight 0.3u/10u devices, and 0.38 uA at typ. OUT stays below 19 mV during the ramp with VDDD absent, rises to VDD once VDDD is up in every mismatch sample, and falls 0.01 to 0.38 us after VDDD is removed. The start-up pull-up gives 0.30 uA at ss_3v0_hot to 0.72 uA at ss_3v6_cold, and the VDDD pull-up of BIAS_OK 49 nA at ss_3v6_cold and slow_cold to 189 nA at fast_hot. The bias settles in 10.15 to 10.37 us, and the propagation delays of levelshift_tran stay within 1.2 to 4.8 ns.

## Pass device headroom in the frame

The design review (finding 7) asks for a crossing run of the frame at ss, 3.0 V and 105 C with the pass device's VSD less VDSAT printed on channel 4 at 5 mA, and for at least 50 mV there. Each figure below is the worst over the channel 4 slots of the run's whole frames after READY, taken from the switch closing to the switch opening.

| Figure | Aim | typ | ss_3v0_hot |
|---|---|---|---|
| regulated_channels | 4 | 4 | 4 |
| dc_error_pct | within ±2.5 % | -0.42 to -0.16 | -0.47 to -0.18 |
| ripple_mv | 15 mV | 7.78 to 8.84 | 7.23 to 8.08 |
| settling_mv | 3 mV | 0.038 to 0.066 | 0.051 to 0.094 |
| pass_headroom_5ma_mv, VSD less VDSAT where the pass current crosses 5 mA | 50 mV | 500 | 144 |
| pass_peak_ma, peak pass current | 5.6 mA burst (architecture) | 13.7 | 11.75 |
| pass_headroom_at_peak_mv, VSD less VDSAT at that peak | none given | 265 | -101 |
| pass_headroom_mv, lowest VSD less VDSAT | none given | 265 | -101 |

At 5 mA the pass device keeps 144 mV of VSD above VDSAT at ss_3v0_hot, so the design review's figure is met. The same value (144 mV) comes from pass_stage_dc, where OUT4 is held at 2.5 V.

The pass current does not stop at 5 mA, however. OUT4 opens its slot about 8 mV low, and the loop delivers the frame's 8.05 nC as a burst that peaks at 11.75 mA 367 ns into phase C at ss_3v0_hot (13.7 mA at typ), near the current limit of pass_stage_dc (11.3 mA at ss_3v0_hot, 12.8 mA at typ). At ss_3v0_hot VSD falls to 273 mV while VDSAT rises to 374 mV, so the pass device runs in triode for 474 ns of every channel 4 slot, from 187 ns after the switch closes. At typ it stays in saturation with 265 mV to spare. The architecture's loop table expects a 5 mA burst, and its headroom budget (350 mV at 5 mA) holds, but the burst is more than twice that. The frame figures are still met at ss_3v0_hot, with 0.094 mV of settling at most.

### On the present circuit

The frame at ss_3v0_hot was run again on the circuit with the clock detector, the forced level shifters and the new sequencer, and with the VP preset switches of 68ccd12 (`signoff sim benches/crossings/crossings.toml frame_headroom --corner ss_3v0_hot --schematic --samples 0 -j 1`, commit 7711041, schematic error amplifier). Settling is printed beside the headroom figures.

| Figure | Aim | ss_3v0_hot |
|---|---|---|
| regulated_channels | 4 | 4 |
| dc_error_pct | within ±2.5 % | -0.47 to -0.18 |
| ripple_mv | 15 mV | 7.24 to 8.18 |
| settling_mv | 3 mV | 0.83 to 1.25 |
| pass_headroom_5ma_mv | 50 mV | 144 |
| pass_peak_ma | 5.6 mA burst (architecture) | 11.76 |
| pass_headroom_at_peak_mv | none given | -101 |
| pass_headroom_mv | none given | -137 |

Settling at this crossing is now 0.83 to 1.25 mV, against 0.094 mV before the preset changes, and stays below the 3 mV limit. The pass device still runs in triode during channel 4's burst.

## Not run

- Mismatch, except levelshift_absent at ss_3v6_cold. Its five samples all completed, with OUT below 8.4 mV during the VDD ramp, at 3.6 V once VDDD was up, and falling 0.617 to 0.628 us after VDDD was removed (design review, finding 14).
- The drawn error amplifier. Every run here used its schematic.
- The block benches that blocks.toml does not list (erramp_clamp, erramp_cm, erramp_dc, pass_stage_tran, sequencer and sequencer_cosim).
- The frame bench at the other crossings, and the error amplifier with its own bias at the crossings.

## VP preset after the wider switches

The preset switches are 4u/1u and the switch on DRIVE 8u/1u since commit 68ccd12 (doc/notes/vp-preset-offset.md). slot_kick was run at typ (`signoff sim benches/blocks/blocks.toml slot_kick --corner typ --schematic --samples 0 -j 1`) and at each crossing (`signoff sim benches/crossings/crossings.toml slot_kick --corner CROSSING --schematic --samples 0 -j 1`), on the circuit of 68ccd12 (a working copy whose pass stage differed from it only in two comments). The offsets were read from each run's tables at 2.249 us, the end of phase B.

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| VP less the output at the end of phase B, OUT1 to OUT4 (mV) | under 200 mV | 40, 48, 65, 128 | 65, 88, 137, 143 | 84, 104, 145, 174 | 24, 27, 35, 111 | 35, 42, 56, 112 | 47, 56, 76, 147 |
| early_charge_pc | none given | -2.44 to 0.24 | -1.99 to 0.32 | -2.15 to 0.43 | -2.24 to 0.31 | -2.40 to 0.24 | -2.47 to 0.25 |
| slot_charge_pc | negative | -11.8 to -3.68 | -5.52 to -2.64 | -11.5 to -3.77 | -10.4 to -3.29 | -8.25 to -3.33 | -13.3 to -4.10 |
| ipass_c_peak_ma | none given | 1.28 to 5.38 | 0.743 to 3.23 | 1.02 to 4.67 | 1.45 to 6.04 | 1.26 to 5.25 | 1.30 to 5.49 |
| eao_c_min_v | none given | 2.08 to 2.09 | 1.87 to 1.88 | 2.07 | 2.12 to 2.14 | 2.10 to 2.11 | 2.07 |

## Loop with the macro's own bias

`make crossing-loop JOBS=3` (scripts/crossings.sh --loops) runs two benches at typ and at each crossing, on the schematics, one thread a run. The run recorded here was made at commit 5c33237, and all 12 runs completed; a run at 9573f69, before the sign-off loop bench had its own start for the bias core, printed the same figures.

- erramp_loop_own_bias (benches/crossings/erramp_loop_own_bias.sp) is the erramp_loop block bench, with its stand-in pass stage, where two opposite sources cancel the ideal 5 uA bias sinks and the bias block sinks the amplifier's bias instead. It runs channels 1 and 4 at 10 uA and 1 mA.
- loop_own_bias (benches/crossings/loop_own_bias.sp) is the sign-off loop bench (benches/loop.sp): the whole macro core with its bias block, one channel at a time held in phase C at 1 mA, read by scripts/loop_measure.py. It runs with the KLU solver, a start for the bias core read at ss_3v6_cold and a 1 ms transient operating point after the other searches, because at ss_3v6_cold the default search found no operating point for some channels, and other searches found one with the loop gain below unity; the deck gives the history (doc/notes/loop-operating-point.md). Its gain figure is that of the amplifier, EAO over the feedback input.

| Figure | Aim | typ | ss_3v0_hot | ff_3v0_hot | ss_3v6_cold | tt_passives_wcs | tt_passives_bcs |
|---|---|---|---|---|---|---|---|
| erramp_loop_own_bias dc_gain_db, channels 1 and 4 | 48 to 54 dB | 50.5 to 51.7 | 49.6 to 50.6 | 49.1 to 49.7 | 52.4 to 53.9 | 51.0 to 52.2 | 49.8 to 51.1 |
| erramp_loop_own_bias phase_margin_deg, stand-in pass stage | none given (see below) | 67.0 to 89.3 | 68.8 to 89.5 | 76.4 to 89.7 | 57.1 to 88.5 | 62.5 to 89.1 | 72.3 to 89.5 |
| erramp_loop_own_bias erramp_iq_ua | 50 uA | 47.3 to 49.5 | 49.3 to 51.1 | 64.6 to 66.2 | 36.5 to 38.6 | 41.6 to 43.5 | 54.6 to 57.2 |
| erramp_loop_own_bias eao_pole_hz (kHz) | near 400 kHz | 460 to 463 | 422 to 425 | 576 to 580 | 370 to 372 | 397 to 399 | 548 to 551 |
| loop_own_bias dc_gain_db, channels 1 to 4 | 48 to 54 dB | 50.5 to 51.8 | 49.6 to 50.6 | 49.1 to 49.8 | 52.4 to 53.9 | 51.0 to 52.2 | 49.9 to 51.1 |
| loop_own_bias phase_margin_deg at 1 mA, channels 1 to 4 | 60 deg (the specification's 50 deg) | 82.0 to 83.6 | 81.9 to 83.0 | 88.0 to 88.8 | 71.1 to 73.7 | 77.1 to 78.9 | 86.8 to 88.0 |
| loop_own_bias crossover_hz (kHz) | none given | 342 to 399 | 254 to 285 | 253 to 273 | 462 to 560 | 355 to 412 | 319 to 375 |

With its own bias the amplifier's gain stays within 48 to 54 dB at every crossing, because the constant-gm current falls where the weak-inversion pair's gm per microampere rises (36.5 uA of amplifier current at ss_3v6_cold, 64.6 uA at ff_3v0_hot). The loop of the macro keeps at least 71.1 deg of margin at 1 mA (channel 3 at ss_3v6_cold).

The block bench's stand-in pass stage reads 57.1 deg at ss_3v6_cold, and it read 57.7 deg at the sign-off corner slow_cold in a run of the same deck on the circuit of a648689, where the sign-off loop bench gave 69.7 deg on the drawn amplifier (sign-off run at 1d39cec). Its stand-in follower runs at 30 uA with a 0.15 pF gate, where the pass stage's follower has an 80 uA sink, so the stand-in puts more phase lag at the crossover. The margin aim is read on the macro's own loop, so it is met.

