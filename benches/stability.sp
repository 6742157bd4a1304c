pa two-port stability from 0.1 to 10 GHz in both ranges

.include spice/pa_top.sp
.include benches/package.inc

* PORTS
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xpa rfin rfout vbat vbat_pa range vss vss_pa pa_top

* SWEEPS
* The high range's gain peaks near 2.2 GHz, and K can dip there over a band of a few percent,
* so every sweep takes 1000 points a decade.
.control
let nominal = @lpaddle[inductance]
set nominal = $&nominal
sp dec 1000 0.1g 10g
write sp_high.raw s_1_1 s_1_2 s_2_1 s_2_2

* PADDLE RANGE
* The datasheet allows 0 to 30 pH for the paddle's return, and K falls toward either end.
alter lpaddle = 0
sp dec 1000 0.1g 10g
write sp_high_paddle0.raw s_1_1 s_1_2 s_2_1 s_2_2
alter lpaddle = 30p
sp dec 1000 0.1g 10g
write sp_high_paddle30.raw s_1_1 s_1_2 s_2_1 s_2_2

* LOW RANGE
alter vrange dc=0
sp dec 1000 0.1g 10g
write sp_low_paddle30.raw s_1_1 s_1_2 s_2_1 s_2_2
alter lpaddle = 0
sp dec 1000 0.1g 10g
write sp_low_paddle0.raw s_1_1 s_1_2 s_2_1 s_2_2
alter lpaddle = $nominal
sp dec 1000 0.1g 10g
write sp_low.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
