* CPAL_BUF three-stage chain
.param period=10n
.csparam clock_period={period}
.csparam supply={vdd}
.include $ROOT/benches/phases.inc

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

* threshold device: N5 as it meets Y at the phase's peak
XVT VT_D VT_G VDD 0 sg13_hv_nmos m=1 w=1.0u l=0.45u ng=1
VVT_D VT_D 0 {vdd+0.05}
VVT_G VT_G 0 0

.control
set num_threads=1

* find VTN by 100 nA x W/L with the source at vdd and the body at 0
let gate_start = supply + 0.2
let gate_stop = supply + 2.2
dc VVT_G $&gate_start $&gate_stop 1m
let drain_current = -i(vvt_d)
meas dc gate_vt when drain_current=222.2n
let vtn = gate_vt - supply
set vtn_text = "$&vtn"

* run 13 cycles and keep the last nine
let step = clock_period/1000
let t_stop = 13*clock_period
let t_keep = 4*clock_period
tran $&step $&t_stop $&t_keep $&step
let vtn_v = $vtn_text
print vtn_v

* bootstrap margin: the lesser peak of stage 2's X and X_N over vdd + vtn
let x_peak_v = vecmax(v(xs2.x))
let x_n_peak_v = vecmax(v(xs2.x_n))
let x_low_v = (x_peak_v + x_n_peak_v - abs(x_peak_v - x_n_peak_v))/2
let x_margin_v = x_low_v - (supply + vtn_v)
print x_peak_v x_n_peak_v x_margin_v

* largest |VGD|, |VGS| or |VDS| of each stage 2 device, and the gate and channel parts
let stress = vector(36)
let stress[0] = vecmax(abs(v(y1) - v(xs2.xi)))
let stress[1] = vecmax(abs(v(y1) - v(y1)))
let stress[2] = vecmax(abs(v(xs2.xi) - v(y1)))
let n1_gate_v = vecmax(stress[0,1])
let n1_vds_v = stress[2]
let n1_stress_v = vecmax(stress[0,2])
let stress[3] = vecmax(abs(v(y1_n) - v(xs2.xi)))
let stress[4] = vecmax(abs(v(y1_n) - v(y1)))
let stress[5] = vecmax(abs(v(xs2.xi) - v(y1)))
let n2_gate_v = vecmax(stress[3,4])
let n2_vds_v = stress[5]
let n2_stress_v = vecmax(stress[3,5])
let stress[6] = vecmax(abs(v(y1_n) - v(xs2.xin)))
let stress[7] = vecmax(abs(v(y1_n) - v(y1_n)))
let stress[8] = vecmax(abs(v(xs2.xin) - v(y1_n)))
let n3_gate_v = vecmax(stress[6,7])
let n3_vds_v = stress[8]
let n3_stress_v = vecmax(stress[6,8])
let stress[9] = vecmax(abs(v(y1) - v(xs2.xin)))
let stress[10] = vecmax(abs(v(y1) - v(y1_n)))
let stress[11] = vecmax(abs(v(xs2.xin) - v(y1_n)))
let n4_gate_v = vecmax(stress[9,10])
let n4_vds_v = stress[11]
let n4_stress_v = vecmax(stress[9,11])
let stress[12] = vecmax(abs(v(vdd) - v(xs2.x)))
let stress[13] = vecmax(abs(v(vdd) - v(xs2.xi)))
let stress[14] = vecmax(abs(v(xs2.x) - v(xs2.xi)))
let n9_gate_v = vecmax(stress[12,13])
let n9_vds_v = stress[14]
let n9_stress_v = vecmax(stress[12,14])
let stress[15] = vecmax(abs(v(vdd) - v(xs2.x_n)))
let stress[16] = vecmax(abs(v(vdd) - v(xs2.xin)))
let stress[17] = vecmax(abs(v(xs2.x_n) - v(xs2.xin)))
let n10_gate_v = vecmax(stress[15,16])
let n10_vds_v = stress[17]
let n10_stress_v = vecmax(stress[15,17])
let stress[18] = vecmax(abs(v(xs2.x) - v(y2)))
let stress[19] = vecmax(abs(v(xs2.x) - v(phi2)))
let stress[20] = vecmax(abs(v(y2) - v(phi2)))
let n5_gate_v = vecmax(stress[18,19])
let n5_vds_v = stress[20]
let n5_stress_v = vecmax(stress[18,20])
let stress[21] = vecmax(abs(v(xs2.x_n) - v(y2_n)))
let stress[22] = vecmax(abs(v(xs2.x_n) - v(phi2)))
let stress[23] = vecmax(abs(v(y2_n) - v(phi2)))
let n6_gate_v = vecmax(stress[21,22])
let n6_vds_v = stress[23]
let n6_stress_v = vecmax(stress[21,23])
let stress[24] = vecmax(abs(v(y2_n) - v(y2)))
let stress[25] = vecmax(abs(v(y2_n) - v(phi2)))
let stress[26] = vecmax(abs(v(y2) - v(phi2)))
let p1_gate_v = vecmax(stress[24,25])
let p1_vds_v = stress[26]
let p1_stress_v = vecmax(stress[24,26])
let stress[27] = vecmax(abs(v(y2) - v(y2_n)))
let stress[28] = vecmax(abs(v(y2) - v(phi2)))
let stress[29] = vecmax(abs(v(y2_n) - v(phi2)))
let p2_gate_v = vecmax(stress[27,28])
let p2_vds_v = stress[29]
let p2_stress_v = vecmax(stress[27,29])
let stress[30] = vecmax(abs(v(y2_n) - v(y2)))
let stress[31] = vecmax(abs(v(y2_n) - v(vss)))
let stress[32] = vecmax(abs(v(y2) - v(vss)))
let n7_gate_v = vecmax(stress[30,31])
let n7_vds_v = stress[32]
let n7_stress_v = vecmax(stress[30,32])
let stress[33] = vecmax(abs(v(y2) - v(y2_n)))
let stress[34] = vecmax(abs(v(y2) - v(vss)))
let stress[35] = vecmax(abs(v(y2_n) - v(vss)))
let n8_gate_v = vecmax(stress[33,34])
let n8_vds_v = stress[35]
let n8_stress_v = vecmax(stress[33,35])
print n1_stress_v n2_stress_v n3_stress_v n4_stress_v n9_stress_v n10_stress_v
print n1_gate_v n2_gate_v n3_gate_v n4_gate_v n9_gate_v n10_gate_v
print n1_vds_v n2_vds_v n3_vds_v n4_vds_v n9_vds_v n10_vds_v
print n5_stress_v n6_stress_v p1_stress_v p2_stress_v n7_stress_v n8_stress_v
print n5_gate_v n6_gate_v p1_gate_v p2_gate_v n7_gate_v n8_gate_v
print n5_vds_v n6_vds_v p1_vds_v p2_vds_v n7_vds_v n8_vds_v
let stress_v = vecmax(stress)
print stress_v

* stage 3 rails in each evaluation window; Y3 carries 1 in odd cycles.
* The high level is the least the high rail holds from the sampling instant
* to the end of PHI3's hold, the low level the most the other rail reaches
* over the whole window. The first slot of the hold is left out of the high
* level because the output still settles there, a slot later than PHI.
let slot = clock_period/6
let high_min = 2*supply
let low_max = -supply
let pattern_errors = 0
let cycle = 4
while cycle lt 12
  let t_start = cycle*clock_period + 4*slot
  let t_end = t_start + clock_period
  let t_sample = cycle*clock_period + 6*slot
  let t_fall = cycle*clock_period + 7*slot
  meas tran y_peak max v(y3) from=$&t_start to=$&t_end
  meas tran y_n_peak max v(y3_n) from=$&t_start to=$&t_end
  meas tran y_hold min v(y3) from=$&t_sample to=$&t_fall
  meas tran y_n_hold min v(y3_n) from=$&t_sample to=$&t_fall
  meas tran y_sample find v(y3) at=$&t_sample
  meas tran y_n_sample find v(y3_n) at=$&t_sample
  if cycle % 2 eq 1
    let rail_high = y_hold
    let rail_low = y_n_peak
    let good = (y_sample gt supply/2) and (y_n_sample lt supply/2)
  else
    let rail_high = y_n_hold
    let rail_low = y_peak
    let good = (y_n_sample gt supply/2) and (y_sample lt supply/2)
  end
  if not good
    let pattern_errors = pattern_errors + 1
  end
  if cycle ge 8
    if rail_high lt high_min
      let high_min = rail_high
    end
    if rail_low gt low_max
      let low_max = rail_low
    end
  end
  let cycle = cycle + 1
end
let swing_frac = high_min/supply
let low_frac = low_max/supply
print swing_frac low_frac pattern_errors

* energy drawn from the three phases over four whole cycles
let phase_power = -(v(phi1)*i(v.xclk.vphi1) + v(phi2)*i(v.xclk.vphi2) + v(phi3)*i(v.xclk.vphi3))
let t_from = 8*clock_period
let t_to = 12*clock_period
meas tran phase_energy integ phase_power from=$&t_from to=$&t_to
let energy_fj = phase_energy/4*1e15
print energy_fj
.endc
.end
