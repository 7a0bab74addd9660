* Feedback divider
.subckt divider OUT FB PRE PREGND VSS

* upper and lower halves
* four 50 kohm units each, 2u wide with nine bends, for 0.1 % ratio matching
xrtop1 OUT TOP1 VSS rppd w=2u l=36.5u b=9
xrtop2 TOP1 TOP2 VSS rppd w=2u l=36.5u b=9
xrtop3 TOP2 TOP3 VSS rppd w=2u l=36.5u b=9
xrtop4 TOP3 FB VSS rppd w=2u l=36.5u b=9
xrbot1 FB BOT1 VSS rppd w=2u l=36.5u b=9
xrbot2 BOT1 BOT2 VSS rppd w=2u l=36.5u b=9
xrbot3 BOT2 BOT3 VSS rppd w=2u l=36.5u b=9
xrbot4 BOT3 VSS VSS rppd w=2u l=36.5u b=9

* precharge divider
* PREGND is grounded only while EQ is high (phase B and the hold), about 2 uA in all
* averaged over a frame.
* 1u/380u: 100 kohm each, 50 kohm at PRE, settles the amplifier inputs within 60 ns
xrpre1 OUT PRE VSS rppd w=1u l=380u b=0
xrpre2 PRE PREGND VSS rppd w=1u l=380u b=0

* estimated wire loads
xcw_fb FB VSS cparasitic c=20f
xcw_pre PRE VSS cparasitic c=20f

.ends divider
