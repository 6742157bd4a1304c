* Bias: constant-gm reference, replicas of the driver unit and of M1, range switch, cascode divider

.subckt pa_bias vbat range vb_drv vb_drv_sw vcas vg1 gth gdet glim vss

* CONSTANT-GM CORE
* Long channels hold the core current within 4% from 2.7 to 3.6 V, where 0.45 um channels let it move 20%.
xmn1 nbias nbias vss vss sg13_hv_nmos w=4u l=2u ng=1        ; 17 uA, strong inversion so gm follows 1/R
xmn2a pbias nbias src vss sg13_hv_nmos w=4u l=2u ng=1       ; four copies of xmn1, K = 4
xmn2b pbias nbias src vss sg13_hv_nmos w=4u l=2u ng=1
xmn2c pbias nbias src vss sg13_hv_nmos w=4u l=2u ng=1
xmn2d pbias nbias src vss sg13_hv_nmos w=4u l=2u ng=1
xrs src vss vss rppd w=1u l=40u                            ; 10.4 kohm, sets 25 uA/um in the driver units at tt
xmp1 nbias pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1    ; mirror unit, VSG 1.14 V leaves headroom at 2.7 V
xmp2 pbias pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1

* START-UP
xrst vbat st vss rhigh w=0.5u l=170u                       ; 550 kohm, 6 uA at tt once running
xms2 st nbias vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; outsinks xrst, holds st under 0.1 V when live
xms1 pbias st nbias vss sg13_hv_nmos w=1u l=1u ng=1        ; feeds xmn1 from the pMOS diode while nbias is low

* POWER-UP
* The reference takes 50 to 90 ns to start, and until then every pMOS drain sat at ground with the
* cell, overshoot included, across it. Each such node now has part of its capacitance returned to
* VBAT, about in the ratio of its DC level to the cell's, so it steps up with the cell. nbias steps up
* too, which starts the reference at once, and pbias is held back so that xmn2 and xmp1 share the edge.
xcnb vbat nbias cap_cmim w=6.3u l=6.3u                     ; 60 fF against about 0.2 pF of gates
xcpb pbias vss cap_cmim w=8u l=8u                          ; 96 fF

* DRIVER REPLICA
* One 5 um finger stands in for the units' wider fingers. A 2 um replica ran up to 60% denser than the
* units at ss_cold (narrow-width effect), and a full-width finger would cost 130 uA more.
xmpa1 vb_drv pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1  ; six mirror units, 101 uA at tt less the terms' share
xmpa2 vb_drv pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xmpa3 vb_drv pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xmpa4 vb_drv pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xmpa5 vb_drv pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xmpa6 vb_drv pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xrepa vb_drv vb_drv vss vss sg13_hv_nmos w=5u l=0.45u ng=1  ; the units' L, 27 uA/um
xca vb_drv vss cap_cmim w=21.8u l=21.8u                    ; 1 pF in all, RC 1.7 ns with the replica's 1/gm
xcat vbat vb_drv cap_cmim w=14u l=14u                      ; the VBAT share, vb_drv steps to about 1 V at power-up

* RANGE PIN
xrpd range vss vss rhigh w=0.5u l=170u                     ; 550 kohm pull-down, low range when the pin floats
xinv1 rangeb range vss vss sg13_hv_nmos w=4u l=0.6u ng=1    ; l 0.6 um rated for 3.3 V on the pin, trips at 0.58 to 0.74 V
xmpu1 pu1 pbias vbat vbat sg13_hv_pmos w=1u l=2u ng=1      ; 2 uA pull-up
xrpu1 pu1 rangeb vss rhigh w=0.5u l=130u                   ; 420 kohm drop holds xmpu1 under 3 V when rangeb is low
xcpu1 vbat pu1 cap_cmim w=11.5u l=11.5u                    ; 0.2 pF, RC 84 ns with xrpu1, holds pu1 up until the reference starts
xcl1 rangeb rangeb cl1 vss sg13_hv_nmos w=1u l=1u ng=1      ; clamp rangeb at two VGS, 1.7 V
xcl2 cl1 cl1 vss vss sg13_hv_nmos w=1u l=1u ng=1

xinv2 rangeh rangeb vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xmpu2 pu2 pbias vbat vbat sg13_hv_pmos w=1u l=2u ng=1
xrpu2 pu2 rangeh vss rhigh w=0.5u l=130u
xcpu2 vbat pu2 cap_cmim w=11.5u l=11.5u
xcl3 rangeh rangeh cl3 vss sg13_hv_nmos w=1u l=1u ng=1      ; clamp rangeh at three VGS, 2.7 V, for xinv2's VDS
xcl4 cl3 cl3 cl4 vss sg13_hv_nmos w=1u l=1u ng=1
xcl5 cl4 cl4 vss vss sg13_hv_nmos w=1u l=1u ng=1

* RANGE SWITCH
* One replica serves both unit groups through a pass device that carries no DC, so vb_drv_sw equals
* vb_drv in the high range and the range ratio is the unit count alone. The pass device's source and
* drain sit near 1 V, so a gate at rangeh keeps it on at 2.7 V and under 3.3 V VGS at 3.6 V.
xpass vb_drv rangeh vb_drv_sw vss sg13_hv_nmos w=4u l=0.45u ng=1   ; under 1 kohm on, RC 2.6 ns with xcb
xsw vb_drv_sw rangeb vss vss sg13_hv_nmos w=2u l=0.45u ng=1        ; grounds the switched units' bias in the low range
xcb vb_drv_sw vss cap_cmim w=26u l=26u

* M1 REPLICA
xmpc1 vg1 pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1     ; five mirror units, 84 uA at tt less the terms' share
xmpc2 vg1 pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xmpc3 vg1 pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xmpc4 vg1 pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xmpc5 vg1 pbias vbat vbat sg13_hv_pmos w=10u l=2u ng=1
xrepc vg1 vg1 vss vss sg13_hv_nmos w=10u l=0.45u ng=1       ; 1/40 of M1, 2.7 mA idle at tt, so the idle gain keeps K above 1
xcc vg1 vss cap_cmim w=22.5u l=22.5u                       ; 1 pF in all, RC 2.3 ns
xcct vbat vg1 cap_cmim w=13u l=13u                         ; the VBAT share

* CELL AND TEMPERATURE TERMS
* The reference holds gm against the process but not against the cell or the temperature. The units
* and M1 copy their replicas with more current as their drains rise with the cell, and M1's gm per
* current falls when hot, so the gain rose 2.6 dB from 2.7 to 3.6 V and fell 1.7 dB from -20 to 85 C.
* xrv's current less xmk's is taken from both replicas. It rises with the cell, which is the cell
* term. xmk's share of the reference rises with temperature, so less is taken when hot, which is the
* temperature term. xrv is rppd like xrs, so the resistor's corner moves the term and the reference
* the same way.
xrv vbat va vss rppd w=0.5u l=308u                         ; 160 kohm, 6 uA/V of cell
xmk va nbias vss vss sg13_hv_nmos w=2.6u l=2u ng=1         ; 11 uA at tt, puts the term's knee near 2.3 V
xmv va va vss vss sg13_hv_nmos w=4u l=2u ng=1              ; takes the excess, 5 uA at tt
* The terms must not pull the replicas down before the reference runs, or the mirror pMOS see the
* whole cell at power-up, so va is slowed behind the reference's start.
xcva va vss cap_cmim w=18u l=18u                           ; 0.49 pF, RC 80 ns with xrv
xmvs1 vg1 va vss vss sg13_hv_nmos w=4u l=2u ng=1           ; four times the excess from M1's replica
xmvs2 vg1 va vss vss sg13_hv_nmos w=4u l=2u ng=1
xmvs3 vg1 va vss vss sg13_hv_nmos w=4u l=2u ng=1
xmvs4 vg1 va vss vss sg13_hv_nmos w=4u l=2u ng=1
xmvd1 vb_drv va vss vss sg13_hv_nmos w=4u l=2u ng=1        ; three times from the driver's
xmvd2 vb_drv va vss vss sg13_hv_nmos w=4u l=2u ng=1
xmvd3 vb_drv va vss vss sg13_hv_nmos w=4u l=2u ng=1

* CASCODE GATE DIVIDER
* The tap sits high so the cascode's peak VDS stays under 3.3 V at 3.6 V, where the interstage lifts drv_out's
* swing, and so the cascode keeps out of triode on drv_out's troughs at 2.7 V.
xrt1 vbat t1 vss rppd w=1u l=12u                           ; 3.1 kohm, the lower eight 6.2 kohm, 0.84 VBAT at 7.8 kohm
xrt2 t1 t2 vss rppd w=1u l=12u
xrt3 t2 vcas vss rppd w=1u l=12u
xrt4 vcas t3 vss rppd w=1u l=24u
xrb1 t3 b1 vss rppd w=1u l=24u
xrb2 b1 b2 vss rppd w=1u l=24u
xrb3 b2 b3 vss rppd w=1u l=24u
xrb4 b3 b4 vss rppd w=1u l=24u
xrb5 b4 b5 vss rppd w=1u l=24u
xrb6 b5 b6 vss rppd w=1u l=24u
xrb7 b6 vss vss rppd w=1u l=24u
* The cascode gate's capacitance is split between VBAT and ground in the divider's own ratio, so
* vcas follows a supply step at once and the cascode sees no full-supply VDS at power-up.
xcvtop vbat vcas cap_cmim w=23.7u l=23.7u                  ; 0.84 pF, with the driver's 0.16 pF

* GUARD THRESHOLD
* The threshold currents come from replicas of the guard's sensors held at a fixed fraction of the
* cell, the share of the cell that a sensor sees at 3.2 V of VDS at 3.6 V. Replica and sensors share
* their threshold voltage, so the trip follows the swing and not the process. A replica biased near a
* pMOS's zero-temperature-coefficient point put that threshold voltage in the trip, and the trip ratio
* into a detuned antenna then ran from 0.05 to 3 over the corners. At 2.7 V the threshold falls with
* the cell, as the normal swing does.
xry1 vbat y vss rhigh w=0.5u l=45.6u                       ; 0.25 of the cell, 0.9 V at 3.6 V
xry2 y vss vss rhigh w=0.5u l=136.8u                       ; three times xry1, 7 uA
xcy1 vbat y cap_cmim w=10u l=10u                           ; y follows a cell step at once, in the divider's ratio with xcy2 and the gates
xcy2 y vss cap_cmim w=5.6u l=5.6u
xprep gc y vbat vbat sg13_hv_pmos w=0.8u l=0.45u ng=1      ; a tenth of M2's and M3's sensors, sets the trip
xprepc gth b4 gc vbat sg13_hv_pmos w=1u l=1u ng=1          ; cascodes at 0.32 of the cell, det may sit at ground as the cell steps up
xprepd gd y vbat vbat sg13_hv_pmos w=0.8u l=0.45u ng=1     ; the same current into the guard's integrator
xprepdc gdet b4 gd vbat sg13_hv_pmos w=1u l=1u ng=1

* GUARD STEERING LIMIT
* The most the guard can take from the driver's replica, three and a half reference units. With three,
* the loop into VSWR 3 settled at the steering's full scale at ff_cold once M2's crest device was 3 um;
* with four, the tripped replica kept 6.8 uA at ss_cold, under the 10 uA it must keep.
xmg1 glim nbias vss vss sg13_hv_nmos w=4u l=2u ng=1
xmg2 glim nbias vss vss sg13_hv_nmos w=4u l=2u ng=1
xmg3 glim nbias vss vss sg13_hv_nmos w=4u l=2u ng=1
xmg4 glim nbias vss vss sg13_hv_nmos w=2u l=2u ng=1                ; the half unit

* WIRE LOAD
xwp pbias vss cparasitic c=20f                             ; gate bus across 18 pMOS
xwn nbias vss cparasitic c=5f
xwv va vss cparasitic c=5f
xwa vb_drv vss cparasitic c=10f
xwb vb_drv_sw vss cparasitic c=10f
xwc vg1 vss cparasitic c=10f
xwr rangeb vss cparasitic c=5f
xwh rangeh vss cparasitic c=5f
.ends
