* Loop gain with the macro's own bias, at the crossings

* This is the sign-off loop bench with the KLU solver, a start for the bias core and a
* longer transient where the operating point search fails. At ss, 3.6 V, -40 C the
* default solver found no operating point for channels 2 and 3, by gmin or source
* stepping or by its 10 us transient, with trouble at the bias start-up chain and the
* level shifter inputs. KLU alone, or a 10 Mohm rshunt, gave operating points whose loop
* gain was below unity at DC. The start is the bias core's running state read from
* channel 1 there (VGN 0.73 V, VGP 0.98 V below VDD); KLU with it alone still failed
* there for channel 1 once the VP preset switches were widened, and the 1 ms transient
* in 1 us steps, tried only after the other searches fail, found that one. Read every
* run of this bench for failures.
.option klu
.nodeset v(xcore.xbias.vgn)=0.73 v(xcore.xbias.vgp)={vdd-0.98}
.control
optran 1 1 1 1u 1m 0
.endc
.include benches/loop.sp
