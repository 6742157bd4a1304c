measure fixtures
* Run by the tests in a scratch folder; writes sine.raw and series_r.raw there.
* sine.raw: 0.5 V fundamental at 2.45 GHz on a 0.2 V offset with a 0.2 V third harmonic, 12 periods.
* series_r.raw: a 50 ohm series resistor between two 50 ohm ports (S11 = 1/3, S21 = 2/3, K = 1).
vfund a 0 sin(0.2 0.5 2.45e9)
vthird rfout a sin(0 0.2 7.35e9)
rload rfout 0 50 ; 50 ohm load
rseries p1 p2 50 ; series element of the two-port
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
tran 5p 4.898e-9 0 5p
write sine.raw v(rfout) i(vfund)
sp dec 5 1e8 1e10
write series_r.raw s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
