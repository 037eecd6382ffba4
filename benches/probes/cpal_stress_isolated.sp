* CPAL_BUF oxide stress probe, series isolation
.param vdd=3.3 period=10n
.param slot={period/6}
.param l_nmos=0.45u l_pmos=0.40u
.csparam clock_period={period}
.csparam supply={vdd}
.lib cornerMOShv.lib mos_tt
.temp 25

* one CPAL buffer stage with an nMOS between each pass pair and its gate node
.subckt probe_buf_iso A A_N Y Y_N PHI VDD VSS
XN1 XI A A VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
XN2 XI A_N A VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
XN3 XI_N A_N A_N VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
XN4 XI_N A A_N VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
XN9 X VDD XI VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
XN10 X_N VDD XI_N VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
XN5 PHI X Y VSS sg13_hv_nmos m=1 w=1.0u l={l_nmos} ng=1
XN6 PHI X_N Y_N VSS sg13_hv_nmos m=1 w=1.0u l={l_nmos} ng=1
XP1 Y Y_N PHI VDD sg13_hv_pmos m=1 w=1.5u l={l_pmos} ng=1
XP2 Y_N Y PHI VDD sg13_hv_pmos m=1 w=1.5u l={l_pmos} ng=1
XN7 Y Y_N VSS VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
XN8 Y_N Y VSS VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
.ends probe_buf_iso

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* six-slot three-phase clock
VPHI1 PHI1 0 PULSE(0 {vdd} 0 {slot} {slot} {2*slot} {period})
VPHI2 PHI2 0 PULSE(0 {vdd} {2*slot} {slot} {slot} {2*slot} {period})
VPHI3 PHI3 0 PULSE(0 {vdd} {4*slot} {slot} {slot} {2*slot} {period})

* ideal '1010' input timed as a PHI3 stage
VIN IN 0 PULSE(0 {vdd} {4*slot} {slot} {slot} {2*slot} {2*period})
VIN_N IN_N 0 PULSE(0 {vdd} {4*slot+period} {slot} {slot} {2*slot} {2*period})

* three-stage chain with the last stage loaded
XS1 IN IN_N Y1 Y1_N PHI1 VDD VSS probe_buf_iso
XS2 Y1 Y1_N Y2 Y2_N PHI2 VDD VSS probe_buf_iso
XS3 Y2 Y2_N Y3 Y3_N PHI3 VDD VSS probe_buf_iso
CY3 Y3 0 20f
CY3_N Y3_N 0 20f

* threshold device, N5 as it meets Y at the phase peak
XVT VT_D VT_G VDD 0 sg13_hv_nmos m=1 w=1.0u l={l_nmos} ng=1
VVT_D VT_D 0 {vdd+0.05}
VVT_G VT_G 0 0

.control
set num_threads=1
set rndseed=1

* threshold at source vdd, body 0, by 100 nA x W/L
let gate_start = supply + 0.2
let gate_stop = supply + 2.2
dc VVT_G $&gate_start $&gate_stop 1m
let drain_current = -i(vvt_d)
meas dc gate_vt when drain_current=222.2n
let vtn = gate_vt - supply
set vtn_text = "$&vtn"

* run 13 cycles and keep the last five
let step = clock_period/1000
let t_stop = 13*clock_period
let t_keep = 8*clock_period
tran $&step $&t_stop $&t_keep $&step
let vtn_v = $vtn_text
print vtn_v

* peaks of stage 2 gate nodes
let x_peak_v = vecmax(v(xs2.x))
let x_n_peak_v = vecmax(v(xs2.x_n))
print x_peak_v x_n_peak_v

* bootstrap margin over vdd + vtn
let x_low_v = (x_peak_v + x_n_peak_v - abs(x_peak_v - x_n_peak_v))/2
let x_margin_v = x_low_v - (supply + vtn_v)
print x_margin_v

* terminal voltages of every stage 2 device
let stress = vector(36)
let n1_vgd_v = vecmax(abs(v(y1)-v(xs2.xi)))
let n1_vgs_v = vecmax(abs(v(y1)-v(y1)))
let n1_vds_v = vecmax(abs(v(xs2.xi)-v(y1)))
let stress[0] = n1_vgd_v
let stress[1] = n1_vgs_v
let stress[2] = n1_vds_v
print n1_vgd_v n1_vgs_v n1_vds_v
let n2_vgd_v = vecmax(abs(v(y1_n)-v(xs2.xi)))
let n2_vgs_v = vecmax(abs(v(y1_n)-v(y1)))
let n2_vds_v = vecmax(abs(v(xs2.xi)-v(y1)))
let stress[3] = n2_vgd_v
let stress[4] = n2_vgs_v
let stress[5] = n2_vds_v
print n2_vgd_v n2_vgs_v n2_vds_v
let n3_vgd_v = vecmax(abs(v(y1_n)-v(xs2.xi_n)))
let n3_vgs_v = vecmax(abs(v(y1_n)-v(y1_n)))
let n3_vds_v = vecmax(abs(v(xs2.xi_n)-v(y1_n)))
let stress[6] = n3_vgd_v
let stress[7] = n3_vgs_v
let stress[8] = n3_vds_v
print n3_vgd_v n3_vgs_v n3_vds_v
let n4_vgd_v = vecmax(abs(v(y1)-v(xs2.xi_n)))
let n4_vgs_v = vecmax(abs(v(y1)-v(y1_n)))
let n4_vds_v = vecmax(abs(v(xs2.xi_n)-v(y1_n)))
let stress[9] = n4_vgd_v
let stress[10] = n4_vgs_v
let stress[11] = n4_vds_v
print n4_vgd_v n4_vgs_v n4_vds_v
let n9_vgd_v = vecmax(abs(v(vdd)-v(xs2.x)))
let n9_vgs_v = vecmax(abs(v(vdd)-v(xs2.xi)))
let n9_vds_v = vecmax(abs(v(xs2.x)-v(xs2.xi)))
let stress[12] = n9_vgd_v
let stress[13] = n9_vgs_v
let stress[14] = n9_vds_v
print n9_vgd_v n9_vgs_v n9_vds_v
let n10_vgd_v = vecmax(abs(v(vdd)-v(xs2.x_n)))
let n10_vgs_v = vecmax(abs(v(vdd)-v(xs2.xi_n)))
let n10_vds_v = vecmax(abs(v(xs2.x_n)-v(xs2.xi_n)))
let stress[15] = n10_vgd_v
let stress[16] = n10_vgs_v
let stress[17] = n10_vds_v
print n10_vgd_v n10_vgs_v n10_vds_v
let n5_vgd_v = vecmax(abs(v(xs2.x)-v(phi2)))
let n5_vgs_v = vecmax(abs(v(xs2.x)-v(y2)))
let n5_vds_v = vecmax(abs(v(phi2)-v(y2)))
let stress[18] = n5_vgd_v
let stress[19] = n5_vgs_v
let stress[20] = n5_vds_v
print n5_vgd_v n5_vgs_v n5_vds_v
let n6_vgd_v = vecmax(abs(v(xs2.x_n)-v(phi2)))
let n6_vgs_v = vecmax(abs(v(xs2.x_n)-v(y2_n)))
let n6_vds_v = vecmax(abs(v(phi2)-v(y2_n)))
let stress[21] = n6_vgd_v
let stress[22] = n6_vgs_v
let stress[23] = n6_vds_v
print n6_vgd_v n6_vgs_v n6_vds_v
let p1_vgd_v = vecmax(abs(v(y2_n)-v(y2)))
let p1_vgs_v = vecmax(abs(v(y2_n)-v(phi2)))
let p1_vds_v = vecmax(abs(v(y2)-v(phi2)))
let stress[24] = p1_vgd_v
let stress[25] = p1_vgs_v
let stress[26] = p1_vds_v
print p1_vgd_v p1_vgs_v p1_vds_v
let p2_vgd_v = vecmax(abs(v(y2)-v(y2_n)))
let p2_vgs_v = vecmax(abs(v(y2)-v(phi2)))
let p2_vds_v = vecmax(abs(v(y2_n)-v(phi2)))
let stress[27] = p2_vgd_v
let stress[28] = p2_vgs_v
let stress[29] = p2_vds_v
print p2_vgd_v p2_vgs_v p2_vds_v
let n7_vgd_v = vecmax(abs(v(y2_n)-v(y2)))
let n7_vgs_v = vecmax(abs(v(y2_n)-v(vss)))
let n7_vds_v = vecmax(abs(v(y2)-v(vss)))
let stress[30] = n7_vgd_v
let stress[31] = n7_vgs_v
let stress[32] = n7_vds_v
print n7_vgd_v n7_vgs_v n7_vds_v
let n8_vgd_v = vecmax(abs(v(y2)-v(y2_n)))
let n8_vgs_v = vecmax(abs(v(y2)-v(vss)))
let n8_vds_v = vecmax(abs(v(y2_n)-v(vss)))
let stress[33] = n8_vgd_v
let stress[34] = n8_vgs_v
let stress[35] = n8_vds_v
print n8_vgd_v n8_vgs_v n8_vds_v
let stress_v = vecmax(stress)
print stress_v

* stage 3 rails per evaluation window, Y3 high in odd cycles
let high_min = supply
let low_max = 0
let cycle = 8
while cycle < 12
  let t0 = (cycle + 4/6)*clock_period
  let t1 = t0 + clock_period
  if cycle % 2 = 1
    meas tran rail_high max v(y3) from=$&t0 to=$&t1
    meas tran rail_low max v(y3_n) from=$&t0 to=$&t1
  else
    meas tran rail_high max v(y3_n) from=$&t0 to=$&t1
    meas tran rail_low max v(y3) from=$&t0 to=$&t1
  end
  if rail_high < high_min
    let high_min = rail_high
  end
  if rail_low > low_max
    let low_max = rail_low
  end
  let cycle = cycle + 1
end
let swing_frac = high_min/supply
let low_frac = low_max/supply
print swing_frac low_frac
.endc
.end
