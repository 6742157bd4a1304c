pa fast limit: load step from 50 ohm to a detuned antenna, first 20 ns

.include spice/pa_top.sp
.include benches/package.inc
.include benches/antenna.inc

* DRIVE
.param gdeg=225 gmag=0.5
vin src 0 dc 0 sin(0 0.632 2.45g)   ; 0 dBm available from 50 ohm
rsrc src rfin 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* LOAD STEP
* At 50 ns the output is handed from 50 ohm to VSWR 3 at the phase where M3 is worst, as in the
* ruggedness study. A step at 15 ns came before the stack had settled at 50 ohm and read M3 0.3 V low.
* The slow loop has no time to act in 20 ns, so the peaks are the fast limit's.
rdc rfout 0 100k                  ; DC path for the pin, which the series C leaves floating
vmeas_out rfout load 0
vto_antenna to_antenna 0 pwl(0 0 50n 0 50.01n 1)
vto_plain to_plain 0 pwl(0 1 50n 1 50.01n 0)
splain load plain to_plain 0 load_switch
rplain plain 0 50
santenna load ant to_antenna 0 load_switch
.model load_switch sw vt=0.5 vh=0.1 ron=1m roff=1g

.control
listing e > listing.txt
save v(rfout) i(vmeas_out) i(vmeas_pa) i(vmeas_bat)
shell PYTHONPATH=$ROOT python3 -m measure.saves listing.txt saves.txt
save `cat saves.txt`
tran 2.5p 75n 50n 2.5p
write rugged.raw
.endc
.end
