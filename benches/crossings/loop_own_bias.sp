* Loop gain with the macro's own bias, at the crossings

* This is the sign-off loop bench with the KLU solver and a start for the bias core. At
* ss, 3.6 V, -40 C the default solver found no operating point for channels 2 and 3, by
* gmin or source stepping or by a transient, with trouble at the bias start-up chain and
* the level shifter inputs. KLU alone, or a 10 Mohm rshunt, gave operating points whose
* loop gain was below unity at DC. The start below is the bias core's running state read
* from channel 1 there (VGN 0.73 V, VGP 0.98 V below VDD); a start of 0.7 V and 1 V below
* VDD still failed for channel 1, so every run of this bench must be read for failures.
.option klu
.nodeset v(xcore.xbias.vgn)=0.73 v(xcore.xbias.vgp)={vdd-0.98}
.include benches/loop.sp
