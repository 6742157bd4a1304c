* Output match: choke to VBAT_PA that is also the shunt inductor, series MIM to 50 ohm

.subckt pa_output_match d3 rfout vbat_pa vss
xchoke d3 vbat_pa coil l=5.2n                  ; tunes out the stack's output capacitance, the fast limit's included, and the match's susceptance
xcser d3 rfout cap_cmim w=22u l=22u            ; 0.73 pF, about 180 ohm at d3 with the choke at tt, for the 25 mA budget at 3.3 V
xcdec1 vbat_pa vss cap_cmim w=60u l=60u        ; 5.4 pF each, the choke's AC return
xcdec2 vbat_pa vss cap_cmim w=60u l=60u
xcdec3 vbat_pa vss cap_cmim w=60u l=60u
xcdec4 vbat_pa vss cap_cmim w=60u l=60u
* SUPPLY DAMPER
* The bond wire and the decoupling resonate near 1.1 GHz. This series RC of about the resonance's
* characteristic impedance damps it, without which the output reflection exceeds 0 dB there.
xrdmp vbat_pa dmp vss rppd w=20u l=0.35u        ; 5.5 ohm, near sqrt(1 nH / 22 pF)
xcdmp1 dmp vss cap_cmim w=80u l=80u            ; 9.6 pF each, about the decoupling in all
xcdmp2 dmp vss cap_cmim w=80u l=80u

* WIRE LOAD
xwout rfout vss cparasitic c=30f               ; pad route
.ends
