* Stack core: three HV nMOS in series, upper gates held by series MIM capacitors

.subckt stack_core g1 d3 vbat vg1 vss

* DEVICES
* Bulks are tied to the substrate, so M2 and M3 carry body effect and their source-to-bulk junctions.
xm1 d1 g1 vss vss sg13_hv_nmos w=400u l=0.45u ng=40   ; 0.25 V knee at 30 mA peak, ss_hot
xm2 d2 g2 d1 vss sg13_hv_nmos w=400u l=0.45u ng=40   ; same as M1, same finger count for layout
xm3 d3 g3 d2 vss sg13_hv_nmos w=400u l=0.45u ng=40

* GATE CAPACITORS
xc2 g2 vss cap_cmim w=27u l=27u                ; 1.1 pF, frequency-dependent rule with body terms
xc3 g3 vbat cap_cmim w=13u l=13u               ; 0.26 pF, over the rule so M3 uses its spare headroom; returned to VBAT

* GATE BIAS
xrg1 vg1 g1 vss rppd w=0.5u l=9.5u             ; 5 kohm from the replica, RC 15 ns with 3 pF
xrl1 vbat g2 vss rppd w=1u l=20u               ; ladder, 5.2 kohm upper
xrl2 g2 vss vss rppd w=1u l=40u                ; 10.4 kohm lower, g2 at 2/3 of VBAT
xrg3 vbat g3 vss rppd w=0.5u l=20u             ; 10 kohm, M3's gate DC at VBAT, RC 3 ns

* WIRE LOAD
xwd1 d1 vss cparasitic c=20f
xwd2 d2 vss cparasitic c=20f
xwd3 d3 vss cparasitic c=30f
xwg2 g2 vss cparasitic c=10f
xwg3 g3 vss cparasitic c=10f
.ends
