* Driver: common-source units under one HV cascode, resistive input termination

.subckt pa_driver rfin drv_out vb_drv vb_drv_sw vcas cs vss

* INPUT TERMINATION
xrterm rfin vss vss rppd w=4u l=0.62u          ; about 50 ohm with heads, sets the broadband match and damps the input

* ALWAYS-ON UNITS
xcin_a rfin ga cap_cmim w=14u l=14u            ; 0.29 pF, about 3x the two units' gate load
xrb_a vb_drv ga vss rppd w=0.5u l=9u           ; 4.7 kohm bias feed, RC 2 ns
xua1 cs ga vss vss sg13_hv_nmos w=20u l=0.45u ng=2   ; unit: 340 uA at the replica's density
xua2 cs ga vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* RANGE-SWITCHED UNITS
* These five units have their gate bias grounded in the low range, so the driver's current density stays the
* same in both ranges and the step follows the 7:2 unit ratio even at full drive.
xcin_b rfin gb cap_cmim w=22u l=22u            ; 0.73 pF, about 3x the five units' gate load
xrb_b vb_drv_sw gb vss rppd w=0.5u l=9u        ; 4.7 kohm, RC 5 ns
xub1 cs gb vss vss sg13_hv_nmos w=20u l=0.45u ng=2
xub2 cs gb vss vss sg13_hv_nmos w=20u l=0.45u ng=2
xub3 cs gb vss vss sg13_hv_nmos w=20u l=0.45u ng=2
xub4 cs gb vss vss sg13_hv_nmos w=20u l=0.45u ng=2
xub5 cs gb vss vss sg13_hv_nmos w=20u l=0.45u ng=2

* CASCODE
xcas drv_out vcas cs vss sg13_hv_nmos w=120u l=0.45u ng=12 ; 29 uA/um, low VGS keeps the units out of triode at 2.7 V
xcvcas vcas vss cap_cmim w=10.4u l=10.4u      ; 0.16 pF, with xcvtop in the bias block 1 pF of AC ground

* WIRE LOAD
xwcs cs vss cparasitic c=15f                   ; seven units' drain bus
xwout drv_out vss cparasitic c=20f
.ends
