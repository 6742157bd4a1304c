pa ruggedness at 3.6 V: detuned antenna and overdrive, steady

.include spice/pa_top.sp
.include benches/package.inc
.include benches/antenna.inc

.param pin_dbm=0 resistive=0
* Gear integration damps the harmonics of M3's drain swing more as the step grows. At 4 ps the
* peaks read 0.05 V under those of a 2 ps run, and at 2.5 ps within 0.01 V.
.param tstop=45n event=0 tmax=2.5p

* DRIVE
vin src 0 dc 0 sin(0 {2*sqrt(0.1*10**(pin_dbm/10))} 2.45g)   ; pin_dbm available from 50 ohm
rsrc src rfin 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* LOAD
* resistive=1 opens the antenna and puts 50 ohm in its place, as the high bench has.
rdc rfout 0 100k                  ; DC path for the pin, which the series C leaves floating
vmeas_out rfout load 0
rplain load 0 {resistive ? 50 : 1g}
rfeed load ant {resistive ? 1g : 1m}

* RUN
* Only the MOS terminals of the listing are saved, so that a device added to the amplifier is
* covered without an edit here. A 2 us run saving every node would take gigabytes. The list goes
* through a file because save lowers the case of a backquoted command, and so of PYTHONPATH.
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
