* Stack core: three HV nMOS in series, upper gates held by series MIM capacitors

.subckt stack_core g1 d3 vbat vg1 sns vss

* DEVICES
xm1 d1 g1 vss vss sg13_hv_nmos w=400u l=0.45u ng=40   ; 0.25 V knee at 30 mA peak, ss_hot
xm2 d2 g2 d1 d1 sg13_hv_nmos w=400u l=0.45u ng=40     ; bulk at source in its own p-well
xm3 d3 g3 d2 d2 sg13_hv_nmos w=400u l=0.45u ng=40

* ISOLATION
* M2's n-region sits at VBAT, so its p-well capacitance is a shunt at d1 and not a path across M2.
* d1 stays below VBAT at every corner. M3's n-region is fed from its own drain through xrnr3, so
* at 2.45 GHz it follows d2 through the p-well capacitance and nothing couples d3 to d2. Tied
* straight to d3, that capacitance gave the drain a negative conductance and K fell below zero.
xiso2 d1 vbat vss isolbox w=59.36u l=17.8u     ; drawn size, with xd2 and M2's clamps
xiso3 d2 nr3 vss isolbox w=75.96u l=17.8u      ; with xd3 and M3's clamps
xrnr3 d3 nr3 vss rppd w=0.5u l=20u             ; 10 kohm, 100 times the p-well's reactance, RC 7 ns

* GATE CAPACITORS
xc2 g2 vss cap_cmim w=55u l=42u                ; 3.4 pF, and 4.5 pF with xc2b, holds d1 down so M2 gets its share at 3.6 V
xc2b g2 vbat cap_cmim w=55u l=13u              ; 1.1 pF, lifts g2 with the cell at power-up, when g3 follows it through C3 and d1 sits at ground
xc3 g3c vbat cap_cmim w=17.6u l=17.6u          ; 0.47 pF, returned to VBAT. Toward the rule's 0.56 pF K falls under 1 when fast and cold
xrs3 g3 g3c vss rppd w=10u l=0.77u              ; 20 ohm. Damps M3's gate: the clamps' capacitance across M3 took |S22| over 1 near 5 GHz when slow

* CREST DEVICE
* At large swing d2 cannot rise past g3 less a threshold, so at the drain's crest M3 takes the excess,
* most of all when cold. xd3 conducts only while d3 stands a threshold above g3 and lifts g3 there,
* so d2 follows. It is off at idle and at the trough, where C3 keeps g3 stiff for M3's knee.
xd3 d3 d3 g3 d2 sg13_hv_nmos w=2u l=0.45u ng=1    ; in M3's p-well. Narrower leaves M3 over when slow and cold, wider puts M2 over when fast and cold
xd2 d2 d2 g2 d1 sg13_hv_nmos w=3u l=0.45u ng=1    ; M2's, in M2's p-well. At 2 um M2 reached 4.50 V into VSWR 3 at +3 dBm when slow and cold

* FAST LIMIT
* Two diodes from each upper drain to its gate. They conduct only well above the normal swing into
* 50 ohm, so the balance there hardly moves, and into a detuned load they lift g3 and g2 within a
* cycle, long before the slow loop acts. In the first cycles after a load step they must drive g3's
* RF swing against C3 and M3's gate before g3's mean has risen, so their width sets M3's peak there.
* Their capacitance across M3 and M2 and the wider isolbox cost output at 50 ohm, most at ss_hot.
xc31 d3 d3 c31 d2 sg13_hv_nmos w=160u l=0.45u ng=16   ; in M3's p-well. With xrs3, 4.12 V at ss_cold after the step; 100 um without it gave 4.60
xc32 c31 c31 g3 d2 sg13_hv_nmos w=160u l=0.45u ng=16
xc21 d2 d2 c21 d1 sg13_hv_nmos w=60u l=0.45u ng=6     ; in M2's p-well. 120 um cost 1.2 points of efficiency at ss_hot
xc22 c21 c21 g2 d1 sg13_hv_nmos w=60u l=0.45u ng=6

* DRAIN-SOURCE COMPENSATION
* None beyond xiso3's own p-well (0.66 pF from d3 to d2). Equation (19) of the frequency-dependent
* design asks for about 0.3 pF across M2 and 0.6 pF across M3, but it has no transconductance delay,
* and the HV device's y21 lags 25 degrees at 2.45 GHz. Every added MIM turned the stage further back.

* LADDER
* From VBAT to a VGS replica. g2 sits two thirds of the way up, because under drive M1 swings
* as much as M3 and needs the larger share of what M3's VGS leaves.
xrl1 vbat g2 vss rppd w=1u l=15u               ; 3.9 kohm units, RC 13 ns with C2
xrl2 g2 l1 vss rppd w=1u l=15u
xrl3 l1 rep vss rppd w=1u l=15u
xrep rep rep vss vss sg13_hv_nmos w=10u l=0.45u ng=1  ; 15 to 23 uA/um from 2.7 to 3.6 V

* GATE BIAS
xrg1 vg1 g1 vss rppd w=0.5u l=9.5u             ; 5 kohm from the replica, RC 15 ns with 3 pF
xrg3 vbat g3 vss rppd w=0.5u l=10u             ; 5 kohm, M3's gate DC at VBAT. RC about 5 ns with C3 and M3's gate, so g3 settles after a change of drive

* SWING SENSING
* Each drain has a divider of 0.28 to vss with its capacitors and resistors in the same ratio, so the
* tap follows the drain at DC and at 2.45 GHz. d3 can peak near 12 V into a detuned load, and at 0.28
* every sensor terminal stays under 3.3 V. Each pMOS sits in an n-well of its own tied to its source
* and sees its stage's VDS times 0.28 from source to gate. Their drains meet at sns, which the guard
* holds at 0.04 to 0.14 V outside the core. The taps are the capacitors' top plates.
xct3 t3 d3 cap_cmim w=5.7u l=5.7u              ; 50 fF
xcb3 t3 vss cap_cmim w=9.2u l=9.2u             ; 128 fF, tap at 0.28 of d3
xrt3 d3 t3 vss rhigh w=0.5u l=48u              ; 130 kohm, the capacitors' ratio
xrb3 t3 vss vss rhigh w=0.5u l=18.7u           ; 50 kohm
xct2 t2 d2 cap_cmim w=5.7u l=5.7u
xcb2 t2 vss cap_cmim w=9.2u l=9.2u
xrt2 d2 t2 vss rhigh w=0.5u l=48u
xrb2 t2 vss vss rhigh w=0.5u l=18.7u
xct1 t1 d1 cap_cmim w=5.7u l=5.7u
xcb1 t1 vss cap_cmim w=9.2u l=9.2u
xrt1 d1 t1 vss rhigh w=0.5u l=48u
xrb1 t1 vss vss rhigh w=0.5u l=18.7u
xs3 sns t2 t3 t3 sg13_hv_pmos w=8u l=0.45u ng=1   ; M3's VDS
xs2 sns t1 t2 t2 sg13_hv_pmos w=8u l=0.45u ng=1   ; M2's
xs1 sns vss t1 t1 sg13_hv_pmos w=2u l=0.45u ng=1  ; M1's, its gate at vss. M1's VDS idles at 1.5 to 2.4 V, so at 8 um this sensor alone tripped the guard at ff_hot

.ends
