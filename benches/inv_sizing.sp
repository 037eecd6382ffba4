* INV_X1 rise and fall delay
.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.include ../cells/INV_X1/INV_X1.spice
.temp 25

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* sharp input ramps, 50 ps
VA A 0 PULSE(0 {vdd} 1n 50p 50p 3n 8n)

* device under test with a fanout-of-4-like load
XDUT A Y VDD VSS INV_X1
CL Y 0 10f

.tran 1p 8n 0 1p

.control
set num_threads=1
set rndseed=1
run

* measure 50 % delays
let half = v(VDD)[0]/2
meas tran tphl TRIG v(A) VAL=$&half RISE=1 TARG v(Y) VAL=$&half FALL=1
meas tran tplh TRIG v(A) VAL=$&half FALL=1 TARG v(Y) VAL=$&half RISE=1

* print figures in ps
let tphl_ps = tphl*1e12
let tplh_ps = tplh*1e12
print tphl_ps tplh_ps
.endc
.end
