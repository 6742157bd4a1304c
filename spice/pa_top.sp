* Amplifier top level: wiring of the leaf blocks only

.subckt pa_top rfin rfout vbat vbat_pa range vss vss_pa

* DRIVER GROUND
xdrv rfin drv_out vb_drv vb_drv_sw vcas cs vss pa_driver
xbias vbat range vb_drv vb_drv_sw vcas vg1 gth gdet glim vss pa_bias
xguard drv_out cs sns gth gdet glim vb_drv vbat vss pa_guard

* STACK GROUND
* The load's return current bounces vss_pa, so the stack and the output match keep it off the
* driver's sources and the input termination. The interstage's shunt parts return here too, because
* its feed coil resonates with M1's input, whose source is on vss_pa, and its filtered core supply
* is C3's and the ladder's AC ground. On vss they would carry the tank's circulating current across
* the two ground bonds.
xist drv_out g1 vbat vbat_core vss_pa pa_interstage
xcore g1 d3 vbat_core vg1 sns vss_pa stack_core
xout d3 rfout vbat_pa vss_pa pa_output_match
.ends
