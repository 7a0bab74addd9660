* Loop gain with the macro's own bias, at the crossings

* This is the sign-off loop bench run with the KLU solver, a start for the bias core read
* at ss, 3.6 V, -40 C, and a longer transient where the operating point search fails.
* There the default solver found no operating point for channels 2 and 3, by gmin or
* source stepping or by its 10 us transient, with trouble at the bias start-up chain and
* the level shifter inputs; KLU alone, or a 10 Mohm rshunt, gave operating points whose
* loop gain was below unity at DC; and KLU with the sign-off bench's start for the bias
* core, read at typ, still failed. The start below (VGN 0.73 V, VGP 0.98 V below VDD) was
* read from channel 1 there and follows that one; with both, the run gave the figures of a
* run with this start alone. The 1 ms transient in 1 us steps is tried only after the
* other searches fail. Read every run of this bench for failures.
.option klu
.control
optran 1 1 1 1u 1m 0
.endc
.include benches/loop.sp
.nodeset v(xcore.xbias.vgn)=0.73 v(xcore.xbias.vgp)={vdd-0.98}
