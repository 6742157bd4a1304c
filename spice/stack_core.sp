* Stack core: three HV nMOS in series, upper gates held by series MIM capacitors

.subckt stack_core g1 d3 vbat vg1 vss

* DEVICES
xm1 d1 g1 vss vss sg13_hv_nmos w=400u l=0.45u ng=40   ; 0.25 V knee at 30 mA peak, ss_hot
xm2 d2 g2 d1 d1 sg13_hv_nmos w=400u l=0.45u ng=40     ; bulk at source in its own p-well
xm3 d3 g3 d2 d2 sg13_hv_nmos w=400u l=0.45u ng=40

* ISOLATION
* Each p-well sits at its device's source and its n-region at its drain, so the p-well diode is
* reverse-biased by VDS alone and its capacitance lies from drain to source.
xiso2 d1 d2 vss isolbox w=40u l=17u
xiso3 d2 d3 vss isolbox w=40u l=17u

* GATE CAPACITORS
xc2 g2 vss cap_cmim w=27u l=27u                ; 1.1 pF
xc3 g3 vbat cap_cmim w=13u l=13u               ; 0.26 pF, returned to VBAT

* DRAIN-SOURCE COMPENSATION
xcds3 d3 d2 cap_cmim w=16u l=16u               ; 0.38 pF

* LADDER
* From VBAT to a VGS replica, so g2 tracks (VBAT + VGS)/2 at every cell voltage.
xrl1 vbat l1 vss rppd w=1u l=20u               ; 5.2 kohm units
xrl2 l1 g2 vss rppd w=1u l=20u
xrl3 g2 l2 vss rppd w=1u l=20u
xrl4 l2 rep vss rppd w=1u l=20u
xrep rep rep vss vss sg13_hv_nmos w=10u l=0.45u ng=1  ; M2's density at the ladder's 110 uA

* GATE BIAS
xrg1 vg1 g1 vss rppd w=0.5u l=9.5u             ; 5 kohm from the replica, RC 15 ns with 3 pF
xrg3 vbat g3 vss rppd w=0.5u l=20u             ; 10 kohm, M3's gate DC at VBAT, RC 3 ns

* WIRE LOAD
xwd1 d1 vss cparasitic c=20f
xwd2 d2 vss cparasitic c=20f
xwd3 d3 vss cparasitic c=30f
xwg2 g2 vss cparasitic c=10f
xwg3 g3 vss cparasitic c=10f
.ends
