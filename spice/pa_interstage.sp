* Interstage: driver's feed coil resonating the stack's input, series MIM into M1's gate

.subckt pa_interstage drv_out g1 vbat vss
xlfeed drv_out vfeed coil l=9n                 ; resonates the series MIM and M1's 0.6 pF input near 2.45 GHz
xcser drv_out g1 cap_cmim w=36u l=36u          ; 1.9 pF, divides with M1's input; smaller raises drv_out past the cascode's 3.3 V

* FEED FILTER
* C3 and the ladder hold M3's gate to VBAT, so the feed coil gets a supply of its own behind an RC.
xrfeed vbat vfeed vss rppd w=10u l=0.6u        ; 16 ohm, 56 mV at the driver's 3.5 mA
xcfeed vfeed vss cap_cmim w=60u l=60u          ; 5.4 pF, RC 0.09 ns

* VBAT DECOUPLING
xcdec vbat vss cap_cmim w=60u l=60u            ; 5.4 pF, local AC ground for C3 and the ladder
xcdec2 vbat vss cap_cmim w=60u l=60u
xrdmp vbat dmp vss rppd w=20u l=0.6u           ; 8 ohm, damps the bond wire against the decoupling near 1.5 GHz
xcdmp dmp vss cap_cmim w=80u l=80u             ; 9.6 pF
.ends
