pa_bias start-up from a rising cell, driver and stack as loads

.include ../spice/coil.sp
.include ../spice/pa_driver.sp
.include ../spice/stack_core.sp
.include ../spice/pa_bias.sp
.include ../spice/pa_guard.sp

.param tramp=1u

* SUPPLY
* The DC value serves the operating point, the ramp serves the transients.
vsup sup 0 dc {vdd} pwl(0 0 0.1u 0 {0.1u+tramp} {vdd})
rsup sup sup_wire 0.1
lsup sup_wire vbat 1n
xdec vbat 0 cap_cmim w=85u l=85u           ; 10.8 pF, the amplifier's own VBAT decoupling

* RANGE PIN
vrange range_src 0 {vrange}
rrange range_src range 1k

* BIAS AND GUARD
xbias vbat range vb_drv vb_drv_sw vcas vg1 gth gdet glim 0 pa_bias
xguard drv_out cs sns gth gdet glim vb_drv vbat 0 pa_guard

* DRIVER
rsource rfin 0 50
xdrv rfin drv_out vb_drv vb_drv_sw vcas cs 0 pa_driver
xl drv_out vfeed coil l=5n
vmeas_drv vbat vfeed 0

* STACK
xcore g1 d3 vbat vg1 sns 0 stack_core
xlpa d3 vfeed_pa coil l=5n
vmeas_stack vbat vfeed_pa 0

.control
option method=gear reltol=1e-4
save v(vbat) i(vmeas_drv) i(vmeas_stack)

* OPERATING POINT
op
write startup_op.raw i(vmeas_drv)
let idrv_op_ma = i(vmeas_drv)*1e3
let istack_op_ma = i(vmeas_stack)*1e3
let ilive = 0.95*i(vmeas_drv)
set ilive = $&ilive
print idrv_op_ma
print istack_op_ma

* FAST RAMP
* live_*_us runs from VBAT at 95% to the driver's current at 95% of the operating point, and is
* negative when the bias is up before the cell is.
tran 5n 21.1u 0 20n
write startup_fast.raw v(vbat) i(vmeas_drv)
meas tran m_idrv_fast_ramp_end find i(vmeas_drv) at=1.1u
meas tran m_idrv_fast_end find i(vmeas_drv) at=21u
meas tran m_istack_fast_end find i(vmeas_stack) at=21u
meas tran m_t_live_fast when i(vmeas_drv)=$ilive rise=1
meas tran m_vbat_live_fast find v(vbat) when i(vmeas_drv)=$ilive rise=1
let live_fast_us = (m_t_live_fast - 1.05u)*1e6
let vbat_live_fast_v = m_vbat_live_fast
let idrv_fast_ramp_end_ma = m_idrv_fast_ramp_end*1e3
let idrv_fast_end_ma = m_idrv_fast_end*1e3
let istack_fast_end_ma = m_istack_fast_end*1e3
print idrv_fast_ramp_end_ma
print live_fast_us
print vbat_live_fast_v
print idrv_fast_end_ma
print istack_fast_end_ma

* SLOW RAMP
* At most 50 ns a step: with 200 ns the slow, cold corners with low-resistance passives stopped near
* 49 us on 'timestep too small' in xiso2's p-well diode.
alterparam tramp=100u
reset
tran 50n 120.1u 0 50n
write startup_slow.raw v(vbat) i(vmeas_drv)
meas tran m_idrv_slow_ramp_end find i(vmeas_drv) at=100.1u
meas tran m_idrv_slow_end find i(vmeas_drv) at=120u
meas tran m_istack_slow_end find i(vmeas_stack) at=120u
meas tran m_t_live_slow when i(vmeas_drv)=$ilive rise=1
meas tran m_vbat_live_slow find v(vbat) when i(vmeas_drv)=$ilive rise=1
let live_slow_us = (m_t_live_slow - 95.1u)*1e6
let vbat_live_slow_v = m_vbat_live_slow
let idrv_slow_ramp_end_ma = m_idrv_slow_ramp_end*1e3
let idrv_slow_end_ma = m_idrv_slow_end*1e3
let istack_slow_end_ma = m_istack_slow_end*1e3
print idrv_slow_ramp_end_ma
print live_slow_us
print vbat_live_slow_v
print idrv_slow_end_ma
print istack_slow_end_ma
.endc
.end
