* CPAL_BUF chain, stress by terminal pair and energy by phase
.param vdd=3.3
.param period=10n
.csparam clock_period={period}
.lib cornerMOShv.lib mos_tt
.temp 25
.include cell.spice
.include phases.inc

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* three phases and the '1010' input
XCLK PHI1 PHI2 PHI3 phases period={period} peak={vdd}
XSRC IN IN_N rtz_1010 period={period} peak={vdd}

* chain, 20 fF on each rail of the last stage
XS1 IN IN_N Y1 Y1_N PHI1 VDD VSS CPAL_BUF
XS2 Y1 Y1_N Y2 Y2_N PHI2 VDD VSS CPAL_BUF
XS3 Y2 Y2_N Y3 Y3_N PHI3 VDD VSS CPAL_BUF
CY3 Y3 0 20f
CY3_N Y3_N 0 20f

.control
set num_threads=1
set rndseed=1

* run 13 cycles and keep the last nine
let step = clock_period/1000
let t_stop = 13*clock_period
let t_keep = 4*clock_period
tran $&step $&t_stop $&t_keep $&step

* gate, drain and source pairs of each device, and gate to bulk
let n1_vgd_v = vecmax(abs(v(y1) - v(xs2.xi)))
let n1_vgs_v = vecmax(abs(v(y1) - v(y1)))
let n1_vds_v = vecmax(abs(v(xs2.xi) - v(y1)))
let n1_vgb_v = vecmax(abs(v(y1) - 0))
print n1_vgd_v n1_vgs_v n1_vds_v n1_vgb_v
let n2_vgd_v = vecmax(abs(v(y1_n) - v(xs2.xi)))
let n2_vgs_v = vecmax(abs(v(y1_n) - v(y1)))
let n2_vds_v = vecmax(abs(v(xs2.xi) - v(y1)))
let n2_vgb_v = vecmax(abs(v(y1_n) - 0))
print n2_vgd_v n2_vgs_v n2_vds_v n2_vgb_v
let n3_vgd_v = vecmax(abs(v(y1_n) - v(xs2.xin)))
let n3_vgs_v = vecmax(abs(v(y1_n) - v(y1_n)))
let n3_vds_v = vecmax(abs(v(xs2.xin) - v(y1_n)))
let n3_vgb_v = vecmax(abs(v(y1_n) - 0))
print n3_vgd_v n3_vgs_v n3_vds_v n3_vgb_v
let n4_vgd_v = vecmax(abs(v(y1) - v(xs2.xin)))
let n4_vgs_v = vecmax(abs(v(y1) - v(y1_n)))
let n4_vds_v = vecmax(abs(v(xs2.xin) - v(y1_n)))
let n4_vgb_v = vecmax(abs(v(y1) - 0))
print n4_vgd_v n4_vgs_v n4_vds_v n4_vgb_v
let n9_vgd_v = vecmax(abs(v(vdd) - v(xs2.x)))
let n9_vgs_v = vecmax(abs(v(vdd) - v(xs2.xi)))
let n9_vds_v = vecmax(abs(v(xs2.x) - v(xs2.xi)))
let n9_vgb_v = vecmax(abs(v(vdd) - 0))
print n9_vgd_v n9_vgs_v n9_vds_v n9_vgb_v
let n10_vgd_v = vecmax(abs(v(vdd) - v(xs2.x_n)))
let n10_vgs_v = vecmax(abs(v(vdd) - v(xs2.xin)))
let n10_vds_v = vecmax(abs(v(xs2.x_n) - v(xs2.xin)))
let n10_vgb_v = vecmax(abs(v(vdd) - 0))
print n10_vgd_v n10_vgs_v n10_vds_v n10_vgb_v
let n5_vgd_v = vecmax(abs(v(xs2.x) - v(y2)))
let n5_vgs_v = vecmax(abs(v(xs2.x) - v(phi2)))
let n5_vds_v = vecmax(abs(v(y2) - v(phi2)))
let n5_vgb_v = vecmax(abs(v(xs2.x) - 0))
print n5_vgd_v n5_vgs_v n5_vds_v n5_vgb_v
let n6_vgd_v = vecmax(abs(v(xs2.x_n) - v(y2_n)))
let n6_vgs_v = vecmax(abs(v(xs2.x_n) - v(phi2)))
let n6_vds_v = vecmax(abs(v(y2_n) - v(phi2)))
let n6_vgb_v = vecmax(abs(v(xs2.x_n) - 0))
print n6_vgd_v n6_vgs_v n6_vds_v n6_vgb_v
let p1_vgd_v = vecmax(abs(v(y2_n) - v(y2)))
let p1_vgs_v = vecmax(abs(v(y2_n) - v(phi2)))
let p1_vds_v = vecmax(abs(v(y2) - v(phi2)))
let p1_vgb_v = vecmax(abs(v(y2_n) - v(vdd)))
print p1_vgd_v p1_vgs_v p1_vds_v p1_vgb_v
let p2_vgd_v = vecmax(abs(v(y2) - v(y2_n)))
let p2_vgs_v = vecmax(abs(v(y2) - v(phi2)))
let p2_vds_v = vecmax(abs(v(y2_n) - v(phi2)))
let p2_vgb_v = vecmax(abs(v(y2) - v(vdd)))
print p2_vgd_v p2_vgs_v p2_vds_v p2_vgb_v
let n7_vgd_v = vecmax(abs(v(y2_n) - v(y2)))
let n7_vgs_v = vecmax(abs(v(y2_n) - v(vss)))
let n7_vds_v = vecmax(abs(v(y2) - v(vss)))
let n7_vgb_v = vecmax(abs(v(y2_n) - 0))
print n7_vgd_v n7_vgs_v n7_vds_v n7_vgb_v
let n8_vgd_v = vecmax(abs(v(y2) - v(y2_n)))
let n8_vgs_v = vecmax(abs(v(y2) - v(vss)))
let n8_vds_v = vecmax(abs(v(y2_n) - v(vss)))
let n8_vgb_v = vecmax(abs(v(y2) - 0))
print n8_vgd_v n8_vgs_v n8_vds_v n8_vgb_v
* n11 exists only with the pull-downs
let n11_vgd_v = vecmax(abs(v(xs2.x_n) - v(xs2.x)))
let n11_vgs_v = vecmax(abs(v(xs2.x_n) - v(vss)))
let n11_vds_v = vecmax(abs(v(xs2.x) - v(vss)))
let n11_vgb_v = vecmax(abs(v(xs2.x_n) - 0))
print n11_vgd_v n11_vgs_v n11_vds_v n11_vgb_v
* n12 exists only with the pull-downs
let n12_vgd_v = vecmax(abs(v(xs2.x) - v(xs2.x_n)))
let n12_vgs_v = vecmax(abs(v(xs2.x) - v(vss)))
let n12_vds_v = vecmax(abs(v(xs2.x_n) - v(vss)))
let n12_vgb_v = vecmax(abs(v(xs2.x) - 0))
print n12_vgd_v n12_vgs_v n12_vds_v n12_vgb_v

* energy of each phase over four whole cycles, fJ
let t_from = 8*clock_period
let t_to = 12*clock_period
let phase1_power = -v(phi1)*i(v.xclk.vphi1)
meas tran phase1_energy integ phase1_power from=$&t_from to=$&t_to
let phi1_fj = phase1_energy/4*1e15
let phase2_power = -v(phi2)*i(v.xclk.vphi2)
meas tran phase2_energy integ phase2_power from=$&t_from to=$&t_to
let phi2_fj = phase2_energy/4*1e15
let phase3_power = -v(phi3)*i(v.xclk.vphi3)
meas tran phase3_energy integ phase3_power from=$&t_from to=$&t_to
let phi3_fj = phase3_energy/4*1e15
let vdd_power = -v(vdd)*i(vdd)
meas tran vdd_energy integ vdd_power from=$&t_from to=$&t_to
let vdd_fj = vdd_energy/4*1e15
let energy_fj = phi1_fj + phi2_fj + phi3_fj
print phi1_fj phi2_fj phi3_fj energy_fj vdd_fj

* lowest X and X_N of stage 2
let x_low_v = vecmin(v(xs2.x))
let x_n_low_v = vecmin(v(xs2.x_n))
print x_low_v x_n_low_v
.endc
.end
