pa high range, 0 dBm available at 2.45 GHz, until settled

.include spice/pa_top.sp
.include benches/package.inc

* DRIVE AND LOAD
vin src 0 dc 0 sin(0 0.632 2.45g)   ; 0 dBm available from 50 ohm
rsrc src rfin 50
rload rfout 0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* RUN
* A 3 ps maximum step reads the output 0.01 to 0.05 dB and the efficiency 0.04 points under a 2 ps
* step, in 0.7 of the time. The amplifier's RF decks share it, but for the detuned load's peaks.
.control
listing e > listing.txt
save all @n.xpa.xguard.xst.nsg13_hv_nmos[ids] @n.xpa.xbias.xrepa.nsg13_hv_nmos[ids]
tran 3p 45n 35.2n 3p
write high.raw
.endc
.end
