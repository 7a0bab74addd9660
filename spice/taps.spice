* Reference tap string
.subckt taps TOP T120 T075 T060 T050 VSS

* 25 units of 5 kohm
* 8u/29u: 230 um2 a unit keeps every tap ratio within 0.1 % (one sigma)
xr25 TOP T120 VSS rhigh w=8u l=29u b=0
xr24 T120 U23 VSS rhigh w=8u l=29u b=0
xr23 U23 U22 VSS rhigh w=8u l=29u b=0
xr22 U22 U21 VSS rhigh w=8u l=29u b=0
xr21 U21 U20 VSS rhigh w=8u l=29u b=0
xr20 U20 U19 VSS rhigh w=8u l=29u b=0
xr19 U19 U18 VSS rhigh w=8u l=29u b=0
xr18 U18 U17 VSS rhigh w=8u l=29u b=0
xr17 U17 U16 VSS rhigh w=8u l=29u b=0
xr16 U16 T075 VSS rhigh w=8u l=29u b=0
xr15 T075 U14 VSS rhigh w=8u l=29u b=0
xr14 U14 U13 VSS rhigh w=8u l=29u b=0
xr13 U13 T060 VSS rhigh w=8u l=29u b=0
xr12 T060 U11 VSS rhigh w=8u l=29u b=0
xr11 U11 T050 VSS rhigh w=8u l=29u b=0
xr10 T050 U9 VSS rhigh w=8u l=29u b=0
xr9 U9 U8 VSS rhigh w=8u l=29u b=0
xr8 U8 U7 VSS rhigh w=8u l=29u b=0
xr7 U7 U6 VSS rhigh w=8u l=29u b=0
xr6 U6 U5 VSS rhigh w=8u l=29u b=0
xr5 U5 U4 VSS rhigh w=8u l=29u b=0
xr4 U4 U3 VSS rhigh w=8u l=29u b=0
xr3 U3 U2 VSS rhigh w=8u l=29u b=0
xr2 U2 U1 VSS rhigh w=8u l=29u b=0
xr1 U1 VSS VSS rhigh w=8u l=29u b=0

* estimated wire load
xcw1 TOP VSS cparasitic c=40f
xcw2 T120 VSS cparasitic c=30f
xcw3 T075 VSS cparasitic c=60f
xcw4 T060 VSS cparasitic c=60f
xcw5 T050 VSS cparasitic c=60f
.ends taps
