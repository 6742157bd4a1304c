* Swing guard: backs the driver's bias off while a stacked device or the driver's cascode swings too far

.subckt pa_guard drv_out cs sns gth glim vb_drv vbat vss

* CASCODE SENSING
* The core senses M1, M2 and M3 on sns. The cascode is sensed here from its drain, with its source's
* DC level on the sensor's gate, at 0.22 rather than the core's 0.28, because its normal peak at 3.6 V
* is the highest of the four and its sensor set the guard's idle current at ff_hot. Its source swings
* little, and a capacitive divider on it, or one as large as the core's on drv_out, detuned the
* interstage and cost up to 1 dB at 50 ohm. Both dividers' DC is drawn through the driver's supply.
xctc drv_out tc cap_cmim w=2.6u l=2.6u         ; 11 fF
xcbc tc vss cap_cmim w=5.1u l=5.1u             ; 40 fF with the sensor's n-well, tap at about 0.22
xrtc drv_out tc vss rhigh w=0.5u l=48u         ; 130 kohm, the capacitors' ratio
xrbc tc vss vss rhigh w=0.5u l=13.5u
xrtd cs td vss rhigh w=0.5u l=48u              ; the same ratio of the source's DC level
xrbd td vss vss rhigh w=0.5u l=13.5u
xcbd td vss cap_cmim w=8u l=8u                 ; 97 fF, holds td at DC
xsc sns td tc tc sg13_hv_pmos w=2u l=0.45u ng=1    ; own n-well at its source, as the core's sensors

* DETECTOR
* The sensors conduct near their crests, and the sensed current is copied onto the filter. sns is held
* as low as an HV diode allows, but the taps still fall under it on their troughs, so the sensors also
* conduct backwards there and the net sensed current is small.
xcs sns vss cap_cmim w=26u l=26u               ; 1 pF, returns the sensors' RF current
xin sns sns vss vss sg13_hv_nmos w=10u l=1u ng=1   ; sns near 0.45 V
xout fil sns vss vss sg13_hv_nmos w=10u l=1u ng=1

* FILTER
* The bias block's threshold current charges fil and the copied sensor current discharges it, so fil
* integrates the excess. The capacitor returns to VBAT so fil starts high with the cell and the guard
* stays idle through power-up.
xrf gth fil vss rppd w=0.5u l=1u
xcf vbat fil cap_cmim w=8u l=8u
xcl1 fil fil cl vss sg13_hv_nmos w=1u l=1u ng=1    ; holds fil under two VGS when idle
xcl2 cl cl vss vss sg13_hv_nmos w=1u l=1u ng=1

* STEERING
* As fil falls the steering device takes up to glim's current from the driver's replica. glim is a sink
* in the bias block smaller than the replica's mirror, so vb_drv never falls far enough to stress the
* mirror's pMOS, and pbias and vg1 are never touched.
xst glim fil vb_drv vb_drv sg13_hv_pmos w=60u l=0.45u ng=6
.ends
