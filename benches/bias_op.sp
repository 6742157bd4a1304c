pa_bias operating point in both ranges, driver and stack as loads

.include ../spice/coil.sp
.include ../spice/pa_driver.sp
.include ../spice/stack_core.sp
.include ../spice/pa_bias.sp
.include ../spice/pa_guard.sp

* TRIPPED GUARD
* isense stands in for the sensors' current into a detuned antenna. At 0 the guard is idle, and a row
* runs the bench again with the guard tripped.
.param isense=0

* HIGH RANGE
vsup_h sup_h 0 dc {vdd} pwl(0 0 0.1u 0 1.1u {vdd})
rsup_h sup_h wire_h 0.1
lsup_h wire_h vbat_h 1n
vrange_h range_src_h 0 dc {vrange} pwl(0 {vrange} 12u {vrange} 22u 0)
rrange_h range_src_h range_h 1k
vmeas_bias_h vbat_h bias_h 0
xbias_h bias_h range_h vb_drv_h vb_drv_sw_h vcas_h vg1_h gth_h gdet_h glim_h 0 pa_bias
xguard_h drv_out_h cs_h sns_h gth_h gdet_h glim_h vb_drv_h bias_h 0 pa_guard
isense_h 0 sns_h dc {isense}
rsource_h rfin_h 0 50
xdrv_h rfin_h drv_out_h vb_drv_h vb_drv_sw_h vcas_h cs_h 0 pa_driver
xl_h drv_out_h vfeed_h coil l=5n
vmeas_drv_h vbat_h vfeed_h 0
xcore_h g1_h d3_h vbat_h vg1_h sns_h 0 stack_core
xlpa_h d3_h vfeed_pa_h coil l=5n
vmeas_stack_h vbat_h vfeed_pa_h 0

* LOW RANGE
vsup_l sup_l 0 dc {vdd} pwl(0 0 0.1u 0 1.1u {vdd})
rsup_l sup_l wire_l 0.1
lsup_l wire_l vbat_l 1n
vrange_l range_src_l 0 0
rrange_l range_src_l range_l 1k
vmeas_bias_l vbat_l bias_l 0
xbias_l bias_l range_l vb_drv_l vb_drv_sw_l vcas_l vg1_l gth_l gdet_l glim_l 0 pa_bias
xguard_l drv_out_l cs_l sns_l gth_l gdet_l glim_l vb_drv_l bias_l 0 pa_guard
isense_l 0 sns_l dc {isense}
rsource_l rfin_l 0 50
xdrv_l rfin_l drv_out_l vb_drv_l vb_drv_sw_l vcas_l cs_l 0 pa_driver
xl_l drv_out_l vfeed_l coil l=5n
vmeas_drv_l vbat_l vfeed_l 0
xcore_l g1_l d3_l vbat_l vg1_l sns_l 0 stack_core
xlpa_l d3_l vfeed_pa_l coil l=5n
vmeas_stack_l vbat_l vfeed_pa_l 0

* RANGE PIN OPEN
* Nothing drives the pin but its pad, so the on-chip pull-down must select the low range.
vsup_f sup_f 0 dc {vdd} pwl(0 0 0.1u 0 1.1u {vdd})
rsup_f sup_f wire_f 0.1
lsup_f wire_f vbat_f 1n
xpad_f range_f 0 cparasitic c=300f                  ; bond pad
vmeas_bias_f vbat_f bias_f 0
xbias_f bias_f range_f vb_drv_f vb_drv_sw_f vcas_f vg1_f gth_f gdet_f glim_f 0 pa_bias
xguard_f drv_out_f cs_f sns_f gth_f gdet_f glim_f vb_drv_f bias_f 0 pa_guard
isense_f 0 sns_f dc {isense}
rsource_f rfin_f 0 50
xdrv_f rfin_f drv_out_f vb_drv_f vb_drv_sw_f vcas_f cs_f 0 pa_driver
xl_f drv_out_f vfeed_f coil l=5n
vmeas_drv_f vbat_f vfeed_f 0
xcore_f g1_f d3_f vbat_f vg1_f sns_f 0 stack_core
xlpa_f d3_f vfeed_pa_f coil l=5n
vmeas_stack_f vbat_f vfeed_pa_f 0

.control
option method=gear reltol=1e-4

* STRESS AT THE OPERATING POINT
op
let vstress_max_v = 0
foreach range h l
  foreach dev xmn1 xmn2a xmn2b xmn2c xmn2d xms1 xms2 xrepa xinv1 xcl1 xcl2 xinv2 xcl3 xcl4 xcl5 xpass xsw xrepc xmk xmv xmvs1 xmvs2 xmvs3 xmvs4 xmvd1 xmvd2 xmvd3 xmg1 xmg2 xmg3
    let vds = abs(@n.xbias_{$range}.{$dev}.nsg13_hv_nmos[vds])
    let vgs = abs(@n.xbias_{$range}.{$dev}.nsg13_hv_nmos[vgs])
    let vgd = abs(@n.xbias_{$range}.{$dev}.nsg13_hv_nmos[vgs] - @n.xbias_{$range}.{$dev}.nsg13_hv_nmos[vds])
    if vds > vstress_max_v
      let vstress_max_v = vds
      set stress_at = "vds of {$dev}, {$range}"
    end
    if vgs > vstress_max_v
      let vstress_max_v = vgs
      set stress_at = "vgs of {$dev}, {$range}"
    end
    if vgd > vstress_max_v
      let vstress_max_v = vgd
      set stress_at = "vgd of {$dev}, {$range}"
    end
  end
  foreach dev xmp1 xmp2 xmpa1 xmpa2 xmpa3 xmpa4 xmpa5 xmpa6 xmpu1 xmpu2 xmpc1 xmpc2 xmpc3 xmpc4 xmpc5 xprep xprepc xprepd xprepdc
    let vds = abs(@n.xbias_{$range}.{$dev}.nsg13_hv_pmos[vds])
    let vgs = abs(@n.xbias_{$range}.{$dev}.nsg13_hv_pmos[vgs])
    let vgd = abs(@n.xbias_{$range}.{$dev}.nsg13_hv_pmos[vgs] - @n.xbias_{$range}.{$dev}.nsg13_hv_pmos[vds])
    if vds > vstress_max_v
      let vstress_max_v = vds
      set stress_at = "vds of {$dev}, {$range}"
    end
    if vgs > vstress_max_v
      let vstress_max_v = vgs
      set stress_at = "vgs of {$dev}, {$range}"
    end
    if vgd > vstress_max_v
      let vstress_max_v = vgd
      set stress_at = "vgd of {$dev}, {$range}"
    end
  end
  foreach dev xcgr xcg xcl1 xcl2 xcl3 xst
    let vds = abs(@n.xguard_{$range}.{$dev}.nsg13_hv_nmos[vds])
    let vgs = abs(@n.xguard_{$range}.{$dev}.nsg13_hv_nmos[vgs])
    let vgd = abs(@n.xguard_{$range}.{$dev}.nsg13_hv_nmos[vgs] - @n.xguard_{$range}.{$dev}.nsg13_hv_nmos[vds])
    if vds > vstress_max_v
      let vstress_max_v = vds
      set stress_at = "vds of {$dev}, {$range}"
    end
    if vgs > vstress_max_v
      let vstress_max_v = vgs
      set stress_at = "vgs of {$dev}, {$range}"
    end
    if vgd > vstress_max_v
      let vstress_max_v = vgd
      set stress_at = "vgd of {$dev}, {$range}"
    end
  end
  foreach dev xsc
    let vds = abs(@n.xguard_{$range}.{$dev}.nsg13_hv_pmos[vds])
    let vgs = abs(@n.xguard_{$range}.{$dev}.nsg13_hv_pmos[vgs])
    let vgd = abs(@n.xguard_{$range}.{$dev}.nsg13_hv_pmos[vgs] - @n.xguard_{$range}.{$dev}.nsg13_hv_pmos[vds])
    if vds > vstress_max_v
      let vstress_max_v = vds
      set stress_at = "vds of {$dev}, {$range}"
    end
    if vgs > vstress_max_v
      let vstress_max_v = vgs
      set stress_at = "vgs of {$dev}, {$range}"
    end
    if vgd > vstress_max_v
      let vstress_max_v = vgd
      set stress_at = "vgd of {$dev}, {$range}"
    end
  end
end
let idrv_high_op_ma = i(vmeas_drv_h)*1e3
let idrv_low_op_ma = i(vmeas_drv_l)*1e3
print vstress_max_v
echo "# vstress_max_v is $stress_at"
print idrv_high_op_ma
print idrv_low_op_ma

* IDLE STATE FROM A POWER-UP TRANSIENT
* The ramp starts from a dead circuit (uic). Started from the operating point at full supply, the jump to
* the ramp's 0 V failed on the isolbox diodes at ff_cold with worst-case passives.
* idrv_change_pct compares it with the operating point, which can settle in the dead state unnoticed.
save v(vb_drv_h) v(vb_drv_sw_h) v(vcas_h) v(vg1_h) v(vbat_h) v(cs_h) v(range_src_h)
+ v(xbias_h.rangeb) v(xbias_h.rangeh) i(vmeas_drv_h) i(vmeas_stack_h) i(vmeas_bias_h)
+ v(vb_drv_l) v(vb_drv_sw_l) v(vcas_l) v(vg1_l) v(xbias_l.rangeb) v(xbias_l.rangeh)
+ i(vmeas_drv_l) i(vmeas_stack_l) i(vmeas_bias_l) i(vmeas_drv_f)
+ @n.xbias_h.xmn1.nsg13_hv_nmos[ids] @n.xbias_h.xrepa.nsg13_hv_nmos[ids] @n.xbias_h.xrepc.nsg13_hv_nmos[ids]
+ @n.xdrv_h.xua1.nsg13_hv_nmos[gm]
tran 10n 22u 0 20n uic

meas tran m_idrv_h avg i(vmeas_drv_h) from=11u to=12u
meas tran m_idrv_l avg i(vmeas_drv_l) from=11u to=12u
meas tran m_idrv_f avg i(vmeas_drv_f) from=11u to=12u
meas tran m_istack_h avg i(vmeas_stack_h) from=11u to=12u
meas tran m_istack_l avg i(vmeas_stack_l) from=11u to=12u
meas tran m_ibias_h avg i(vmeas_bias_h) from=11u to=12u
meas tran m_ibias_l avg i(vmeas_bias_l) from=11u to=12u
meas tran m_iref avg @n.xbias_h.xmn1.nsg13_hv_nmos[ids] from=11u to=12u
meas tran m_irep_drv avg @n.xbias_h.xrepa.nsg13_hv_nmos[ids] from=11u to=12u
meas tran m_irep_m1 avg @n.xbias_h.xrepc.nsg13_hv_nmos[ids] from=11u to=12u
meas tran m_gm_unit avg @n.xdrv_h.xua1.nsg13_hv_nmos[gm] from=11u to=12u
meas tran vb_drv_high_v avg v(vb_drv_h) from=11u to=12u
meas tran vb_drv_low_v avg v(vb_drv_l) from=11u to=12u
meas tran vb_drv_sw_high_v avg v(vb_drv_sw_h) from=11u to=12u
meas tran vb_drv_sw_low_v avg v(vb_drv_sw_l) from=11u to=12u
meas tran vcas_v avg v(vcas_h) from=11u to=12u
meas tran vg1_v avg v(vg1_h) from=11u to=12u
meas tran vbat_v avg v(vbat_h) from=11u to=12u
meas tran vds_unit_v avg v(cs_h) from=11u to=12u
meas tran rangeb_high_v avg v(xbias_h.rangeb) from=11u to=12u
meas tran rangeh_high_v avg v(xbias_h.rangeh) from=11u to=12u
meas tran rangeb_low_v avg v(xbias_l.rangeb) from=11u to=12u
meas tran rangeh_low_v avg v(xbias_l.rangeh) from=11u to=12u

* FIGURES
let idrv_high_ma = m_idrv_h*1e3
let idrv_low_ma = m_idrv_l*1e3
let idrv_ratio = m_idrv_l/m_idrv_h
let idrv_open_ratio = m_idrv_f/m_idrv_l
let istack_high_ma = m_istack_h*1e3
let istack_low_ma = m_istack_l*1e3
let ibias_total_ma = m_ibias_h*1e3
let ibias_low_ma = m_ibias_l*1e3
let iref_ua = m_iref*1e6
let irep_drv_ua = m_irep_drv*1e6
let irep_m1_ua = m_irep_m1*1e6
let gm_unit_ms = m_gm_unit*1e3
let vb_drv_change_pct = (vb_drv_low_v/vb_drv_high_v - 1)*100
let vb_drv_sw_offset_mv = (vb_drv_sw_high_v - vb_drv_high_v)*1e3
let vcas_ratio = vcas_v/vbat_v
let idrv_change_pct = (idrv_high_ma/op1.idrv_high_op_ma - 1)*100
let idrv_low_change_pct = (idrv_low_ma/op1.idrv_low_op_ma - 1)*100
print idrv_high_ma
print idrv_low_ma
print idrv_ratio
print idrv_open_ratio
print istack_high_ma
print istack_low_ma
print ibias_total_ma
print ibias_low_ma
print iref_ua
print irep_drv_ua
print irep_m1_ua
print gm_unit_ms
print vb_drv_change_pct
print vb_drv_sw_offset_mv
print vcas_ratio
print idrv_change_pct
print idrv_low_change_pct

* RANGE PIN THRESHOLD
* The pin falls slowly from 12 us on, in the same transient. A DC sweep needs a fresh operating
* point, which the isolated p-wells of the stack make fail at ss_cold.
let switched = v(vb_drv_sw_h) - 0.5*v(vb_drv_h)
meas tran range_threshold_v find v(range_src_h) when switched=0 td=12u fall=1
.endc
.end
