stack core alone at 2.45 GHz, driven at g1 to its 0 dBm level, output match into 50 ohm

.include benches/package.inc

* DRIVE
* An ideal swing at the driver's drain reaches g1 through the interstage's own series MIM and feed
* coil. Its amplitude gives g1 the fundamental it has in the whole amplifier at 0 dBm, 0.846 V at tt
* and 3.3 V (signoff sim signoff/pa.toml high --corner tt, schematic), where drv_out swings 1.05 V.
.param drive = 1.21
vdrv drv_out vbat dc 0 sin(0 {drive} 2.45g)
xist drv_out g1 vbat vss pa_interstage
xbias vbat range vb_drv vb_drv_sw vcas vg1 vss pa_bias

* CORE AND LOAD
xcore g1 d3 vbat vg1 vss stack_core
xout d3 rfout vbat_pa vss pa_output_match
rload rfout 0 50

.control
save v(g1) v(xcore.d1) v(xcore.d2) v(d3) v(vss) v(rfout)
tran 2p 45n 35.2n 2p
write core.raw
.endc
.end
