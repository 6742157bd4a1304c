* Interstage: driver's feed coil resonating the stack's input, series MIM into M1's gate

.subckt pa_interstage drv_out g1 vbat vbat_core vss
xlfeed drv_out vfeed coil l=9n                 ; resonates the series MIM and M1's 0.6 pF input near 2.45 GHz
xcser drv_out g1 cap_cmim w=36u l=36u          ; 1.9 pF, divides with M1's input; smaller raises drv_out past the cascode's 3.3 V

* FEED FILTER
* C3 and the ladder hold M3's gate to VBAT, so the feed coil gets a supply of its own behind an RC.
* vbat's bond lands on the board, while this block's ground (vss_pa at the top level) bounces against
* the board with the load's return current. Through a weaker filter that bounce reached g1 and the
* output reflected more than 1 near 2.2 GHz, K -14 at ff_cold with 16 ohm and 5.4 pF.
xrfeed vbat vfeed vss rppd w=2.5u l=0.6u       ; 62 ohm, 0.25 V at the driver's 4 mA under full drive
xcfeed vfeed vss cap_cmim w=60u l=60u          ; 5.4 pF each, RC 1.3 ns
xcfeed2 vfeed vss cap_cmim w=60u l=60u
xcfeed3 vfeed vss cap_cmim w=60u l=60u
xcfeed4 vfeed vss cap_cmim w=60u l=60u

* CORE SUPPLY FILTER
* C3, C2b, the ladder and M2's n-region take their AC ground from the core's supply, which must
* follow vss_pa. vbat's bond lands on the board, so on vbat itself the load's ground bounce reaches
* g3 and g2, and near 2.15 GHz, where the high range's gain peaks, that loop takes K under 1.
xrcore vbat vbat_core vss rppd w=20u l=1u      ; 16 ohm, 4 mV of the ladder's current, so g3 stays at VBAT
xccore vbat_core vss cap_cmim w=60u l=60u      ; 5.4 pF each, RC 0.18 ns
xccore2 vbat_core vss cap_cmim w=60u l=60u

* VBAT DECOUPLING
xcdec vbat vss cap_cmim w=60u l=60u            ; 5.4 pF, local AC ground for the core's filter and the bias
xcdec2 vbat vss cap_cmim w=60u l=60u
xrdmp vbat dmp vss rppd w=20u l=0.6u           ; 8 ohm, damps the bond wire against the decoupling near 1.5 GHz
xcdmp dmp vss cap_cmim w=80u l=80u             ; 9.6 pF
.ends
