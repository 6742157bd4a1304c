pa ruggedness at 3.6 V: load step from 50 ohm to a detuned antenna

.include spice/pa_top.sp
.include benches/package.inc
.include benches/antenna.inc

.param pin_dbm=0
* The maximum step is the steady deck's, for the same reason.
.param tstop=2u event=50n tmax=2.5p

* DRIVE
vin src 0 dc 0 sin(0 {2*sqrt(0.1*10**(pin_dbm/10))} 2.45g)   ; pin_dbm available from 50 ohm
rsrc src rfin 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* LOAD STEP
* The bench's own switches hand the output from 50 ohm to the antenna within 10 ps at the event.
rdc rfout 0 100k                  ; DC path for the pin, which the series C leaves floating
vmeas_out rfout load 0
vto_antenna to_antenna 0 pwl(0 0 {event} 0 {event+10p} 1)
vto_plain to_plain 0 pwl(0 1 {event} 1 {event+10p} 0)
splain load plain to_plain 0 load_switch
rplain plain 0 50
santenna load ant to_antenna 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1g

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
