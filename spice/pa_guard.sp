* Swing guard: backs the driver's bias off while a stacked device or the driver's cascode swings too far

.subckt pa_guard drv_out cs sns gth det glim vb_drv vbat vss

* CASCODE SENSING
* The core senses M1, M2 and M3 on sns. The cascode is sensed here from its drain, with its source's
* DC level on the sensor's gate, at 0.22 rather than the core's 0.28, because its normal peak at 3.6 V
* is the highest of the four and its sensor set the guard's idle current at ff_hot. Its source swings
* little, and a capacitive divider on it, or one as large as the core's on drv_out, detuned the
* interstage and cost up to 1 dB at 50 ohm. The drain's divider takes its DC from VBAT, drv_out's own
* DC level through the feed coil. From drv_out its 21 uA counted as driver current in both ranges and
* took the low range's share of it over 0.300 at ff_cold.
xctc drv_out tc cap_cmim w=2.6u l=2.6u         ; 11 fF
xcbc tc vss cap_cmim w=5.1u l=5.1u             ; 40 fF with the sensor's n-well, tap at about 0.22
xrtc vbat tc vss rhigh w=0.5u l=48u            ; 130 kohm, the capacitors' ratio
xrbc tc vss vss rhigh w=0.5u l=13.5u
xrtd cs td vss rhigh w=0.5u l=48u              ; the same ratio of the source's DC level
xrbd td vss vss rhigh w=0.5u l=13.5u
xcbd td vss cap_cmim w=8u l=8u                 ; 97 fF, holds td at DC
xsc sns td tc tc sg13_hv_pmos w=2u l=0.45u ng=1    ; own n-well at its source, as the core's sensors

* DETECTOR
* xrs holds sns near 0.1 V, low enough that no sensor conducts backwards into a tap on its troughs. At
* 0.5 V, as behind a diode, that backward current took up to three quarters of the forward one. xcg is
* a common gate from sns to det, biased by its replica xcgr on two units of xrs. When the sensed current
* equals the threshold, sns sits at the threshold current times xr0 and xcg carries the threshold
* current, which is det's feed from the bias block. Above it xcg carries less, so det integrates the
* excess.
xcs sns vss cap_cmim w=26u l=26u                   ; 1 pF, returns the sensors' RF current
xrs sns vss vss rppd w=0.5u l=24u                  ; 12.5 kohm, sns near 0.14 V at the threshold when fast and hot
xcgr gth gth r0 vss sg13_hv_nmos w=2u l=1u ng=1
xr0a r0 r0b vss rppd w=0.5u l=24u                  ; two units of xrs, the ratio sets the trip at one threshold
xr0b r0b vss vss rppd w=0.5u l=24u
xcg det gth sns vss sg13_hv_nmos w=2u l=1u ng=1

* FILTER
* det's capacitance sets the loop's crossover, 0.6 to 4.7 MHz over the corners. At 24 fF the margin
* fell to 36 degrees at ff_cold. More delays the trip, since det must first charge to xst's threshold.
xcf det vss cap_cmim w=8u l=8u                     ; 95 fF
xcl1 det det cl1 vss sg13_hv_nmos w=1u l=1u ng=1  ; holds det under three VGS, xcg's VDS under 3.3 V
xcl2 cl1 cl1 cl2 vss sg13_hv_nmos w=1u l=1u ng=1   ; two leaked 0.8 uA from det at 1.4 V when fast and hot
xcl3 cl2 cl2 vss vss sg13_hv_nmos w=1u l=1u ng=1

* STEERING
* As det rises the steering device takes up to glim's current from the driver's replica. glim is a
* sink in the bias block smaller than the replica's mirror, so vb_drv never falls far enough to stress
* the mirror's pMOS, and pbias and vg1 are never touched.
xst vb_drv det glim vss sg13_hv_nmos w=10u l=0.45u ng=1   ; takes all of glim with det at 1.3 V
.ends
