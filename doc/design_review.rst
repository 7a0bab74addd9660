Design review
=============

The plan was reviewed before design work by readers who had no part in it. Each finding
below was worked through by hand from the specification and the plan, and the plan carries
every fix. A second reading of the plan added findings 10 and 11. The last column says which
test or run covers the finding, and whether it has been run. Every figure names the bench
and corner that made it, from the runs of the first whole macro at the typical corner.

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
       with its drift condition) runs in CI. At typ it gives four regulated channels and at
       most 9.3 mV of ripple. The printed eao_excursion_v (EAO at the end of the slot less
       its lowest value in the first 200 ns of phase C) reads 0.51 to 0.80 V at typ against
       the 0.3 V asked for. Most of it is the amplifier answering the 6 mV sag of its own
       channel, not a kick between the inputs, but the figure is open. The frame run at
       10 uA loads has not been run.
   * - 2
     - With VDD up and VDDD at 0 every level shifter settles by mismatch, so two output
       switches can join two outputs. With VDDD first and VDD late, READY rises before the
       taps settle.
     - Serious
     - Every level shifter holds OUT low while VDDD is absent, through its own VDDD detector.
       The hold counts from BIAS_OK, which comes from the VDD domain.
     - The levelshift_absent block bench holds OUT below 18 mV with VDDD absent at all three
       corners. The startup bench prints ready_margin_us, which reads -6.5 us at typ,
       because the equaliser pulls the taps low during the hold while OUT1 is still at
       zero (doc/notes/startup-taps-loaded-in-hold.md). This is open. The runs with VDDD
       100 us late and VDD 60 us late are not built yet.
   * - 3
     - A reset pulse during operation reruns the whole hold, so the outputs go unserved for
       up to 41 us and sag by up to 4 %.
     - Serious
     - The hold follows power-on only (BIAS_OK low). A later reset restarts cycling within
       three clock periods. SLOT_1US is taken at the start of a frame.
     - The sequencer RTL does this, and the sequencer_cosim block bench shows READY 96
       periods after BIAS_OK. The self-checking logic bench and the frame run with a 1 us
       reset pulse are not built yet.
   * - 4
     - During the hold the amplifier inputs float, EAO rails by its offset, and the first
       slot opens with the pass device fully on.
     - Serious
     - During the hold the amplifier sees channel 1's taps with the equaliser closed, PG is
       parked and the pass current is limited.
     - The first frames of the frame bench cover it at every corner. The run of channel 1
       charging from zero and the model's charge-up are not built yet.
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
     - The CPU time of every bench at typ is in the README. The whole CI run is timed.
   * - 7
     - Headroom is worst at 105 C, where the mobility is half that at -40 C.
     - Moderate
     - Pass device 2000 um by 0.5 um and output switch PMOS sized at ss, 3.0 V and 105 C.
     - The pass_stage_dc and pass_stage_switch block benches at ss, 3.0 V and 105 C give
       144 mV of VSD less VDSAT at 5 mA on channel 4 and 20 ohm of switch resistance. The
       crossing run of the frame bench there has not been run.
   * - 8
     - If CLK stops, one switch may stay closed and the other outputs sag while READY stays
       high.
     - Moderate
     - None in hardware. The datasheet must state that READY reflects the sequencer only.
     - The run with CLK stopped is not built yet.
   * - 9
     - At 46 dB the finite gain of the amplifier costs about 6 mV on the 1.0 V channel.
     - Minor
     - 48 to 54 dB of DC gain.
     - The loop bench prints dc_gain_db, 50.6 to 51.8 dB at typ. The dc_error rows cover
       the error itself.
   * - 10
     - With OUT1 at 1 mA and OUT2 unloaded, slot 2 opens with EAO still at the level of
       slot 1, so the pass device overcharges OUT2 every frame.
     - Serious
     - EAO is preset in phase B to VX, a replica of the level at which the pass device
       carries about 12 uA, so each slot starts with the pass device almost off and not at
       the last channel's drive. PG is released in phase B (finding 12). A clamp of EAO to
       VDD was tried first and left out, because the amplifier took 340 to 960 ns to come
       back from the rail.
     - The frame_light bench (channel 1 at 1 mA, the others unloaded) is the project's row
       light_load. At typ the unloaded outputs still climb by 0.17, 0.19 and 0.39 mV a
       frame (limit 0.2), so it reads 3 of 4 and is pending. Before the fixes they climbed
       by 1.4 to 1.6 mV a frame.
   * - 11
     - On a 10 ms VDD ramp, BIAS_OK reporting bias current alone would let the slots start
       near 1.5 V, where the reference buffer cannot work.
     - Serious
     - BIAS_OK is held low until VDD passes a detector threshold with hysteresis.
     - The bias_dc and bias_startup block benches put the rising threshold at 2.64 V (typ),
       2.76 V (slow_cold) and 2.54 V (fast_hot), above the 2.1 V that the buffer needs. The
       case held for the plan and not for this design.
   * - 12
     - Found on the frame_light bench, not by a reader. When PG was released from its park
       at the start of phase C, its fall of about 1 V coupled through the follower's gate
       onto EAO, which dropped by 0.6 V within 40 ns, so the pass device ran at its current
       limit into an output that needed nothing.
     - Serious
     - The sequencer raises DRIVE at the start of phase B, while every output switch is
       still open and the preset holds EAO, so the kick settles before phase C. This
       changes the slot timing of the plan (DRIVE was low in phase B), and the change has
       not been reviewed by anyone who had no part in it.
     - The frame and frame_light benches at typ. The kick is gone from phase C, and the
       frame figures moved by less than 2 mV.
