* Amplifier top level: wiring of the leaf blocks only

.subckt pa_top rfin rfout vbat vbat_pa range vss
xdrv rfin drv_out vb_drv vb_drv_sw vcas vss pa_driver
xist drv_out g1 vbat vss pa_interstage
xcore g1 d3 vbat vg1 vss stack_core
xbias vbat range vb_drv vb_drv_sw vcas vg1 vss pa_bias
xout d3 rfout vbat_pa vss pa_output_match
.ends
