Design review
=============

The plan was reviewed before design work by readers who had no part in it (findings 1 to
9). Each finding was worked through by hand from the specification and the plan, and the
plan carries every fix. The first whole macro was then read again block by block, with its
typical frame and light-load runs simulated again (findings 10 to 20, numbered as in that
review). Findings 21 to 23 came from a second reading of the plan and from the frame_light
bench while the first macro was built. The changes to the plan that followed were read by
a reader with no part in them (findings 24 to 26). Finding 27 came from the reset test of
the logic bench. Findings 28 to 31 came from the supplies tried for finding 13. Findings 32 to 38 came from a
reading of the signed-off macro, and findings 39 to 43 from a reading of the plan for the
ride-through repairs and the new modes. Findings 44 to 46 came from a reader with no part
in the level shifters' shared controls, who read that change against the specification.

The last column says which test or run covers the finding, and whether it has been run.
Every figure names its bench, corner and commit, and whether the error amplifier was
simulated as its schematic or its extracted layout. A run named "review run" is a make
target whose record is in doc/review-runs/.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - Going from channel 3 to channel 4 at ff and 3.6 V, the reference input of the error
       amplifier moves within ns while the feedback input follows its 100 kohm divider, so EAO
       rails low and the pass device dumps 13 nC into OUT4. The surplus stays, because the
       regulator can only source current.
     - Serious
     - Three phases a slot (break, equalise, conduct). In the equalise phase the incoming
       taps drive both inputs through the equaliser and PG is parked. EAO is also preset to
       the replica level VX of the error amplifier, so every conduct phase starts from the
       same drive. The pass current is limited.
     - The frame bench at every corner and mismatch sample (ripple_mv and regulated_channels
       with its drift condition) runs in CI. At typ (extracted, c5c07e6) it gives four
       regulated channels, at most 8.9 mV of ripple and no slot opening above target. The
       eao_excursion criterion was dropped (finding 12); the kick is read as charge
       (finding 10). Review run frame_10ua (typ, extracted, 43e2eaa): 4 regulated, drift at most 0.041 mV a frame, ripple at most 2.6 mV, no slot opened above target.
   * - 2
     - With VDD up and VDDD at 0 every level shifter settles by mismatch, so two output
       switches can join two outputs. With VDDD first and VDD late, READY rises before the
       taps settle.
     - Serious
     - Every level shifter holds OUT low while VDDD is absent, through its own VDDD detector.
       The hold counts from BIAS_OK, which comes from the VDD domain.
     - The levelshift_absent block bench holds OUT below 18 mV with VDDD absent at all three
       corners, and below 8.4 mV at ss, 3.6 V, -40 C with five mismatch samples
       (doc/crossings.md). The startup bench prints ready_margin_us, 22.6 us at typ
       (extracted, 9d04417). Review runs startup_vddd_late and startup_vdd_late (typ, extracted, a6241c7): no two output switches closed together, no switch closed before READY, READY margin 22.9 and 22.6 us.
   * - 3
     - A reset pulse during operation reruns the whole hold, so the outputs go unserved for
       up to 41 us and sag by up to 4 %.
     - Serious
     - The hold follows power-on only (BIAS_OK low). A later reset restarts cycling within
       three clock periods. SLOT_1US is taken at the start of a frame.
     - The sequencer RTL does this, and the sequencer_cosim block bench shows READY 96
       periods after BIAS_OK. benches/rtl/slot_sequencer_tb.sv checks it on the RTL and
       the netlist (`make rtl_check`). Review run rst_pulse (typ, extracted, 43e2eaa): every switch gate opened 2.8 ns after RST_N fell, ON1 closed again 2.9 clock periods after the release with no new hold, the outputs fell by at most 0.84 % and all four stayed regulated.
   * - 4
     - During the hold the amplifier inputs float, EAO rails by its offset, and the first
       slot opens with the pass device fully on.
     - Serious
     - During the hold the amplifier sees channel 1's taps with the equaliser closed, PG is
       parked and the pass current is limited.
     - The first frames of the frame bench cover it at every corner. Model records at each
       corner (`make model-records`, extracted erramp, b9d7080), every output charged from
       zero with 1 mA loads: within 1 % of target 441 to 1191 us after READY at typ, 633 to
       1846 us at slow_cold and 289 to 775 us at fast_hot, with at most 0.14 % overshoot.
       Review run ch1_from_zero (typ, extracted, 8d7551f): slot 1 opened after a 250 ns break with 125 ns of phase B and DRIVE 125 ns ahead of ON1; OUT1 reached 97.5 % of target 339 us after READY and 99 % at 346 us with 0.19 % overshoot, while the other outputs stayed within -0.70 and +0.26 %. At the level-shifted gates the equaliser gate fell 1.8 ns after the ON1 gate rose.
   * - 5
     - With fewer than six frames after READY a channel gaining 3 mV a frame passes every
       figure.
     - Moderate
     - regulated_channels requires less than 0.2 mV of end-of-slot drift a frame over the
       last four frames, and the frame bench runs at least seven frames after READY.
     - The frame bench runs 84 us, which gives seven whole frames after READY. The drift
       condition has its own tests.
   * - 6
     - Frame rows rerun by planted faults push CI past its time.
     - Serious
     - Planted faults target the short benches. The frame benches run the sequencer RTL
       through co-simulation behind stdcell drivers, because the transistor-level sequencer
       ran at about 10 s of CPU a microsecond. The startup and quiescent benches do too,
       because the transistor-level sequencer stopped them with a time step too small.
     - The wall time of every bench at each corner in the sign-off run is in the README, and
       .ci/run prints its own time. On a clean clone at 6bcca50 on 8 cores it took 39 min
       48 s, of which the sign-off of signoff/modrail.toml took 38 minutes for 38 runs, against
       the aim of about 30 minutes, and 43 min 7 s at f2bccf4. The 18 frame runs (three corners, five mismatch samples at
       each) take 590 to 681 s each on the extracted core; no planted fault reruns a frame
       bench.
   * - 7
     - Headroom is worst at 105 C, where the mobility is half that at -40 C.
     - Moderate
     - Pass device 2000 um by 0.5 um and output switch PMOS sized at ss, 3.0 V and 105 C.
     - The pass_stage_dc and pass_stage_switch block benches at ss, 3.0 V and 105 C give
       144 mV of VSD less VDSAT at 5 mA on channel 4 and 20 ohm of switch resistance. The
       frame bench there (`make crossing-frame`, schematic, 9d04417) also gives 144 mV
       where the pass current crosses 5 mA. The channel 4 burst peaks at 11.75 mA, where
       VSD less VDSAT is -101 mV, so the pass device is in triode for 474 ns of each
       channel 4 slot. The frame still regulates all four channels with at most 8.1 mV of
       ripple (doc/crossings.md).
   * - 8
     - If CLK stops, one switch may stay closed and the other outputs sag while READY stays
       high.
     - Moderate
     - None in hardware. The datasheet must state that READY reflects the sequencer only.
     - Review runs clk_stopped_high and clk_stopped_low (typ, extracted, 43e2eaa): with CLK stopped for 40 us, exactly one switch stayed closed (OUT2), READY stayed high, and the other outputs sagged by up to 4.8 % (OUT1) before the clock returned. This is the behaviour the datasheet must state.
   * - 9
     - At 46 dB the finite gain of the amplifier costs about 6 mV on the 1.0 V channel.
     - Minor
     - 48 to 54 dB of DC gain.
     - The loop bench prints dc_gain_db, 50.6 to 51.8 dB at typ. The dc_error rows cover
       the error itself.
   * - 10
     - Every slot opened with a kick from the equaliser. In frame_light at typ, slot 2 with
       OUT2 0.84 mV above target gained 0.30 mV within 100 ns of phase C, because the
       equaliser's turn-off charge left INR and INF apart and INF recovered only through
       the 100 kohm divider. VP floated up to 2.6 V in phase B.
     - Serious
     - Both inputs are precharged in phase B from a precharge divider of the incoming
       output, the tap switches close only with ONi, and VP is preset to the incoming
       output (doc/notes/slot-opening-kick.md). frame_measure.py prints kick_charge_pc and
       kick_slots for each channel.
     - The slot_kick block bench at typ (schematic, 884e6f7) gives 0.39 pC or less into an
       output 5 mV above target in the first 200 ns of phase C, and a net outflow over the
       slot. frame at typ (extracted, c5c07e6): kick_charge_pc 0, no slot opened above
       target. Review run frame_10ua (typ, extracted, 43e2eaa): 4 regulated, drift at most 0.041 mV a frame, ripple at most 2.6 mV, no slot opened above target.
   * - 11
     - The unloaded outputs converged from above, so an 84 us bench that starts at target
       still saw them climbing, and about 150 to 200 uA of the 376.5 uA quiescent figure
       was charge stored in the hold capacitors.
     - Moderate
     - The quiescent bench averages over three whole frames, prints each output's drift
       and stored charge, and takes the stored charge off the supply current. It prints the
       VDD current of every block.
     - quiescent at typ (extracted, 0fa4758): 160.2 uA net, 199.3 uA raw, 39.1 uA stored,
       drift 0.05 to 0.72 mV over the window. The VDDD current of the sequencer's own logic
       is not in it, because every run of its stdcell transistors stopped with a time step
       too small (doc/notes/transistor-sequencer-timestep.md). Open. Model records over
       1,000 frames with channel 1 at 1 mA and the others unloaded (`make model-records`,
       b9d7080): every unloaded output settles, with a drift below 0.00002 mV a frame over
       the last 100 frames, at -0.69 to +5.79 mV from its target over the three corners.
   * - 12
     - The eao_excursion criterion of finding 1 failed a correct circuit, since EAO must
       swing 0.9 V to recharge OUT4 from its sag.
     - Moderate
     - eao_excursion is no longer printed. The kick is judged by the charge into an output
       above target (finding 10).
     - tests/test_frame_measure.py checks that the figure is gone and that the kick charge
       is read in both orders.
   * - 13
     - Power-down joined the outputs. With VDD falling from 3.3 V to 0 in 10 us, the PMOS
       switch of OUT4 conducted into VP and VP turned the other PMOS switches on backwards.
     - Serious
     - Not fixed. Three supplies for the switch gates and wells were tried and taken back
       (findings 28 to 31, doc/notes/power-down-joins-outputs.md).
     - Review run power_down (typ, extracted, 43e2eaa): OUT1 rose 8.2 % and OUT2 1.5 % above target while VDD fell (limit 2.5 %). Fails. Finding 25 repeats the case on the changed circuit. Review run power_release (typ, extracted, 92dbfa8), with the supply opened: OUT1 rose 5.2 %, OUT2 4.3 % and OUT3 3.4 %. Fails. Open, in the
       pending list.
   * - 14
     - The level shifter's VDDD detector could stay at "absent" at ss, -40 C, 3.6 V with
       VDDD at 1.08 V.
     - Serious
     - The hold device only has to beat leakage (doc/notes/levelshift-detector-hold.md).
     - The levelshift_absent block bench at that crossing with five mismatch samples is
       part of `make crossings` (doc/crossings.md).
   * - 15
     - RST_N acted only through the clock.
     - Serious
     - RST_N clears the release synchroniser at once, which resets every slot flop; its
       release is synchronous (doc/notes/sequencer-reset-and-first-slot.md).
     - `make rtl_check` on the RTL and the netlist, 1304 checks, no failure; the pytest
       cases run the testbench on four broken copies, each of which fails.
       Review run rst_pulse (typ, extracted, 43e2eaa): every switch gate opened 2.8 ns after RST_N fell, ON1 closed again 2.9 clock periods after the release with no new hold, the outputs fell by at most 0.84 % and all four stayed regulated. Review runs clk_stopped_high and clk_stopped_low (typ, extracted, 43e2eaa): with CLK stopped for 40 us, exactly one switch stayed closed (OUT2), READY stayed high, and the other outputs sagged by up to 4.8 % (OUT1) before the clock returned. This is the behaviour the datasheet must state.
   * - 16
     - Slot 1 after the hold or a reset skipped phases A and B.
     - Moderate
     - The first slot passes through phases A and B like every other.
     - sequencer_cosim block bench at typ: phase B 125 ns, ON1 250 ns after READY.
       Review run ch1_from_zero (typ, extracted, 8d7551f): slot 1 opened after a 250 ns break with 125 ns of phase B and DRIVE 125 ns ahead of ON1; OUT1 reached 97.5 % of target 339 us after READY and 99 % at 346 us with 0.19 % overshoot, while the other outputs stayed within -0.70 and +0.26 %. At the level-shifted gates the equaliser gate fell 1.8 ns after the ON1 gate rose.
   * - 17
     - An overloaded slot could spill into the next channel, because the folded branch took
       200 ns to recover against a 125 ns phase B.
     - Moderate
     - The precharge now starts every phase B from the incoming output's own level, and EAO
       is preset to VX. No change was made to the folded branch.
     - Review run frame_out2_5ma (typ, extracted, 8d7551f): the three channels at 1 mA stayed regulated; OUT2 itself sat 8.3 % low, because a quarter of the frame at the current limit cannot carry 5 mA.
   * - 18
     - Three benches could pass a broken circuit (line, startup, refbuf), and frame_measure
       read switch order on the logic side and settling at one instant.
     - Moderate
     - line prints each output at 3.0 and 3.6 V and a project row holds it to the band;
       start-up runs a dozen slots past READY and judges every tap against its nominal;
       refbuf is loaded with the error amplifier in phase C of the channel under test and
       read by voltage injection; frame_measure reads order and break-before-make at the
       level-shifted gates and settling as the worst deviation from 1.5 us to the slot end.
     - pytest cases for each (tests/test_frame_measure.py: late PMOS gate, gate delay, late
       bump). startup at typ (extracted, 9d04417): settle 10.05 us, READY margin 22.6 us,
       worst tap error 0.0015 %.
   * - 19
     - The Icarus co-simulation voided every fast_hot frame run.
     - Serious
     - Verilator through vlnggen, without timing, one input and one output vector
       (doc/notes/frame-cosim-time-reversal.md).
     - frame at fast_hot (schematic, 12b9d86): 4 channels, no error line. The sign-off run
       covers every corner and seed.
   * - 20
     - Start-up loaded the taps during the hold.
     - Serious
     - The feedback and the reference tap switches close only with ONi, so no tap is loaded
       in the hold.
     - startup at typ (extracted, 9d04417) as in finding 18, and at slow_cold and fast_hot
       (schematic, ebbde42): settle 10.11 and 10.02 us, READY margin 23.8 and 21.6 us.
   * - 21
     - With OUT1 at 1 mA and OUT2 unloaded, slot 2 opens with EAO still at the level of
       slot 1, so the pass device overcharges OUT2 every frame.
     - Serious
     - EAO is preset in phase B to VX, a replica of the level at which the pass device
       carries about 12 uA, so each slot starts with the pass device almost off and not at
       the last channel's drive. PG is released in phase B (finding 23). A clamp of EAO to
       VDD was tried first and left out, because the amplifier took 340 to 960 ns to come
       back from the rail.
     - The frame_light bench (channel 1 at 1 mA, the others unloaded) is the project's row
       light_load. Before the fixes the unloaded outputs climbed by 1.4 to 1.6 mV a frame,
       and with the preset alone by up to 0.39 mV. With the precharge of finding 10,
       frame_light at typ (schematic, 884e6f7) gives 4 of 4 and at most 0.011 mV a frame.
   * - 22
     - On a 10 ms VDD ramp, BIAS_OK reporting bias current alone would let the slots start
       near 1.5 V, where the reference buffer cannot work.
     - Serious
     - BIAS_OK is held low until VDD passes a detector threshold with hysteresis.
     - The bias_dc and bias_startup block benches put the rising threshold at 2.64 V (typ),
       2.76 V (slow_cold) and 2.54 V (fast_hot), above the 2.1 V that the buffer needs. The
       case held for the plan and not for this design.
   * - 23
     - Found on the frame_light bench, not by a reader. When PG was released from its park
       at the start of phase C, its fall of about 1 V coupled through the follower's gate
       onto EAO, which dropped by 0.6 V within 40 ns, so the pass device ran at its current
       limit into an output that needed nothing.
     - Serious
     - The sequencer raises DRIVE at the start of phase B, while every output switch is
       still open and the preset holds EAO, so the kick settles before phase C. This
       changes the slot timing of the plan (DRIVE was low in phase B). Findings 24 to 26
       come from the review of this and the later changes.
     - The frame and frame_light benches at typ. The kick is gone from phase C, and the
       frame figures moved by less than 2 mV.

Review of the changed plan
--------------------------

The changes after the first macro were given, with the specification and the plan, to a
reader who had no part in them: DRIVE in phase B, the tap switches on ONi, the precharge
dividers and their switches, the VP preset, the asynchronous reset and the new ports. The
reader worked cases by hand and with short runs of the circuit at commit 9d04417 at typ,
with the controls as PWL sources at VDDD behind 1 kohm, and reported the three faults
below. It found no fault in phase B settling at the three sign-off corners (within 0.3 mV
of OUT/2), in the NMOS switches at 1.25 V, in the precharge divider against the feedback
divider (PRE 1 to 2 mV above FB, in the cut direction), or in light load (no slot put
charge into an output 5 mV above target). It did not run mismatch, 1 us slots, the
co-simulated sequencer, VDDD absent while VDD falls, or power-down away from typ.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 24
     - In the hold and while RST_N is low, SEL1 and EQ stay high with DRIVE low, so the VP
       discharge device and the OUT1 preset switch conduct together. At typ OUT1 sank
       88.5 uA (80.9 uA through the preset switch), about 35 times its divider current,
       and OUT1 fell at about 88 mV a millisecond of reset.
     - Minor
     - The selected output reaches VP only through a further 4u/1u CMOS switch on DRIVE,
       so the preset acts in phases B and C only (spice/pass_stage.spice).
     - By construction the preset switches are open while DRIVE is low. frame_light at typ (extracted, 7cae147) still gives 4 of 4 channels and at most 0.013 mV of drift a frame. The reset case was not simulated again.
   * - 25
     - Finding 13 is still in the circuit, and the new preset PMOS devices have their wells
       on VDD too. VDD falling from 3.3 V to 0 in 10 us with VDDD at 1.2 V raised OUT1 to
       1.0786 V (7.9 % above target). With the output switches removed no output rose,
       but the OUT4 preset PMOS still passed 3.47 nC out of OUT4 into VDD.
     - Serious
     - Not fixed, as finding 13.
     - Open, in the pending list with finding 13.
   * - 26
     - After a slot that ends far from target, phase B does not bring both inputs to
       OUTi/2. With OUT1 starting at 0 V and OUT2 at 5 mA, phase B of slot 2 ended with INR
       at 0.6129 V against OUT2/2 = 0.589 V, so the amplifier read a cut error of up to
       10 mV for the first 200 ns of phase C while OUT2 was 22 mV low. The turn-off of the
       channel 1 precharge switch at 0 V drove PB to -0.27 V.
     - Minor
     - Not fixed. The pass current still reached 13.4 mA by 4.30 us in that run, and no
       row of the specification broke. A discharge of PB, INR and INF in phase A would
       bound the start of phase B.
     - The reader's run only. The review run ch1_from_zero (finding 4) charges OUT1 from zero with the other channels at 1 mA and finds them regulated.

Reset test of the sequencer
---------------------------

The reset test in Icarus (benches/logic/reset_tb.sv, run by scripts/logic_bench.sh on the
RTL and on the synthesised gate netlist) powers the sequencer up with every flop unknown.
The plan does not change.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 27
     - Power-up with BIAS_OK already high and RST_N as the only reset. Only BIAS_OK low
       clears the hold flag, so that a warm reset skips the hold (finding 3). The flag
       then stays unknown, and in the gate netlist all 11 outputs went unknown within two
       clock periods of the release, in each of the three clock cases (33 unknown outputs).
       The RTL run stayed known but never ended the hold.
     - Moderate
     - None in the RTL, which would repeat the hold on every warm reset. BIAS_OK is low
       during every power-up. With VDD absent the VDDD pull-up holds it low, and with VDD
       up first it follows VDDD only through an inverter of sg13_hv devices, whose
       threshold lies above the supply at which the stdcell flops work. The datasheet
       states that BIAS_OK low is the power-on reset.
     - The counted reset test (logic.reset_unknowns) starts every case from BIAS_OK low and
       adds a warm reset on RST_N alone: 0 unknown outputs on the RTL and the netlist
       (scripts/logic_bench.sh at b3beeae). The case above
       stays in tests/test_logic_bench.py as a listed miss, and in the pending list
       (reset_without_power_on). A run of the bias block with VDDD ramped after VDD, at
       the supply where the flops start to work, has not been made. Three RTL changes
       were run on copies at cb58efd (doc/notes/reset-without-power-on.md): RST_N
       clearing the flag broke the warm reset (443 logic bench failures), a flag set on a
       clock edge with RST_N low ended a hold early (2 failures) and left 44 unknown
       outputs with the clock stopped, and a long RST_N counted as a cold reset broke the
       1 us warm reset (443 failures). A reset on RST_N alone has to keep both values of
       the flag, so the case is out of reach without a power-on reset; the present
       netlist gives 66 unknown outputs in the six scenarios of that run.

Supplies tried for finding 13
-----------------------------

Each attempt supplied the ten level shifters and the wells of the output and preset PMOS
devices from a node VMAX, made by a selector in the pass stage. The first took the higher
of VDD and VP. The second took VDD and handed over to OUT4 once VDD fell to about 2.4 V,
as set by a detector with its source on OUT4 and its gate on three quarters of VDD
(commit 331696b). Each was given, with the specification and the plan, to a reader with
no part in it, who ran block decks of the pass stage, the selector and the ten level
shifters (controls in the hold, outputs on 1 uF with 0.2 ohm and their 400 kohm
dividers). The second reader put the trip point at VDD 2.34 to 2.58 V with OUT4 at 2.5 V
over nine process and temperature corners, and found no output moved in a power-up from
zero or with VDDD falling together with VDD. Neither reader ran mismatch, slow VDD ramps
as transients, brown-out dips with the sequencer running, or the whole macro. Finding 31
came from the error amplifier's sign-off of the second version, run after the CI run at
d602f45 had stopped on a missing include. All three versions were taken back.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 28
     - First version. With the supply opened instead of driven to 0 (VDD decaying through
       1 kohm and 10 nF), OUT4 back-fed VDD through its switch and the pass device, VP sat
       0.49 V above VDD, the detector on VP never tripped, and VMAX stayed at VDD. The
       switches of OUT1 to OUT3 leaked about 0.5 mA each from VP, and OUT1 reached
       1.0526 V (5.3 % above target) at 120 us in the reader's block run at typ (first
       version, never committed).
     - Serious
     - The second version sets the hand-over by VDD against OUT4, while VDD is still about
       0.25 V above the level at which OUT4's switch starts to conduct.
     - Review run power_release on the second version (typ, extracted, 331696b): highest
       rise 0.015 %, OUT4 gave up 2.56 nC. Taken back with the second version; open with
       finding 13.
   * - 29
     - First version. With VDD driven to 0, OUT4's switch conducted before the detector
       could trip, and OUT4 drained about 11 mA into VDD through the switch and the pass
       device (355 nC by 40 us at typ), although no other output rose.
     - Moderate
     - As finding 28.
     - Review run power_down on the second version (typ, extracted, 331696b, record at
       commit d602f45): highest rise 0.012 %, OUT4 gave up 0.75 nC. Taken back with the
       second version; open with finding 13.
   * - 30
     - Second version. The hand-over assumes that OUT4 is the highest output. With OUT4 at
       0 and OUT1 to OUT3 at target when the supply opens, the detector never trips, VMAX
       follows VDD down, and OUT3 drives VP through its switch. OUT1 reached 1.0641 V
       (6.4 % above target) at 412 us at typ, 1.0607 V at fast_hot and 1.0661 V at
       slow_cold in the reader's block runs of the circuit of 331696b.
     - Moderate
     - None. The selector must hand VMAX to the highest output without joining the
       outputs through VMAX.
     - Open with finding 13.
   * - 31
     - Second version. The loop bench of the error amplifier's sign-off (working tree of
       d602f45 with the selector added to the loop deck's includes) found no operating
       point in 5 of its 6 runs. A DC run of the selector with three level shifters
       settled with OUT4 at 3.24 V: with the detector tripped, its output only partly
       turned off the VDD branch, so VDD lifted OUT4 through both branches and held the
       detector tripped.
     - Serious
     - A third version squared up the detector with two inverters on VMAX. Its DC run
       settled with OUT4 at 0, but the loop bench at typ still found an operating point in
       only 1 of its 8 AC analyses, and the power-down block bench at slow_cold in none.
     - Open with finding 13.

Review of the signed-off macro
------------------------------

The macro at commit 486b3b5 was read again by a reader with no part in it (netlists, RTL,
benches, measurement scripts, sign-off configurations and datasheet), and the cases it
raised were simulated from the run folders of a green .ci/run (findings 32 to 38). Each
finding was then worked through as follows. Finding 32 was simulated: a short deck
(benches/blocks/starved_slot.sp) that saves XN1, XN2, Y1 and EAO through a starved channel
4 slot and the two slots after it, run with the extracted error amplifier, and the review
runs starved_out4 and out2_short. Findings 33 and 34 were read from spice/levelshift.spice
and rtl/slot_sequencer.sv and then simulated on the block benches and in the review runs
named below. Finding 35 was simulated with frame_light at fast_hot. Findings 37 and 38 were
measured: the sequencer block bench in nine variants, and the run times of the frame
benches.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 32
     - With OUT4 precharged 1 V low and every output unloaded, every channel 1 slot opened
       with EAO near 1 V and put up to 389 pC into an OUT1 that was above target, and OUT1
       climbed 0.30 mV a frame. In the starved slot the whole tail current flows into
       XN1, which rises to 1.86 V, the input device goes into triode, xcasn1 cuts off, and
       Y1 is still 0.15 V high when the next phase C opens (extracted erramp only; the
       schematic with estimated wire loads did not show it).
     - Serious
     - A NOR of SEL1 to SEL4 gives IDLE in phase A. In phase A XN1 and XN2 are joined and
       the top mirror is made a diode, and two diode clamps between XN1 and XN2 keep the
       input pair saturated in a starved slot. Recorded in doc/notes/erramp-starved-slot.md.
     - Review run starved_out4 (typ, extracted, eb97992 on a branch): drift of OUT1 0.040
       mV a frame (was 0.302), EAO 2.030 to 2.038 V at slot 1 opening, but 36 to 79 pC a
       slot still enters OUT1, which opens 0.02 to 0.19 mV above target (kick_charge_pc
       60.1). Review run out2_short (typ): OUT3 kick_charge_pc -2.08, drift -0.014 mV a
       frame. With the clamps, signoff/erramp.toml no longer caught its planted fault
       erramp_load_tenfold (the loop bench found no operating point at slow_cold), so the
       fix was taken back. A third form, clamps into a shared sink whose gate is a phase-A
       sample of NBIAS, passed signoff/erramp.toml with both faults caught and opened every
       slot 1 at the preset level, but OUT1 still took 53.0 pC (typ) and 32.0 pC
       (slow_cold) in the starved_out4 review runs (b5a4bc8, extracted), mostly as the
       preset current into an unloaded output near target, and it was taken back too.
       Open, in signoff/pending (starved_slot).
   * - 33
     - With CLK held low from 20 ns into slot 1's phase B, EQ holds EAO at VX, DRIVE
       releases PG and the preset joins OUT1 to VP, so the replica current flows into OUT1
       with no loop (14.3 uA at typ, 25.4 uA at fast_hot) for as long as the clock stays
       stopped.
     - Serious
     - A missing-clock detector in the VDD domain (spice/clock_detector.spice). Its FLAG
       drives a new FORCE input of every level shifter, which acts in the output stage, and
       its STOP clears the sequencer (findings 39 and 40).
     - Block bench clock_detector (10c9d13, five mismatch samples at each corner): FLAG
       0.35 to 0.71 us after the last edge, never above 2.5 uV on the running clock.
       Review runs clock_stop_low_b and clock_stop_high_c (typ and fast_hot, erramp
       extracted, b4c5145, OUT3 and OUT4 at 10 uA): FLAG 335 to 521 ns after the stop,
       every level-shifted control below 0.2 uV from 1.5 us after the stop to the return,
       READY low, every output losing charge over the stop (-494 to -1375 pC, divider
       current only), and OUT1 and OUT2 rising by at most 0.084 mV before the flag rose.
   * - 34
     - The slot register stays one-hot only by induction from reset, so a runt clock pulse
       or a VDDD glitch that leaves 0110 closes two output switches in every phase C.
     - Serious
     - The slot is a two-bit channel counter, which has no illegal value. SEL and ON are
       ANDs of rising-edge and falling-edge registers that are reloaded from the counter
       at every edge, so no upset can close two switches and every upset ends within one
       clock period.
     - The logic bench on the RTL and on the gate netlist forces every non-one-hot value of
       the three registers in turn (36 upsets) and checks that never two ON are high and
       that a whole strict frame follows: 0 failures on both (make rtl_check). The
       sequencer of 486b3b5 gave 2728 failures under the same bench.
   * - 35
     - The light_load row stood at typ only, while the preset current at ff, 3.0 V, 105 C is
       1.3 to 2 times that at typ.
     - Moderate
     - The row holds at every corner.
     - frame_light at fast_hot (10c9d13 working tree, extracted): 4 of 4 channels regulated,
       drift at most 1.09 uV/us. All three corners run in CI.
   * - 36
     - The worst-headroom frame run predates the preset changes.
     - Moderate
     - Rerun.
     - make crossing-frame at ss, 3.0 V, 105 C (schematic erramp, 7711041): four channels
       regulated, settling 0.83 to 1.25 mV beside 144 mV of headroom at 5 mA
       (doc/crossings.md).
   * - 37
     - The sequencer's own VDDD current is left out of the quiescent figure, because every
       transistor run of the stdcell netlist stops with a time step too small.
     - Moderate
     - Nine option and drive variants of the sequencer block bench all stopped within a
       nanosecond of a clock edge or hid the flops' switching
       (doc/notes/transistor-sequencer-timestep.md). The routed block's power analysis
       with the activity of a gate-level run stands in as an estimate.
     - make logic-power: 10.05 uA over whole frames at typ (6.35 uA without the flops'
       unconditioned clock-pin table), plus 0.09 uA into the level shifter inputs
       (doc/logic-power.txt). Open, in signoff/pending (quiescent_logic), with the
       estimate.
   * - 38
     - .ci/run took 43 to 45 minutes, and 107 minutes on a machine that ran frames at half
       speed, against a limit of 120.
     - Serious
     - The frame and quiescent benches run the sequencer RTL with a short hold, a testbench
       choice, the tests run on every core, and the clock detector takes its clock
       complement from VDDD, which removed slow edges that cost the frame runs time points.
     - .ci/run prints its time. Run C (961058e, clean clone) took 102 min 22 s, with
       each 64 us frame run at 1,300 to 1,600 s of CPU. The level shifters then shared one
       VDDD detector, the whole-macro benches moved to reltol 1e-3 with short steps through
       the power-up, the hold count reached the frame library (3 periods), and the tests
       and both sign-offs ran side by side. Run E (f57994e, clean clone, empty HOME) took
       29 min 54 s, each frame run 348 to 540 s of CPU, and run F (7f07d49) 32 min 14 s
       (doc/notes/ci-time-ride-through.md). Met.

Review of the changed plan
--------------------------

The plan for the ride-through repairs, the fifth output and load-aware slots was read by
a reader with no part in it, by reading and hand calculation (findings 39 to 43). The
plan carries every fix. Findings 41 and 42 concern load-aware slots, which are not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 39
     - The level shifter's forced-low path only pulls QB down, so with VDDD present and IN
       high (SEL1, EQ and DRIVE in phase B) the 8u input pull-down holds the latch and
       OUT stays high.
     - Serious
     - FORCE acts in the output stage: the first OUT inverter is a NOR with FORCE and the
       first OUTB inverter a NAND with its complement. The latch is left alone, so a
       forced shifter draws nothing from VDDD.
     - Block bench levelshift_force with IN high (8e0ec59): OUT low and OUTB high within
       1.0 to 2.1 ns at ff, 3.6 V, -40 C, VDDD 1.32 V and at ss, 3.0 V, 105 C, five
       mismatch samples each, VDDD current 8.5 pA at most. The review runs of finding 33
       read every forced control below 0.2 uV.
   * - 40
     - If only the VDD side acts, the clock's return releases the frozen mid-slot state, and
       ON and DRIVE come back together onto VP at 0 V.
     - Serious
     - STOP clears the sequencer as RST_N does, READY falls, and the return passes through
       the synchroniser into slot 1 with phases A and B and no hold. FLAG falls 0.19 to
       0.55 us after the first returning edge, so the logic is cleared for at least 147 ns
       before the force lets go.
     - Logic bench, STOP in phases A, B and C, in the hold and with both slot lengths: 0
       failures on the RTL and the gate netlist. Review runs clock_stop_low_b and
       clock_stop_high_c: READY again 0.86 to 1.11 us after the return, four channels
       regulated over the six frames after it, kick_charge_pc 0 at typ. At fast_hot the
       unloaded OUT1 took 123 and 139 pC in 3 and 4 slots that opened above target, as
       it does in frame_light at fast_hot (32 pC), so that condition is not met there and
       stays open in signoff/pending (clock_return_charge). The run of 20 stops of 20 us
       every 100 us was not run.
   * - 41
     - "Topped up" at the loop's own balance point never fires for a loaded channel.
     - Serious
     - A designed window V_w on an auto-zeroed sense.
     - Not built yet (load-aware slots).
   * - 42
     - A clocked comparator on the amplifier's inputs kicks them at every edge.
     - Serious
     - A preamplifier or other isolation with a stated kickback limit, and no clock while
       LOAD_AWARE is low.
     - Not built yet (load-aware slots).
   * - 43
     - A shorter hold alone does not keep CI within its margin once the new modes add
       frame runs.
     - Serious
     - Chain modes within one run per corner, start unloaded outputs at equilibrium, keep a
       CPU budget per bench.
     - The short hold is in. The README records the wall and CPU time of every bench.
       Chaining applies to the new modes, which are not built yet.

Shared level-shifter controls
-----------------------------

The ten level shifters used to carry a VDDD detector and a FORCE inverter each. One
shift_control block now serves them all (spice/shift_control.spice): a single VDDD
detector drives an ABSENT line to every shifter's xmforce, and a single inverter drives
FORCEB to every NAND stage. This takes 150 devices out of the shifters and adds 15, and
it cuts the detectors' static current from ten stacks to one. The change was given, with
the specification and the plan, to a reader with no part in it, who read the netlists and
ran levelshift_absent and levelshift_force once each at slow_cold. The reader found no
fault that costs a row or a requirement of the specification, and listed three costs
outside it (findings 44 to 46). The power-up, VDDD removal, VDD absence, clock-stop and
release cases and the line drive were worked through with no fault found. Mismatch, the
crossings and the whole-macro benches were not part of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 44
     - The ABSENT and FORCEB lines are shared. ABSENT stuck high makes every shifter with
       IN high draw 60 to 100 uA through its latch; FORCEB stuck low holds every OUTB
       high, so every switch loses its PMOS half and OUT4 is not regulated at ss, 3.0 V,
       105 C. FORCE was already shared.
     - Minor
     - None. The specification has no defect-tolerance row, and a stuck line is a
       manufacturing defect that production test finds like any other open or short.
     - By reading only.
   * - 45
     - The plan's block table still lists a six-port level shifter and no shift_control.
     - Minor
     - The README's block diagram and the datasheet name shift_control and the new
       ports.
     - Documents.
   * - 46
     - The block benches loaded FORCEB and ABSENT with 140 and 130 fF, which allows about
       2 fF for each 2u/0.45u gate, where the preset device's own figure gives about 4 fF.
     - Minor
     - The benches now load each line with 190 fF (nine gates and 150 fF of wire).
     - levelshift_force, levelshift_absent and levelshift_tran rerun with the new loads
       (see doc/notes/levelshift-shared-controls.md).
