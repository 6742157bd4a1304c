pa ruggedness at 3.6 V: range pin from low to high into a detuned antenna

.include spice/pa_top.sp
.include benches/antenna.inc

.param pin_dbm=0
* The maximum step is the steady deck's, for the same reason.
.param tstop=2u event=50n tmax=2.5p

* SUPPLY AND BOND WIRES
* The package of the other benches, with the range pin of its own below.
vsup sup 0 {vdd}
rsrc_bat sup sup_bat 0.1
vmeas_bat sup_bat bat_pad 0
lbond_bat bat_pad vbat 1n
rsrc_pa sup sup_pa 0.1
vmeas_pa sup_pa pa_pad 0
lbond_pa pa_pad vbat_pa 1n
lbond_vss_pa vss_pa paddle 0.167n
lbond_vss vss paddle 0.25n
lpaddle paddle 0 20p

* RANGE PIN
* Low until the event, then high with a 1 ns edge, as the radio's logic drives it.
vrange range_src 0 pwl(0 0 {event} 0 {event+1n} {vrange})
rrange range_src range 1k

* DRIVE AND LOAD
vin src 0 dc 0 sin(0 {2*sqrt(0.1*10**(pin_dbm/10))} 2.45g)   ; pin_dbm available from 50 ohm
rsrc src rfin 50
rdc rfout 0 100k                  ; DC path for the pin, which the series C leaves floating
vmeas_out rfout ant 0

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* RUN
* The MOS terminals of the listing are saved, as in the steady deck.
.csparam tstop={tstop}
.csparam event={event}
.csparam tmax={tmax}
.control
listing e > listing.txt
save v(rfout) i(vmeas_out) i(vmeas_pa) i(vmeas_bat)
shell PYTHONPATH=$ROOT python3 -m measure.saves listing.txt saves.txt
save `cat saves.txt`
tran $&tmax $&tstop $&event $&tmax
write rugged.raw
.endc
.end
