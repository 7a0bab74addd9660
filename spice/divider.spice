* Feedback divider
.subckt divider OUT FB VSS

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

* estimated wire load
xcw_fb FB VSS cparasitic c=20f

.ends divider
