stack core alone at 2.45 GHz, driven at g1 to its 0 dBm level, output match into 50 ohm

.include benches/package.inc

* DRIVE
* The driver is a current source with its cascode's output resistance, into the interstage's own feed
* coil and series MIM. The cascode's output resistance at 2.45 GHz is a few kohm, and 2 kohm is taken
* as a round value at its low end. The amplitude gives g1 the fundamental it has in the whole amplifier
* at 0 dBm, 1.28 V from M1's source at tt and 3.3 V (signoff run signoff/pa.toml of 2026-12-21, extracted core),
* which 3.11 mA gives here.
.param drive = 3.11m
idrv vbat drv_out dc 0 sin(0 {drive} 2.45g)
rdrv drv_out vbat 2k
xist drv_out g1 vbat vbat_core vss_pa pa_interstage
xbias vbat range vb_drv vb_drv_sw vcas vg1 gth gdet glim vss pa_bias

* CORE AND LOAD
vsns sns vss_pa dc 0.45                        ; stands in for the guard's input
xcore g1 d3 vbat_core vg1 sns vss_pa stack_core
xout d3 rfout vbat_pa vss_pa pa_output_match
rload rfout 0 50

.control
save v(g1) v(xcore.d1) v(xcore.d2) v(d3) v(vss_pa) v(rfout) v(drv_out)
tran 3p 45n 35.2n 3p
write core.raw
.endc
.end
