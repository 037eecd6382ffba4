* CPAL_BUF energy probe, phase energy split by stage and device
.param vdd=3.3
.param period=10n
.param slot={period/6}
.param l_nmos=0.45u l_pmos=0.40u
.csparam clock_period={period}
.csparam supply={vdd}
.lib cornerMOShv.lib mos_tt
.temp 25

* buffer with N9 and N10 between the pass pairs and X, X_N, every terminal sensed
.subckt buf_iso A A_N Y Y_N PHI VDD VSS params: n9_w=0.5u
VN1D XI n1_d 0
VN1G A n1_g 0
VN1S A n1_s 0
XN1 n1_d n1_g n1_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN2D XI n2_d 0
VN2G A_N n2_g 0
VN2S A n2_s 0
XN2 n2_d n2_g n2_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN3D XIN n3_d 0
VN3G A_N n3_g 0
VN3S A_N n3_s 0
XN3 n3_d n3_g n3_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN4D XIN n4_d 0
VN4G A n4_g 0
VN4S A_N n4_s 0
XN4 n4_d n4_g n4_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN9D X n9_d 0
VN9G VDD n9_g 0
VN9S XI n9_s 0
XN9 n9_d n9_g n9_s VSS sg13_hv_nmos m=1 w={n9_w} l={l_nmos} ng=1
VN10D X_N n10_d 0
VN10G VDD n10_g 0
VN10S XIN n10_s 0
XN10 n10_d n10_g n10_s VSS sg13_hv_nmos m=1 w={n9_w} l={l_nmos} ng=1
VN5D Y n5_d 0
VN5G X n5_g 0
VN5S PHI n5_s 0
XN5 n5_d n5_g n5_s VSS sg13_hv_nmos m=1 w=1.0u l={l_nmos} ng=1
VN6D Y_N n6_d 0
VN6G X_N n6_g 0
VN6S PHI n6_s 0
XN6 n6_d n6_g n6_s VSS sg13_hv_nmos m=1 w=1.0u l={l_nmos} ng=1
VP1D Y p1_d 0
VP1G Y_N p1_g 0
VP1S PHI p1_s 0
VP1B VDD p1_b 0
XP1 p1_d p1_g p1_s p1_b sg13_hv_pmos m=1 w=1.5u l={l_pmos} ng=1
VP2D Y_N p2_d 0
VP2G Y p2_g 0
VP2S PHI p2_s 0
VP2B VDD p2_b 0
XP2 p2_d p2_g p2_s p2_b sg13_hv_pmos m=1 w=1.5u l={l_pmos} ng=1
VN7D Y n7_d 0
VN7G Y_N n7_g 0
VN7S VSS n7_s 0
XN7 n7_d n7_g n7_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN8D Y_N n8_d 0
VN8G Y n8_g 0
VN8S VSS n8_s 0
XN8 n8_d n8_g n8_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
.ends buf_iso

* the plan's buffer without N9 and N10
.subckt buf_plain A A_N Y Y_N PHI VDD VSS
VN1D X n1_d 0
VN1G A n1_g 0
VN1S A n1_s 0
XN1 n1_d n1_g n1_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN2D X n2_d 0
VN2G A_N n2_g 0
VN2S A n2_s 0
XN2 n2_d n2_g n2_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN3D X_N n3_d 0
VN3G A_N n3_g 0
VN3S A_N n3_s 0
XN3 n3_d n3_g n3_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN4D X_N n4_d 0
VN4G A n4_g 0
VN4S A_N n4_s 0
XN4 n4_d n4_g n4_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN5D Y n5_d 0
VN5G X n5_g 0
VN5S PHI n5_s 0
XN5 n5_d n5_g n5_s VSS sg13_hv_nmos m=1 w=1.0u l={l_nmos} ng=1
VN6D Y_N n6_d 0
VN6G X_N n6_g 0
VN6S PHI n6_s 0
XN6 n6_d n6_g n6_s VSS sg13_hv_nmos m=1 w=1.0u l={l_nmos} ng=1
VP1D Y p1_d 0
VP1G Y_N p1_g 0
VP1S PHI p1_s 0
VP1B VDD p1_b 0
XP1 p1_d p1_g p1_s p1_b sg13_hv_pmos m=1 w=1.5u l={l_pmos} ng=1
VP2D Y_N p2_d 0
VP2G Y p2_g 0
VP2S PHI p2_s 0
VP2B VDD p2_b 0
XP2 p2_d p2_g p2_s p2_b sg13_hv_pmos m=1 w=1.5u l={l_pmos} ng=1
VN7D Y n7_d 0
VN7G Y_N n7_g 0
VN7S VSS n7_s 0
XN7 n7_d n7_g n7_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
VN8D Y_N n8_d 0
VN8G Y n8_g 0
VN8S VSS n8_s 0
XN8 n8_d n8_g n8_s VSS sg13_hv_nmos m=1 w=0.5u l={l_nmos} ng=1
.ends buf_plain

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

* chain c0: no N9 or N10
Vc0P1 PHI1 c0_phi1 0
Vc0P2 PHI2 c0_phi2 0
Vc0P3 PHI3 c0_phi3 0
Vc0DD VDD c0_vdd 0
Vc0A2 c0_y1 c0_a2 0
Vc0A2N c0_y1_n c0_a2_n 0
Xc0S1 IN IN_N c0_y1 c0_y1_n c0_phi1 c0_vdd VSS buf_plain
Xc0S2 c0_a2 c0_a2_n c0_y2 c0_y2_n c0_phi2 c0_vdd VSS buf_plain
Xc0S3 c0_y2 c0_y2_n c0_y3 c0_y3_n c0_phi3 c0_vdd VSS buf_plain
Cc0Y3 c0_y3 0 20f
Cc0Y3N c0_y3_n 0 20f

* chain c3: N9 and N10 at 0.3u
Vc3P1 PHI1 c3_phi1 0
Vc3P2 PHI2 c3_phi2 0
Vc3P3 PHI3 c3_phi3 0
Vc3DD VDD c3_vdd 0
Vc3A2 c3_y1 c3_a2 0
Vc3A2N c3_y1_n c3_a2_n 0
Xc3S1 IN IN_N c3_y1 c3_y1_n c3_phi1 c3_vdd VSS buf_iso n9_w=0.3u
Xc3S2 c3_a2 c3_a2_n c3_y2 c3_y2_n c3_phi2 c3_vdd VSS buf_iso n9_w=0.3u
Xc3S3 c3_y2 c3_y2_n c3_y3 c3_y3_n c3_phi3 c3_vdd VSS buf_iso n9_w=0.3u
Cc3Y3 c3_y3 0 20f
Cc3Y3N c3_y3_n 0 20f

* chain c4: N9 and N10 at 0.4u
Vc4P1 PHI1 c4_phi1 0
Vc4P2 PHI2 c4_phi2 0
Vc4P3 PHI3 c4_phi3 0
Vc4DD VDD c4_vdd 0
Vc4A2 c4_y1 c4_a2 0
Vc4A2N c4_y1_n c4_a2_n 0
Xc4S1 IN IN_N c4_y1 c4_y1_n c4_phi1 c4_vdd VSS buf_iso n9_w=0.4u
Xc4S2 c4_a2 c4_a2_n c4_y2 c4_y2_n c4_phi2 c4_vdd VSS buf_iso n9_w=0.4u
Xc4S3 c4_y2 c4_y2_n c4_y3 c4_y3_n c4_phi3 c4_vdd VSS buf_iso n9_w=0.4u
Cc4Y3 c4_y3 0 20f
Cc4Y3N c4_y3_n 0 20f

* chain c5: N9 and N10 at 0.5u
Vc5P1 PHI1 c5_phi1 0
Vc5P2 PHI2 c5_phi2 0
Vc5P3 PHI3 c5_phi3 0
Vc5DD VDD c5_vdd 0
Vc5A2 c5_y1 c5_a2 0
Vc5A2N c5_y1_n c5_a2_n 0
Xc5S1 IN IN_N c5_y1 c5_y1_n c5_phi1 c5_vdd VSS buf_iso n9_w=0.5u
Xc5S2 c5_a2 c5_a2_n c5_y2 c5_y2_n c5_phi2 c5_vdd VSS buf_iso n9_w=0.5u
Xc5S3 c5_y2 c5_y2_n c5_y3 c5_y3_n c5_phi3 c5_vdd VSS buf_iso n9_w=0.5u
Cc5Y3 c5_y3 0 20f
Cc5Y3N c5_y3_n 0 20f

.control
set num_threads=1
set rndseed=1

* run 13 cycles and keep the last five
let step = clock_period/1000
let t_stop = 13*clock_period
let t_keep = 8*clock_period
tran $&step $&t_stop $&t_keep $&step
let t_from = 8*clock_period
let t_to = 12*clock_period

* chain c0: phase and supply energy per cycle, fJ
let p_c0_phi1 = v(phi1)*i(vc0p1)
meas tran e_c0_phi1 integ p_c0_phi1 from=$&t_from to=$&t_to
let p_c0_phi1_out = (p_c0_phi1 + abs(p_c0_phi1))/2
meas tran e_c0_phi1_out integ p_c0_phi1_out from=$&t_from to=$&t_to
let p_c0_phi2 = v(phi2)*i(vc0p2)
meas tran e_c0_phi2 integ p_c0_phi2 from=$&t_from to=$&t_to
let p_c0_phi2_out = (p_c0_phi2 + abs(p_c0_phi2))/2
meas tran e_c0_phi2_out integ p_c0_phi2_out from=$&t_from to=$&t_to
let p_c0_phi3 = v(phi3)*i(vc0p3)
meas tran e_c0_phi3 integ p_c0_phi3 from=$&t_from to=$&t_to
let p_c0_phi3_out = (p_c0_phi3 + abs(p_c0_phi3))/2
meas tran e_c0_phi3_out integ p_c0_phi3_out from=$&t_from to=$&t_to
let p_c0_vdd = v(vdd)*i(vc0dd)
meas tran e_c0_vdd integ p_c0_vdd from=$&t_from to=$&t_to
let c0_phi1_fj = e_c0_phi1/4*1e15
let c0_phi2_fj = e_c0_phi2/4*1e15
let c0_phi3_fj = e_c0_phi3/4*1e15
let c0_phases_fj = c0_phi1_fj + c0_phi2_fj + c0_phi3_fj
let c0_phi1_drawn_fj = e_c0_phi1_out/4*1e15
let c0_phi1_returned_fj = c0_phi1_drawn_fj - c0_phi1_fj
let c0_phi2_drawn_fj = e_c0_phi2_out/4*1e15
let c0_phi2_returned_fj = c0_phi2_drawn_fj - c0_phi2_fj
let c0_vdd_fj = e_c0_vdd/4*1e15
print c0_phi1_fj c0_phi2_fj c0_phi3_fj c0_phases_fj c0_vdd_fj
print c0_phi1_drawn_fj c0_phi1_returned_fj c0_phi2_drawn_fj c0_phi2_returned_fj

* chain c0: energy that stage 1 hands to stage 2's inputs
let p_c0_in2 = v(c0_y1)*i(vc0a2) + v(c0_y1_n)*i(vc0a2n)
meas tran e_c0_in2 integ p_c0_in2 from=$&t_from to=$&t_to
let c0_in2_fj = e_c0_in2/4*1e15
let q_c0_in2 = (i(vc0a2) + abs(i(vc0a2)) + i(vc0a2n) + abs(i(vc0a2n)))/2
meas tran c_c0_in2 integ q_c0_in2 from=$&t_from to=$&t_to
let c0_in2_fc = c_c0_in2/4*1e15
print c0_in2_fj c0_in2_fc

* chain c0: energy absorbed by each stage 1 device, fJ per cycle
let p_xc0s1_n1 = v(xc0s1.n1_d)*i(v.xc0s1.vn1d) + v(xc0s1.n1_g)*i(v.xc0s1.vn1g) + v(xc0s1.n1_s)*i(v.xc0s1.vn1s)
meas tran e_xc0s1_n1 integ p_xc0s1_n1 from=$&t_from to=$&t_to
let c0_s1_n1_fj = e_xc0s1_n1/4*1e15
let p_xc0s1_n2 = v(xc0s1.n2_d)*i(v.xc0s1.vn2d) + v(xc0s1.n2_g)*i(v.xc0s1.vn2g) + v(xc0s1.n2_s)*i(v.xc0s1.vn2s)
meas tran e_xc0s1_n2 integ p_xc0s1_n2 from=$&t_from to=$&t_to
let c0_s1_n2_fj = e_xc0s1_n2/4*1e15
let p_xc0s1_n3 = v(xc0s1.n3_d)*i(v.xc0s1.vn3d) + v(xc0s1.n3_g)*i(v.xc0s1.vn3g) + v(xc0s1.n3_s)*i(v.xc0s1.vn3s)
meas tran e_xc0s1_n3 integ p_xc0s1_n3 from=$&t_from to=$&t_to
let c0_s1_n3_fj = e_xc0s1_n3/4*1e15
let p_xc0s1_n4 = v(xc0s1.n4_d)*i(v.xc0s1.vn4d) + v(xc0s1.n4_g)*i(v.xc0s1.vn4g) + v(xc0s1.n4_s)*i(v.xc0s1.vn4s)
meas tran e_xc0s1_n4 integ p_xc0s1_n4 from=$&t_from to=$&t_to
let c0_s1_n4_fj = e_xc0s1_n4/4*1e15
let p_xc0s1_n5 = v(xc0s1.n5_d)*i(v.xc0s1.vn5d) + v(xc0s1.n5_g)*i(v.xc0s1.vn5g) + v(xc0s1.n5_s)*i(v.xc0s1.vn5s)
meas tran e_xc0s1_n5 integ p_xc0s1_n5 from=$&t_from to=$&t_to
let c0_s1_n5_fj = e_xc0s1_n5/4*1e15
let p_xc0s1_n6 = v(xc0s1.n6_d)*i(v.xc0s1.vn6d) + v(xc0s1.n6_g)*i(v.xc0s1.vn6g) + v(xc0s1.n6_s)*i(v.xc0s1.vn6s)
meas tran e_xc0s1_n6 integ p_xc0s1_n6 from=$&t_from to=$&t_to
let c0_s1_n6_fj = e_xc0s1_n6/4*1e15
let p_xc0s1_p1 = v(xc0s1.p1_d)*i(v.xc0s1.vp1d) + v(xc0s1.p1_g)*i(v.xc0s1.vp1g) + v(xc0s1.p1_s)*i(v.xc0s1.vp1s) + v(xc0s1.p1_b)*i(v.xc0s1.vp1b)
meas tran e_xc0s1_p1 integ p_xc0s1_p1 from=$&t_from to=$&t_to
let c0_s1_p1_fj = e_xc0s1_p1/4*1e15
let p_xc0s1_p2 = v(xc0s1.p2_d)*i(v.xc0s1.vp2d) + v(xc0s1.p2_g)*i(v.xc0s1.vp2g) + v(xc0s1.p2_s)*i(v.xc0s1.vp2s) + v(xc0s1.p2_b)*i(v.xc0s1.vp2b)
meas tran e_xc0s1_p2 integ p_xc0s1_p2 from=$&t_from to=$&t_to
let c0_s1_p2_fj = e_xc0s1_p2/4*1e15
let p_xc0s1_n7 = v(xc0s1.n7_d)*i(v.xc0s1.vn7d) + v(xc0s1.n7_g)*i(v.xc0s1.vn7g)
meas tran e_xc0s1_n7 integ p_xc0s1_n7 from=$&t_from to=$&t_to
let c0_s1_n7_fj = e_xc0s1_n7/4*1e15
let p_xc0s1_n8 = v(xc0s1.n8_d)*i(v.xc0s1.vn8d) + v(xc0s1.n8_g)*i(v.xc0s1.vn8g)
meas tran e_xc0s1_n8 integ p_xc0s1_n8 from=$&t_from to=$&t_to
let c0_s1_n8_fj = e_xc0s1_n8/4*1e15
print c0_s1_n1_fj c0_s1_n2_fj c0_s1_n3_fj c0_s1_n4_fj c0_s1_n5_fj c0_s1_n6_fj
print c0_s1_p1_fj c0_s1_p2_fj c0_s1_n7_fj c0_s1_n8_fj

* chain c0: energy absorbed by each stage 2 device, fJ per cycle
let p_xc0s2_n1 = v(xc0s2.n1_d)*i(v.xc0s2.vn1d) + v(xc0s2.n1_g)*i(v.xc0s2.vn1g) + v(xc0s2.n1_s)*i(v.xc0s2.vn1s)
meas tran e_xc0s2_n1 integ p_xc0s2_n1 from=$&t_from to=$&t_to
let c0_s2_n1_fj = e_xc0s2_n1/4*1e15
let p_xc0s2_n2 = v(xc0s2.n2_d)*i(v.xc0s2.vn2d) + v(xc0s2.n2_g)*i(v.xc0s2.vn2g) + v(xc0s2.n2_s)*i(v.xc0s2.vn2s)
meas tran e_xc0s2_n2 integ p_xc0s2_n2 from=$&t_from to=$&t_to
let c0_s2_n2_fj = e_xc0s2_n2/4*1e15
let p_xc0s2_n3 = v(xc0s2.n3_d)*i(v.xc0s2.vn3d) + v(xc0s2.n3_g)*i(v.xc0s2.vn3g) + v(xc0s2.n3_s)*i(v.xc0s2.vn3s)
meas tran e_xc0s2_n3 integ p_xc0s2_n3 from=$&t_from to=$&t_to
let c0_s2_n3_fj = e_xc0s2_n3/4*1e15
let p_xc0s2_n4 = v(xc0s2.n4_d)*i(v.xc0s2.vn4d) + v(xc0s2.n4_g)*i(v.xc0s2.vn4g) + v(xc0s2.n4_s)*i(v.xc0s2.vn4s)
meas tran e_xc0s2_n4 integ p_xc0s2_n4 from=$&t_from to=$&t_to
let c0_s2_n4_fj = e_xc0s2_n4/4*1e15
let p_xc0s2_n5 = v(xc0s2.n5_d)*i(v.xc0s2.vn5d) + v(xc0s2.n5_g)*i(v.xc0s2.vn5g) + v(xc0s2.n5_s)*i(v.xc0s2.vn5s)
meas tran e_xc0s2_n5 integ p_xc0s2_n5 from=$&t_from to=$&t_to
let c0_s2_n5_fj = e_xc0s2_n5/4*1e15
let p_xc0s2_n6 = v(xc0s2.n6_d)*i(v.xc0s2.vn6d) + v(xc0s2.n6_g)*i(v.xc0s2.vn6g) + v(xc0s2.n6_s)*i(v.xc0s2.vn6s)
meas tran e_xc0s2_n6 integ p_xc0s2_n6 from=$&t_from to=$&t_to
let c0_s2_n6_fj = e_xc0s2_n6/4*1e15
let p_xc0s2_p1 = v(xc0s2.p1_d)*i(v.xc0s2.vp1d) + v(xc0s2.p1_g)*i(v.xc0s2.vp1g) + v(xc0s2.p1_s)*i(v.xc0s2.vp1s) + v(xc0s2.p1_b)*i(v.xc0s2.vp1b)
meas tran e_xc0s2_p1 integ p_xc0s2_p1 from=$&t_from to=$&t_to
let c0_s2_p1_fj = e_xc0s2_p1/4*1e15
let p_xc0s2_p2 = v(xc0s2.p2_d)*i(v.xc0s2.vp2d) + v(xc0s2.p2_g)*i(v.xc0s2.vp2g) + v(xc0s2.p2_s)*i(v.xc0s2.vp2s) + v(xc0s2.p2_b)*i(v.xc0s2.vp2b)
meas tran e_xc0s2_p2 integ p_xc0s2_p2 from=$&t_from to=$&t_to
let c0_s2_p2_fj = e_xc0s2_p2/4*1e15
let p_xc0s2_n7 = v(xc0s2.n7_d)*i(v.xc0s2.vn7d) + v(xc0s2.n7_g)*i(v.xc0s2.vn7g)
meas tran e_xc0s2_n7 integ p_xc0s2_n7 from=$&t_from to=$&t_to
let c0_s2_n7_fj = e_xc0s2_n7/4*1e15
let p_xc0s2_n8 = v(xc0s2.n8_d)*i(v.xc0s2.vn8d) + v(xc0s2.n8_g)*i(v.xc0s2.vn8g)
meas tran e_xc0s2_n8 integ p_xc0s2_n8 from=$&t_from to=$&t_to
let c0_s2_n8_fj = e_xc0s2_n8/4*1e15
print c0_s2_n1_fj c0_s2_n2_fj c0_s2_n3_fj c0_s2_n4_fj c0_s2_n5_fj c0_s2_n6_fj
print c0_s2_p1_fj c0_s2_p2_fj c0_s2_n7_fj c0_s2_n8_fj

* chain c0: charge through the pass pairs into X, X_N
let q_c0_x = (-i(v.xc0s2.vn1d) + abs(i(v.xc0s2.vn1d)) - i(v.xc0s2.vn2d) + abs(i(v.xc0s2.vn2d)) - i(v.xc0s2.vn3d) + abs(i(v.xc0s2.vn3d)) - i(v.xc0s2.vn4d) + abs(i(v.xc0s2.vn4d)))/2
meas tran c_c0_x integ q_c0_x from=$&t_from to=$&t_to
let c0_x_fc = c_c0_x/4*1e15
let i_c0_xi = -(i(v.xc0s2.vn1d) + i(v.xc0s2.vn2d))
let i_c0_xin = -(i(v.xc0s2.vn3d) + i(v.xc0s2.vn4d))
let q_c0_xi = (i_c0_xi + abs(i_c0_xi) + i_c0_xin + abs(i_c0_xin))/2
meas tran c_c0_xi integ q_c0_xi from=$&t_from to=$&t_to
let c0_pass_in_fc = c_c0_xi/4*1e15
let q_c0_xi_dump = (abs(i_c0_xi) - i_c0_xi + abs(i_c0_xin) - i_c0_xin)/2
meas tran c_c0_xi_dump integ q_c0_xi_dump from=$&t_from to=$&t_to
let c0_pass_dump_fc = c_c0_xi_dump/4*1e15
let x_c0_peak_v = vecmax(v(xc0s2.x))
let x_c0_low_v = vecmin(v(xc0s2.x))
print c0_x_fc c0_pass_in_fc c0_pass_dump_fc x_c0_peak_v x_c0_low_v

* chain c3: phase and supply energy per cycle, fJ
let p_c3_phi1 = v(phi1)*i(vc3p1)
meas tran e_c3_phi1 integ p_c3_phi1 from=$&t_from to=$&t_to
let p_c3_phi1_out = (p_c3_phi1 + abs(p_c3_phi1))/2
meas tran e_c3_phi1_out integ p_c3_phi1_out from=$&t_from to=$&t_to
let p_c3_phi2 = v(phi2)*i(vc3p2)
meas tran e_c3_phi2 integ p_c3_phi2 from=$&t_from to=$&t_to
let p_c3_phi2_out = (p_c3_phi2 + abs(p_c3_phi2))/2
meas tran e_c3_phi2_out integ p_c3_phi2_out from=$&t_from to=$&t_to
let p_c3_phi3 = v(phi3)*i(vc3p3)
meas tran e_c3_phi3 integ p_c3_phi3 from=$&t_from to=$&t_to
let p_c3_phi3_out = (p_c3_phi3 + abs(p_c3_phi3))/2
meas tran e_c3_phi3_out integ p_c3_phi3_out from=$&t_from to=$&t_to
let p_c3_vdd = v(vdd)*i(vc3dd)
meas tran e_c3_vdd integ p_c3_vdd from=$&t_from to=$&t_to
let c3_phi1_fj = e_c3_phi1/4*1e15
let c3_phi2_fj = e_c3_phi2/4*1e15
let c3_phi3_fj = e_c3_phi3/4*1e15
let c3_phases_fj = c3_phi1_fj + c3_phi2_fj + c3_phi3_fj
let c3_phi1_drawn_fj = e_c3_phi1_out/4*1e15
let c3_phi1_returned_fj = c3_phi1_drawn_fj - c3_phi1_fj
let c3_phi2_drawn_fj = e_c3_phi2_out/4*1e15
let c3_phi2_returned_fj = c3_phi2_drawn_fj - c3_phi2_fj
let c3_vdd_fj = e_c3_vdd/4*1e15
print c3_phi1_fj c3_phi2_fj c3_phi3_fj c3_phases_fj c3_vdd_fj
print c3_phi1_drawn_fj c3_phi1_returned_fj c3_phi2_drawn_fj c3_phi2_returned_fj

* chain c3: energy that stage 1 hands to stage 2's inputs
let p_c3_in2 = v(c3_y1)*i(vc3a2) + v(c3_y1_n)*i(vc3a2n)
meas tran e_c3_in2 integ p_c3_in2 from=$&t_from to=$&t_to
let c3_in2_fj = e_c3_in2/4*1e15
let q_c3_in2 = (i(vc3a2) + abs(i(vc3a2)) + i(vc3a2n) + abs(i(vc3a2n)))/2
meas tran c_c3_in2 integ q_c3_in2 from=$&t_from to=$&t_to
let c3_in2_fc = c_c3_in2/4*1e15
print c3_in2_fj c3_in2_fc

* chain c3: energy absorbed by each stage 1 device, fJ per cycle
let p_xc3s1_n1 = v(xc3s1.n1_d)*i(v.xc3s1.vn1d) + v(xc3s1.n1_g)*i(v.xc3s1.vn1g) + v(xc3s1.n1_s)*i(v.xc3s1.vn1s)
meas tran e_xc3s1_n1 integ p_xc3s1_n1 from=$&t_from to=$&t_to
let c3_s1_n1_fj = e_xc3s1_n1/4*1e15
let p_xc3s1_n2 = v(xc3s1.n2_d)*i(v.xc3s1.vn2d) + v(xc3s1.n2_g)*i(v.xc3s1.vn2g) + v(xc3s1.n2_s)*i(v.xc3s1.vn2s)
meas tran e_xc3s1_n2 integ p_xc3s1_n2 from=$&t_from to=$&t_to
let c3_s1_n2_fj = e_xc3s1_n2/4*1e15
let p_xc3s1_n3 = v(xc3s1.n3_d)*i(v.xc3s1.vn3d) + v(xc3s1.n3_g)*i(v.xc3s1.vn3g) + v(xc3s1.n3_s)*i(v.xc3s1.vn3s)
meas tran e_xc3s1_n3 integ p_xc3s1_n3 from=$&t_from to=$&t_to
let c3_s1_n3_fj = e_xc3s1_n3/4*1e15
let p_xc3s1_n4 = v(xc3s1.n4_d)*i(v.xc3s1.vn4d) + v(xc3s1.n4_g)*i(v.xc3s1.vn4g) + v(xc3s1.n4_s)*i(v.xc3s1.vn4s)
meas tran e_xc3s1_n4 integ p_xc3s1_n4 from=$&t_from to=$&t_to
let c3_s1_n4_fj = e_xc3s1_n4/4*1e15
let p_xc3s1_n9 = v(xc3s1.n9_d)*i(v.xc3s1.vn9d) + v(xc3s1.n9_g)*i(v.xc3s1.vn9g) + v(xc3s1.n9_s)*i(v.xc3s1.vn9s)
meas tran e_xc3s1_n9 integ p_xc3s1_n9 from=$&t_from to=$&t_to
let c3_s1_n9_fj = e_xc3s1_n9/4*1e15
let p_xc3s1_n10 = v(xc3s1.n10_d)*i(v.xc3s1.vn10d) + v(xc3s1.n10_g)*i(v.xc3s1.vn10g) + v(xc3s1.n10_s)*i(v.xc3s1.vn10s)
meas tran e_xc3s1_n10 integ p_xc3s1_n10 from=$&t_from to=$&t_to
let c3_s1_n10_fj = e_xc3s1_n10/4*1e15
let p_xc3s1_n5 = v(xc3s1.n5_d)*i(v.xc3s1.vn5d) + v(xc3s1.n5_g)*i(v.xc3s1.vn5g) + v(xc3s1.n5_s)*i(v.xc3s1.vn5s)
meas tran e_xc3s1_n5 integ p_xc3s1_n5 from=$&t_from to=$&t_to
let c3_s1_n5_fj = e_xc3s1_n5/4*1e15
let p_xc3s1_n6 = v(xc3s1.n6_d)*i(v.xc3s1.vn6d) + v(xc3s1.n6_g)*i(v.xc3s1.vn6g) + v(xc3s1.n6_s)*i(v.xc3s1.vn6s)
meas tran e_xc3s1_n6 integ p_xc3s1_n6 from=$&t_from to=$&t_to
let c3_s1_n6_fj = e_xc3s1_n6/4*1e15
let p_xc3s1_p1 = v(xc3s1.p1_d)*i(v.xc3s1.vp1d) + v(xc3s1.p1_g)*i(v.xc3s1.vp1g) + v(xc3s1.p1_s)*i(v.xc3s1.vp1s) + v(xc3s1.p1_b)*i(v.xc3s1.vp1b)
meas tran e_xc3s1_p1 integ p_xc3s1_p1 from=$&t_from to=$&t_to
let c3_s1_p1_fj = e_xc3s1_p1/4*1e15
let p_xc3s1_p2 = v(xc3s1.p2_d)*i(v.xc3s1.vp2d) + v(xc3s1.p2_g)*i(v.xc3s1.vp2g) + v(xc3s1.p2_s)*i(v.xc3s1.vp2s) + v(xc3s1.p2_b)*i(v.xc3s1.vp2b)
meas tran e_xc3s1_p2 integ p_xc3s1_p2 from=$&t_from to=$&t_to
let c3_s1_p2_fj = e_xc3s1_p2/4*1e15
let p_xc3s1_n7 = v(xc3s1.n7_d)*i(v.xc3s1.vn7d) + v(xc3s1.n7_g)*i(v.xc3s1.vn7g)
meas tran e_xc3s1_n7 integ p_xc3s1_n7 from=$&t_from to=$&t_to
let c3_s1_n7_fj = e_xc3s1_n7/4*1e15
let p_xc3s1_n8 = v(xc3s1.n8_d)*i(v.xc3s1.vn8d) + v(xc3s1.n8_g)*i(v.xc3s1.vn8g)
meas tran e_xc3s1_n8 integ p_xc3s1_n8 from=$&t_from to=$&t_to
let c3_s1_n8_fj = e_xc3s1_n8/4*1e15
print c3_s1_n1_fj c3_s1_n2_fj c3_s1_n3_fj c3_s1_n4_fj c3_s1_n9_fj c3_s1_n10_fj
print c3_s1_n5_fj c3_s1_n6_fj c3_s1_p1_fj c3_s1_p2_fj c3_s1_n7_fj c3_s1_n8_fj

* chain c3: energy absorbed by each stage 2 device, fJ per cycle
let p_xc3s2_n1 = v(xc3s2.n1_d)*i(v.xc3s2.vn1d) + v(xc3s2.n1_g)*i(v.xc3s2.vn1g) + v(xc3s2.n1_s)*i(v.xc3s2.vn1s)
meas tran e_xc3s2_n1 integ p_xc3s2_n1 from=$&t_from to=$&t_to
let c3_s2_n1_fj = e_xc3s2_n1/4*1e15
let p_xc3s2_n2 = v(xc3s2.n2_d)*i(v.xc3s2.vn2d) + v(xc3s2.n2_g)*i(v.xc3s2.vn2g) + v(xc3s2.n2_s)*i(v.xc3s2.vn2s)
meas tran e_xc3s2_n2 integ p_xc3s2_n2 from=$&t_from to=$&t_to
let c3_s2_n2_fj = e_xc3s2_n2/4*1e15
let p_xc3s2_n3 = v(xc3s2.n3_d)*i(v.xc3s2.vn3d) + v(xc3s2.n3_g)*i(v.xc3s2.vn3g) + v(xc3s2.n3_s)*i(v.xc3s2.vn3s)
meas tran e_xc3s2_n3 integ p_xc3s2_n3 from=$&t_from to=$&t_to
let c3_s2_n3_fj = e_xc3s2_n3/4*1e15
let p_xc3s2_n4 = v(xc3s2.n4_d)*i(v.xc3s2.vn4d) + v(xc3s2.n4_g)*i(v.xc3s2.vn4g) + v(xc3s2.n4_s)*i(v.xc3s2.vn4s)
meas tran e_xc3s2_n4 integ p_xc3s2_n4 from=$&t_from to=$&t_to
let c3_s2_n4_fj = e_xc3s2_n4/4*1e15
let p_xc3s2_n9 = v(xc3s2.n9_d)*i(v.xc3s2.vn9d) + v(xc3s2.n9_g)*i(v.xc3s2.vn9g) + v(xc3s2.n9_s)*i(v.xc3s2.vn9s)
meas tran e_xc3s2_n9 integ p_xc3s2_n9 from=$&t_from to=$&t_to
let c3_s2_n9_fj = e_xc3s2_n9/4*1e15
let p_xc3s2_n10 = v(xc3s2.n10_d)*i(v.xc3s2.vn10d) + v(xc3s2.n10_g)*i(v.xc3s2.vn10g) + v(xc3s2.n10_s)*i(v.xc3s2.vn10s)
meas tran e_xc3s2_n10 integ p_xc3s2_n10 from=$&t_from to=$&t_to
let c3_s2_n10_fj = e_xc3s2_n10/4*1e15
let p_xc3s2_n5 = v(xc3s2.n5_d)*i(v.xc3s2.vn5d) + v(xc3s2.n5_g)*i(v.xc3s2.vn5g) + v(xc3s2.n5_s)*i(v.xc3s2.vn5s)
meas tran e_xc3s2_n5 integ p_xc3s2_n5 from=$&t_from to=$&t_to
let c3_s2_n5_fj = e_xc3s2_n5/4*1e15
let p_xc3s2_n6 = v(xc3s2.n6_d)*i(v.xc3s2.vn6d) + v(xc3s2.n6_g)*i(v.xc3s2.vn6g) + v(xc3s2.n6_s)*i(v.xc3s2.vn6s)
meas tran e_xc3s2_n6 integ p_xc3s2_n6 from=$&t_from to=$&t_to
let c3_s2_n6_fj = e_xc3s2_n6/4*1e15
let p_xc3s2_p1 = v(xc3s2.p1_d)*i(v.xc3s2.vp1d) + v(xc3s2.p1_g)*i(v.xc3s2.vp1g) + v(xc3s2.p1_s)*i(v.xc3s2.vp1s) + v(xc3s2.p1_b)*i(v.xc3s2.vp1b)
meas tran e_xc3s2_p1 integ p_xc3s2_p1 from=$&t_from to=$&t_to
let c3_s2_p1_fj = e_xc3s2_p1/4*1e15
let p_xc3s2_p2 = v(xc3s2.p2_d)*i(v.xc3s2.vp2d) + v(xc3s2.p2_g)*i(v.xc3s2.vp2g) + v(xc3s2.p2_s)*i(v.xc3s2.vp2s) + v(xc3s2.p2_b)*i(v.xc3s2.vp2b)
meas tran e_xc3s2_p2 integ p_xc3s2_p2 from=$&t_from to=$&t_to
let c3_s2_p2_fj = e_xc3s2_p2/4*1e15
let p_xc3s2_n7 = v(xc3s2.n7_d)*i(v.xc3s2.vn7d) + v(xc3s2.n7_g)*i(v.xc3s2.vn7g)
meas tran e_xc3s2_n7 integ p_xc3s2_n7 from=$&t_from to=$&t_to
let c3_s2_n7_fj = e_xc3s2_n7/4*1e15
let p_xc3s2_n8 = v(xc3s2.n8_d)*i(v.xc3s2.vn8d) + v(xc3s2.n8_g)*i(v.xc3s2.vn8g)
meas tran e_xc3s2_n8 integ p_xc3s2_n8 from=$&t_from to=$&t_to
let c3_s2_n8_fj = e_xc3s2_n8/4*1e15
print c3_s2_n1_fj c3_s2_n2_fj c3_s2_n3_fj c3_s2_n4_fj c3_s2_n9_fj c3_s2_n10_fj
print c3_s2_n5_fj c3_s2_n6_fj c3_s2_p1_fj c3_s2_p2_fj c3_s2_n7_fj c3_s2_n8_fj

* chain c3: N9 and N10 gate energy from VDD and charge through them into X, X_N
let p_c3_iso_gate = v(xc3s2.n9_g)*i(v.xc3s2.vn9g) + v(xc3s2.n10_g)*i(v.xc3s2.vn10g)
meas tran e_c3_iso_gate integ p_c3_iso_gate from=$&t_from to=$&t_to
let c3_iso_gate_fj = e_c3_iso_gate/4*1e15
let q_c3_x = (-i(v.xc3s2.vn9d) + abs(i(v.xc3s2.vn9d)) - i(v.xc3s2.vn10d) + abs(i(v.xc3s2.vn10d)))/2
meas tran c_c3_x integ q_c3_x from=$&t_from to=$&t_to
let c3_x_fc = c_c3_x/4*1e15
let p_c3_x = -v(xc3s2.n9_d)*i(v.xc3s2.vn9d) - v(xc3s2.n10_d)*i(v.xc3s2.vn10d)
meas tran e_c3_x integ p_c3_x from=$&t_from to=$&t_to
let c3_x_fj = e_c3_x/4*1e15
let q_c3_x_back = (i(v.xc3s2.vn9d) + abs(i(v.xc3s2.vn9d)) + i(v.xc3s2.vn10d) + abs(i(v.xc3s2.vn10d)))/2
meas tran c_c3_x_back integ q_c3_x_back from=$&t_from to=$&t_to
let c3_x_back_fc = c_c3_x_back/4*1e15
let i_c3_xi = -(i(v.xc3s2.vn1d) + i(v.xc3s2.vn2d))
let i_c3_xin = -(i(v.xc3s2.vn3d) + i(v.xc3s2.vn4d))
let q_c3_xi = (i_c3_xi + abs(i_c3_xi) + i_c3_xin + abs(i_c3_xin))/2
meas tran c_c3_xi integ q_c3_xi from=$&t_from to=$&t_to
let c3_pass_in_fc = c_c3_xi/4*1e15
let q_c3_xi_dump = (abs(i_c3_xi) - i_c3_xi + abs(i_c3_xin) - i_c3_xin)/2
meas tran c_c3_xi_dump integ q_c3_xi_dump from=$&t_from to=$&t_to
let c3_pass_dump_fc = c_c3_xi_dump/4*1e15
print c3_x_back_fc c3_pass_in_fc c3_pass_dump_fc
let x_c3_peak_v = vecmax(v(xc3s2.x))
let x_c3_low_v = vecmin(v(xc3s2.x))
let xi_c3_peak_v = vecmax(v(xc3s2.xi))
let xi_c3_low_v = vecmin(v(xc3s2.xi))
print c3_iso_gate_fj c3_x_fc c3_x_fj x_c3_peak_v x_c3_low_v xi_c3_peak_v xi_c3_low_v

* chain c4: phase and supply energy per cycle, fJ
let p_c4_phi1 = v(phi1)*i(vc4p1)
meas tran e_c4_phi1 integ p_c4_phi1 from=$&t_from to=$&t_to
let p_c4_phi1_out = (p_c4_phi1 + abs(p_c4_phi1))/2
meas tran e_c4_phi1_out integ p_c4_phi1_out from=$&t_from to=$&t_to
let p_c4_phi2 = v(phi2)*i(vc4p2)
meas tran e_c4_phi2 integ p_c4_phi2 from=$&t_from to=$&t_to
let p_c4_phi2_out = (p_c4_phi2 + abs(p_c4_phi2))/2
meas tran e_c4_phi2_out integ p_c4_phi2_out from=$&t_from to=$&t_to
let p_c4_phi3 = v(phi3)*i(vc4p3)
meas tran e_c4_phi3 integ p_c4_phi3 from=$&t_from to=$&t_to
let p_c4_phi3_out = (p_c4_phi3 + abs(p_c4_phi3))/2
meas tran e_c4_phi3_out integ p_c4_phi3_out from=$&t_from to=$&t_to
let p_c4_vdd = v(vdd)*i(vc4dd)
meas tran e_c4_vdd integ p_c4_vdd from=$&t_from to=$&t_to
let c4_phi1_fj = e_c4_phi1/4*1e15
let c4_phi2_fj = e_c4_phi2/4*1e15
let c4_phi3_fj = e_c4_phi3/4*1e15
let c4_phases_fj = c4_phi1_fj + c4_phi2_fj + c4_phi3_fj
let c4_phi1_drawn_fj = e_c4_phi1_out/4*1e15
let c4_phi1_returned_fj = c4_phi1_drawn_fj - c4_phi1_fj
let c4_phi2_drawn_fj = e_c4_phi2_out/4*1e15
let c4_phi2_returned_fj = c4_phi2_drawn_fj - c4_phi2_fj
let c4_vdd_fj = e_c4_vdd/4*1e15
print c4_phi1_fj c4_phi2_fj c4_phi3_fj c4_phases_fj c4_vdd_fj
print c4_phi1_drawn_fj c4_phi1_returned_fj c4_phi2_drawn_fj c4_phi2_returned_fj

* chain c4: energy that stage 1 hands to stage 2's inputs
let p_c4_in2 = v(c4_y1)*i(vc4a2) + v(c4_y1_n)*i(vc4a2n)
meas tran e_c4_in2 integ p_c4_in2 from=$&t_from to=$&t_to
let c4_in2_fj = e_c4_in2/4*1e15
let q_c4_in2 = (i(vc4a2) + abs(i(vc4a2)) + i(vc4a2n) + abs(i(vc4a2n)))/2
meas tran c_c4_in2 integ q_c4_in2 from=$&t_from to=$&t_to
let c4_in2_fc = c_c4_in2/4*1e15
print c4_in2_fj c4_in2_fc

* chain c4: energy absorbed by each stage 1 device, fJ per cycle
let p_xc4s1_n1 = v(xc4s1.n1_d)*i(v.xc4s1.vn1d) + v(xc4s1.n1_g)*i(v.xc4s1.vn1g) + v(xc4s1.n1_s)*i(v.xc4s1.vn1s)
meas tran e_xc4s1_n1 integ p_xc4s1_n1 from=$&t_from to=$&t_to
let c4_s1_n1_fj = e_xc4s1_n1/4*1e15
let p_xc4s1_n2 = v(xc4s1.n2_d)*i(v.xc4s1.vn2d) + v(xc4s1.n2_g)*i(v.xc4s1.vn2g) + v(xc4s1.n2_s)*i(v.xc4s1.vn2s)
meas tran e_xc4s1_n2 integ p_xc4s1_n2 from=$&t_from to=$&t_to
let c4_s1_n2_fj = e_xc4s1_n2/4*1e15
let p_xc4s1_n3 = v(xc4s1.n3_d)*i(v.xc4s1.vn3d) + v(xc4s1.n3_g)*i(v.xc4s1.vn3g) + v(xc4s1.n3_s)*i(v.xc4s1.vn3s)
meas tran e_xc4s1_n3 integ p_xc4s1_n3 from=$&t_from to=$&t_to
let c4_s1_n3_fj = e_xc4s1_n3/4*1e15
let p_xc4s1_n4 = v(xc4s1.n4_d)*i(v.xc4s1.vn4d) + v(xc4s1.n4_g)*i(v.xc4s1.vn4g) + v(xc4s1.n4_s)*i(v.xc4s1.vn4s)
meas tran e_xc4s1_n4 integ p_xc4s1_n4 from=$&t_from to=$&t_to
let c4_s1_n4_fj = e_xc4s1_n4/4*1e15
let p_xc4s1_n9 = v(xc4s1.n9_d)*i(v.xc4s1.vn9d) + v(xc4s1.n9_g)*i(v.xc4s1.vn9g) + v(xc4s1.n9_s)*i(v.xc4s1.vn9s)
meas tran e_xc4s1_n9 integ p_xc4s1_n9 from=$&t_from to=$&t_to
let c4_s1_n9_fj = e_xc4s1_n9/4*1e15
let p_xc4s1_n10 = v(xc4s1.n10_d)*i(v.xc4s1.vn10d) + v(xc4s1.n10_g)*i(v.xc4s1.vn10g) + v(xc4s1.n10_s)*i(v.xc4s1.vn10s)
meas tran e_xc4s1_n10 integ p_xc4s1_n10 from=$&t_from to=$&t_to
let c4_s1_n10_fj = e_xc4s1_n10/4*1e15
let p_xc4s1_n5 = v(xc4s1.n5_d)*i(v.xc4s1.vn5d) + v(xc4s1.n5_g)*i(v.xc4s1.vn5g) + v(xc4s1.n5_s)*i(v.xc4s1.vn5s)
meas tran e_xc4s1_n5 integ p_xc4s1_n5 from=$&t_from to=$&t_to
let c4_s1_n5_fj = e_xc4s1_n5/4*1e15
let p_xc4s1_n6 = v(xc4s1.n6_d)*i(v.xc4s1.vn6d) + v(xc4s1.n6_g)*i(v.xc4s1.vn6g) + v(xc4s1.n6_s)*i(v.xc4s1.vn6s)
meas tran e_xc4s1_n6 integ p_xc4s1_n6 from=$&t_from to=$&t_to
let c4_s1_n6_fj = e_xc4s1_n6/4*1e15
let p_xc4s1_p1 = v(xc4s1.p1_d)*i(v.xc4s1.vp1d) + v(xc4s1.p1_g)*i(v.xc4s1.vp1g) + v(xc4s1.p1_s)*i(v.xc4s1.vp1s) + v(xc4s1.p1_b)*i(v.xc4s1.vp1b)
meas tran e_xc4s1_p1 integ p_xc4s1_p1 from=$&t_from to=$&t_to
let c4_s1_p1_fj = e_xc4s1_p1/4*1e15
let p_xc4s1_p2 = v(xc4s1.p2_d)*i(v.xc4s1.vp2d) + v(xc4s1.p2_g)*i(v.xc4s1.vp2g) + v(xc4s1.p2_s)*i(v.xc4s1.vp2s) + v(xc4s1.p2_b)*i(v.xc4s1.vp2b)
meas tran e_xc4s1_p2 integ p_xc4s1_p2 from=$&t_from to=$&t_to
let c4_s1_p2_fj = e_xc4s1_p2/4*1e15
let p_xc4s1_n7 = v(xc4s1.n7_d)*i(v.xc4s1.vn7d) + v(xc4s1.n7_g)*i(v.xc4s1.vn7g)
meas tran e_xc4s1_n7 integ p_xc4s1_n7 from=$&t_from to=$&t_to
let c4_s1_n7_fj = e_xc4s1_n7/4*1e15
let p_xc4s1_n8 = v(xc4s1.n8_d)*i(v.xc4s1.vn8d) + v(xc4s1.n8_g)*i(v.xc4s1.vn8g)
meas tran e_xc4s1_n8 integ p_xc4s1_n8 from=$&t_from to=$&t_to
let c4_s1_n8_fj = e_xc4s1_n8/4*1e15
print c4_s1_n1_fj c4_s1_n2_fj c4_s1_n3_fj c4_s1_n4_fj c4_s1_n9_fj c4_s1_n10_fj
print c4_s1_n5_fj c4_s1_n6_fj c4_s1_p1_fj c4_s1_p2_fj c4_s1_n7_fj c4_s1_n8_fj

* chain c4: energy absorbed by each stage 2 device, fJ per cycle
let p_xc4s2_n1 = v(xc4s2.n1_d)*i(v.xc4s2.vn1d) + v(xc4s2.n1_g)*i(v.xc4s2.vn1g) + v(xc4s2.n1_s)*i(v.xc4s2.vn1s)
meas tran e_xc4s2_n1 integ p_xc4s2_n1 from=$&t_from to=$&t_to
let c4_s2_n1_fj = e_xc4s2_n1/4*1e15
let p_xc4s2_n2 = v(xc4s2.n2_d)*i(v.xc4s2.vn2d) + v(xc4s2.n2_g)*i(v.xc4s2.vn2g) + v(xc4s2.n2_s)*i(v.xc4s2.vn2s)
meas tran e_xc4s2_n2 integ p_xc4s2_n2 from=$&t_from to=$&t_to
let c4_s2_n2_fj = e_xc4s2_n2/4*1e15
let p_xc4s2_n3 = v(xc4s2.n3_d)*i(v.xc4s2.vn3d) + v(xc4s2.n3_g)*i(v.xc4s2.vn3g) + v(xc4s2.n3_s)*i(v.xc4s2.vn3s)
meas tran e_xc4s2_n3 integ p_xc4s2_n3 from=$&t_from to=$&t_to
let c4_s2_n3_fj = e_xc4s2_n3/4*1e15
let p_xc4s2_n4 = v(xc4s2.n4_d)*i(v.xc4s2.vn4d) + v(xc4s2.n4_g)*i(v.xc4s2.vn4g) + v(xc4s2.n4_s)*i(v.xc4s2.vn4s)
meas tran e_xc4s2_n4 integ p_xc4s2_n4 from=$&t_from to=$&t_to
let c4_s2_n4_fj = e_xc4s2_n4/4*1e15
let p_xc4s2_n9 = v(xc4s2.n9_d)*i(v.xc4s2.vn9d) + v(xc4s2.n9_g)*i(v.xc4s2.vn9g) + v(xc4s2.n9_s)*i(v.xc4s2.vn9s)
meas tran e_xc4s2_n9 integ p_xc4s2_n9 from=$&t_from to=$&t_to
let c4_s2_n9_fj = e_xc4s2_n9/4*1e15
let p_xc4s2_n10 = v(xc4s2.n10_d)*i(v.xc4s2.vn10d) + v(xc4s2.n10_g)*i(v.xc4s2.vn10g) + v(xc4s2.n10_s)*i(v.xc4s2.vn10s)
meas tran e_xc4s2_n10 integ p_xc4s2_n10 from=$&t_from to=$&t_to
let c4_s2_n10_fj = e_xc4s2_n10/4*1e15
let p_xc4s2_n5 = v(xc4s2.n5_d)*i(v.xc4s2.vn5d) + v(xc4s2.n5_g)*i(v.xc4s2.vn5g) + v(xc4s2.n5_s)*i(v.xc4s2.vn5s)
meas tran e_xc4s2_n5 integ p_xc4s2_n5 from=$&t_from to=$&t_to
let c4_s2_n5_fj = e_xc4s2_n5/4*1e15
let p_xc4s2_n6 = v(xc4s2.n6_d)*i(v.xc4s2.vn6d) + v(xc4s2.n6_g)*i(v.xc4s2.vn6g) + v(xc4s2.n6_s)*i(v.xc4s2.vn6s)
meas tran e_xc4s2_n6 integ p_xc4s2_n6 from=$&t_from to=$&t_to
let c4_s2_n6_fj = e_xc4s2_n6/4*1e15
let p_xc4s2_p1 = v(xc4s2.p1_d)*i(v.xc4s2.vp1d) + v(xc4s2.p1_g)*i(v.xc4s2.vp1g) + v(xc4s2.p1_s)*i(v.xc4s2.vp1s) + v(xc4s2.p1_b)*i(v.xc4s2.vp1b)
meas tran e_xc4s2_p1 integ p_xc4s2_p1 from=$&t_from to=$&t_to
let c4_s2_p1_fj = e_xc4s2_p1/4*1e15
let p_xc4s2_p2 = v(xc4s2.p2_d)*i(v.xc4s2.vp2d) + v(xc4s2.p2_g)*i(v.xc4s2.vp2g) + v(xc4s2.p2_s)*i(v.xc4s2.vp2s) + v(xc4s2.p2_b)*i(v.xc4s2.vp2b)
meas tran e_xc4s2_p2 integ p_xc4s2_p2 from=$&t_from to=$&t_to
let c4_s2_p2_fj = e_xc4s2_p2/4*1e15
let p_xc4s2_n7 = v(xc4s2.n7_d)*i(v.xc4s2.vn7d) + v(xc4s2.n7_g)*i(v.xc4s2.vn7g)
meas tran e_xc4s2_n7 integ p_xc4s2_n7 from=$&t_from to=$&t_to
let c4_s2_n7_fj = e_xc4s2_n7/4*1e15
let p_xc4s2_n8 = v(xc4s2.n8_d)*i(v.xc4s2.vn8d) + v(xc4s2.n8_g)*i(v.xc4s2.vn8g)
meas tran e_xc4s2_n8 integ p_xc4s2_n8 from=$&t_from to=$&t_to
let c4_s2_n8_fj = e_xc4s2_n8/4*1e15
print c4_s2_n1_fj c4_s2_n2_fj c4_s2_n3_fj c4_s2_n4_fj c4_s2_n9_fj c4_s2_n10_fj
print c4_s2_n5_fj c4_s2_n6_fj c4_s2_p1_fj c4_s2_p2_fj c4_s2_n7_fj c4_s2_n8_fj

* chain c4: N9 and N10 gate energy from VDD and charge through them into X, X_N
let p_c4_iso_gate = v(xc4s2.n9_g)*i(v.xc4s2.vn9g) + v(xc4s2.n10_g)*i(v.xc4s2.vn10g)
meas tran e_c4_iso_gate integ p_c4_iso_gate from=$&t_from to=$&t_to
let c4_iso_gate_fj = e_c4_iso_gate/4*1e15
let q_c4_x = (-i(v.xc4s2.vn9d) + abs(i(v.xc4s2.vn9d)) - i(v.xc4s2.vn10d) + abs(i(v.xc4s2.vn10d)))/2
meas tran c_c4_x integ q_c4_x from=$&t_from to=$&t_to
let c4_x_fc = c_c4_x/4*1e15
let p_c4_x = -v(xc4s2.n9_d)*i(v.xc4s2.vn9d) - v(xc4s2.n10_d)*i(v.xc4s2.vn10d)
meas tran e_c4_x integ p_c4_x from=$&t_from to=$&t_to
let c4_x_fj = e_c4_x/4*1e15
let q_c4_x_back = (i(v.xc4s2.vn9d) + abs(i(v.xc4s2.vn9d)) + i(v.xc4s2.vn10d) + abs(i(v.xc4s2.vn10d)))/2
meas tran c_c4_x_back integ q_c4_x_back from=$&t_from to=$&t_to
let c4_x_back_fc = c_c4_x_back/4*1e15
let i_c4_xi = -(i(v.xc4s2.vn1d) + i(v.xc4s2.vn2d))
let i_c4_xin = -(i(v.xc4s2.vn3d) + i(v.xc4s2.vn4d))
let q_c4_xi = (i_c4_xi + abs(i_c4_xi) + i_c4_xin + abs(i_c4_xin))/2
meas tran c_c4_xi integ q_c4_xi from=$&t_from to=$&t_to
let c4_pass_in_fc = c_c4_xi/4*1e15
let q_c4_xi_dump = (abs(i_c4_xi) - i_c4_xi + abs(i_c4_xin) - i_c4_xin)/2
meas tran c_c4_xi_dump integ q_c4_xi_dump from=$&t_from to=$&t_to
let c4_pass_dump_fc = c_c4_xi_dump/4*1e15
print c4_x_back_fc c4_pass_in_fc c4_pass_dump_fc
let x_c4_peak_v = vecmax(v(xc4s2.x))
let x_c4_low_v = vecmin(v(xc4s2.x))
let xi_c4_peak_v = vecmax(v(xc4s2.xi))
let xi_c4_low_v = vecmin(v(xc4s2.xi))
print c4_iso_gate_fj c4_x_fc c4_x_fj x_c4_peak_v x_c4_low_v xi_c4_peak_v xi_c4_low_v

* chain c5: phase and supply energy per cycle, fJ
let p_c5_phi1 = v(phi1)*i(vc5p1)
meas tran e_c5_phi1 integ p_c5_phi1 from=$&t_from to=$&t_to
let p_c5_phi1_out = (p_c5_phi1 + abs(p_c5_phi1))/2
meas tran e_c5_phi1_out integ p_c5_phi1_out from=$&t_from to=$&t_to
let p_c5_phi2 = v(phi2)*i(vc5p2)
meas tran e_c5_phi2 integ p_c5_phi2 from=$&t_from to=$&t_to
let p_c5_phi2_out = (p_c5_phi2 + abs(p_c5_phi2))/2
meas tran e_c5_phi2_out integ p_c5_phi2_out from=$&t_from to=$&t_to
let p_c5_phi3 = v(phi3)*i(vc5p3)
meas tran e_c5_phi3 integ p_c5_phi3 from=$&t_from to=$&t_to
let p_c5_phi3_out = (p_c5_phi3 + abs(p_c5_phi3))/2
meas tran e_c5_phi3_out integ p_c5_phi3_out from=$&t_from to=$&t_to
let p_c5_vdd = v(vdd)*i(vc5dd)
meas tran e_c5_vdd integ p_c5_vdd from=$&t_from to=$&t_to
let c5_phi1_fj = e_c5_phi1/4*1e15
let c5_phi2_fj = e_c5_phi2/4*1e15
let c5_phi3_fj = e_c5_phi3/4*1e15
let c5_phases_fj = c5_phi1_fj + c5_phi2_fj + c5_phi3_fj
let c5_phi1_drawn_fj = e_c5_phi1_out/4*1e15
let c5_phi1_returned_fj = c5_phi1_drawn_fj - c5_phi1_fj
let c5_phi2_drawn_fj = e_c5_phi2_out/4*1e15
let c5_phi2_returned_fj = c5_phi2_drawn_fj - c5_phi2_fj
let c5_vdd_fj = e_c5_vdd/4*1e15
print c5_phi1_fj c5_phi2_fj c5_phi3_fj c5_phases_fj c5_vdd_fj
print c5_phi1_drawn_fj c5_phi1_returned_fj c5_phi2_drawn_fj c5_phi2_returned_fj

* chain c5: energy that stage 1 hands to stage 2's inputs
let p_c5_in2 = v(c5_y1)*i(vc5a2) + v(c5_y1_n)*i(vc5a2n)
meas tran e_c5_in2 integ p_c5_in2 from=$&t_from to=$&t_to
let c5_in2_fj = e_c5_in2/4*1e15
let q_c5_in2 = (i(vc5a2) + abs(i(vc5a2)) + i(vc5a2n) + abs(i(vc5a2n)))/2
meas tran c_c5_in2 integ q_c5_in2 from=$&t_from to=$&t_to
let c5_in2_fc = c_c5_in2/4*1e15
print c5_in2_fj c5_in2_fc

* chain c5: energy absorbed by each stage 1 device, fJ per cycle
let p_xc5s1_n1 = v(xc5s1.n1_d)*i(v.xc5s1.vn1d) + v(xc5s1.n1_g)*i(v.xc5s1.vn1g) + v(xc5s1.n1_s)*i(v.xc5s1.vn1s)
meas tran e_xc5s1_n1 integ p_xc5s1_n1 from=$&t_from to=$&t_to
let c5_s1_n1_fj = e_xc5s1_n1/4*1e15
let p_xc5s1_n2 = v(xc5s1.n2_d)*i(v.xc5s1.vn2d) + v(xc5s1.n2_g)*i(v.xc5s1.vn2g) + v(xc5s1.n2_s)*i(v.xc5s1.vn2s)
meas tran e_xc5s1_n2 integ p_xc5s1_n2 from=$&t_from to=$&t_to
let c5_s1_n2_fj = e_xc5s1_n2/4*1e15
let p_xc5s1_n3 = v(xc5s1.n3_d)*i(v.xc5s1.vn3d) + v(xc5s1.n3_g)*i(v.xc5s1.vn3g) + v(xc5s1.n3_s)*i(v.xc5s1.vn3s)
meas tran e_xc5s1_n3 integ p_xc5s1_n3 from=$&t_from to=$&t_to
let c5_s1_n3_fj = e_xc5s1_n3/4*1e15
let p_xc5s1_n4 = v(xc5s1.n4_d)*i(v.xc5s1.vn4d) + v(xc5s1.n4_g)*i(v.xc5s1.vn4g) + v(xc5s1.n4_s)*i(v.xc5s1.vn4s)
meas tran e_xc5s1_n4 integ p_xc5s1_n4 from=$&t_from to=$&t_to
let c5_s1_n4_fj = e_xc5s1_n4/4*1e15
let p_xc5s1_n9 = v(xc5s1.n9_d)*i(v.xc5s1.vn9d) + v(xc5s1.n9_g)*i(v.xc5s1.vn9g) + v(xc5s1.n9_s)*i(v.xc5s1.vn9s)
meas tran e_xc5s1_n9 integ p_xc5s1_n9 from=$&t_from to=$&t_to
let c5_s1_n9_fj = e_xc5s1_n9/4*1e15
let p_xc5s1_n10 = v(xc5s1.n10_d)*i(v.xc5s1.vn10d) + v(xc5s1.n10_g)*i(v.xc5s1.vn10g) + v(xc5s1.n10_s)*i(v.xc5s1.vn10s)
meas tran e_xc5s1_n10 integ p_xc5s1_n10 from=$&t_from to=$&t_to
let c5_s1_n10_fj = e_xc5s1_n10/4*1e15
let p_xc5s1_n5 = v(xc5s1.n5_d)*i(v.xc5s1.vn5d) + v(xc5s1.n5_g)*i(v.xc5s1.vn5g) + v(xc5s1.n5_s)*i(v.xc5s1.vn5s)
meas tran e_xc5s1_n5 integ p_xc5s1_n5 from=$&t_from to=$&t_to
let c5_s1_n5_fj = e_xc5s1_n5/4*1e15
let p_xc5s1_n6 = v(xc5s1.n6_d)*i(v.xc5s1.vn6d) + v(xc5s1.n6_g)*i(v.xc5s1.vn6g) + v(xc5s1.n6_s)*i(v.xc5s1.vn6s)
meas tran e_xc5s1_n6 integ p_xc5s1_n6 from=$&t_from to=$&t_to
let c5_s1_n6_fj = e_xc5s1_n6/4*1e15
let p_xc5s1_p1 = v(xc5s1.p1_d)*i(v.xc5s1.vp1d) + v(xc5s1.p1_g)*i(v.xc5s1.vp1g) + v(xc5s1.p1_s)*i(v.xc5s1.vp1s) + v(xc5s1.p1_b)*i(v.xc5s1.vp1b)
meas tran e_xc5s1_p1 integ p_xc5s1_p1 from=$&t_from to=$&t_to
let c5_s1_p1_fj = e_xc5s1_p1/4*1e15
let p_xc5s1_p2 = v(xc5s1.p2_d)*i(v.xc5s1.vp2d) + v(xc5s1.p2_g)*i(v.xc5s1.vp2g) + v(xc5s1.p2_s)*i(v.xc5s1.vp2s) + v(xc5s1.p2_b)*i(v.xc5s1.vp2b)
meas tran e_xc5s1_p2 integ p_xc5s1_p2 from=$&t_from to=$&t_to
let c5_s1_p2_fj = e_xc5s1_p2/4*1e15
let p_xc5s1_n7 = v(xc5s1.n7_d)*i(v.xc5s1.vn7d) + v(xc5s1.n7_g)*i(v.xc5s1.vn7g)
meas tran e_xc5s1_n7 integ p_xc5s1_n7 from=$&t_from to=$&t_to
let c5_s1_n7_fj = e_xc5s1_n7/4*1e15
let p_xc5s1_n8 = v(xc5s1.n8_d)*i(v.xc5s1.vn8d) + v(xc5s1.n8_g)*i(v.xc5s1.vn8g)
meas tran e_xc5s1_n8 integ p_xc5s1_n8 from=$&t_from to=$&t_to
let c5_s1_n8_fj = e_xc5s1_n8/4*1e15
print c5_s1_n1_fj c5_s1_n2_fj c5_s1_n3_fj c5_s1_n4_fj c5_s1_n9_fj c5_s1_n10_fj
print c5_s1_n5_fj c5_s1_n6_fj c5_s1_p1_fj c5_s1_p2_fj c5_s1_n7_fj c5_s1_n8_fj

* chain c5: energy absorbed by each stage 2 device, fJ per cycle
let p_xc5s2_n1 = v(xc5s2.n1_d)*i(v.xc5s2.vn1d) + v(xc5s2.n1_g)*i(v.xc5s2.vn1g) + v(xc5s2.n1_s)*i(v.xc5s2.vn1s)
meas tran e_xc5s2_n1 integ p_xc5s2_n1 from=$&t_from to=$&t_to
let c5_s2_n1_fj = e_xc5s2_n1/4*1e15
let p_xc5s2_n2 = v(xc5s2.n2_d)*i(v.xc5s2.vn2d) + v(xc5s2.n2_g)*i(v.xc5s2.vn2g) + v(xc5s2.n2_s)*i(v.xc5s2.vn2s)
meas tran e_xc5s2_n2 integ p_xc5s2_n2 from=$&t_from to=$&t_to
let c5_s2_n2_fj = e_xc5s2_n2/4*1e15
let p_xc5s2_n3 = v(xc5s2.n3_d)*i(v.xc5s2.vn3d) + v(xc5s2.n3_g)*i(v.xc5s2.vn3g) + v(xc5s2.n3_s)*i(v.xc5s2.vn3s)
meas tran e_xc5s2_n3 integ p_xc5s2_n3 from=$&t_from to=$&t_to
let c5_s2_n3_fj = e_xc5s2_n3/4*1e15
let p_xc5s2_n4 = v(xc5s2.n4_d)*i(v.xc5s2.vn4d) + v(xc5s2.n4_g)*i(v.xc5s2.vn4g) + v(xc5s2.n4_s)*i(v.xc5s2.vn4s)
meas tran e_xc5s2_n4 integ p_xc5s2_n4 from=$&t_from to=$&t_to
let c5_s2_n4_fj = e_xc5s2_n4/4*1e15
let p_xc5s2_n9 = v(xc5s2.n9_d)*i(v.xc5s2.vn9d) + v(xc5s2.n9_g)*i(v.xc5s2.vn9g) + v(xc5s2.n9_s)*i(v.xc5s2.vn9s)
meas tran e_xc5s2_n9 integ p_xc5s2_n9 from=$&t_from to=$&t_to
let c5_s2_n9_fj = e_xc5s2_n9/4*1e15
let p_xc5s2_n10 = v(xc5s2.n10_d)*i(v.xc5s2.vn10d) + v(xc5s2.n10_g)*i(v.xc5s2.vn10g) + v(xc5s2.n10_s)*i(v.xc5s2.vn10s)
meas tran e_xc5s2_n10 integ p_xc5s2_n10 from=$&t_from to=$&t_to
let c5_s2_n10_fj = e_xc5s2_n10/4*1e15
let p_xc5s2_n5 = v(xc5s2.n5_d)*i(v.xc5s2.vn5d) + v(xc5s2.n5_g)*i(v.xc5s2.vn5g) + v(xc5s2.n5_s)*i(v.xc5s2.vn5s)
meas tran e_xc5s2_n5 integ p_xc5s2_n5 from=$&t_from to=$&t_to
let c5_s2_n5_fj = e_xc5s2_n5/4*1e15
let p_xc5s2_n6 = v(xc5s2.n6_d)*i(v.xc5s2.vn6d) + v(xc5s2.n6_g)*i(v.xc5s2.vn6g) + v(xc5s2.n6_s)*i(v.xc5s2.vn6s)
meas tran e_xc5s2_n6 integ p_xc5s2_n6 from=$&t_from to=$&t_to
let c5_s2_n6_fj = e_xc5s2_n6/4*1e15
let p_xc5s2_p1 = v(xc5s2.p1_d)*i(v.xc5s2.vp1d) + v(xc5s2.p1_g)*i(v.xc5s2.vp1g) + v(xc5s2.p1_s)*i(v.xc5s2.vp1s) + v(xc5s2.p1_b)*i(v.xc5s2.vp1b)
meas tran e_xc5s2_p1 integ p_xc5s2_p1 from=$&t_from to=$&t_to
let c5_s2_p1_fj = e_xc5s2_p1/4*1e15
let p_xc5s2_p2 = v(xc5s2.p2_d)*i(v.xc5s2.vp2d) + v(xc5s2.p2_g)*i(v.xc5s2.vp2g) + v(xc5s2.p2_s)*i(v.xc5s2.vp2s) + v(xc5s2.p2_b)*i(v.xc5s2.vp2b)
meas tran e_xc5s2_p2 integ p_xc5s2_p2 from=$&t_from to=$&t_to
let c5_s2_p2_fj = e_xc5s2_p2/4*1e15
let p_xc5s2_n7 = v(xc5s2.n7_d)*i(v.xc5s2.vn7d) + v(xc5s2.n7_g)*i(v.xc5s2.vn7g)
meas tran e_xc5s2_n7 integ p_xc5s2_n7 from=$&t_from to=$&t_to
let c5_s2_n7_fj = e_xc5s2_n7/4*1e15
let p_xc5s2_n8 = v(xc5s2.n8_d)*i(v.xc5s2.vn8d) + v(xc5s2.n8_g)*i(v.xc5s2.vn8g)
meas tran e_xc5s2_n8 integ p_xc5s2_n8 from=$&t_from to=$&t_to
let c5_s2_n8_fj = e_xc5s2_n8/4*1e15
print c5_s2_n1_fj c5_s2_n2_fj c5_s2_n3_fj c5_s2_n4_fj c5_s2_n9_fj c5_s2_n10_fj
print c5_s2_n5_fj c5_s2_n6_fj c5_s2_p1_fj c5_s2_p2_fj c5_s2_n7_fj c5_s2_n8_fj

* chain c5: N9 and N10 gate energy from VDD and charge through them into X, X_N
let p_c5_iso_gate = v(xc5s2.n9_g)*i(v.xc5s2.vn9g) + v(xc5s2.n10_g)*i(v.xc5s2.vn10g)
meas tran e_c5_iso_gate integ p_c5_iso_gate from=$&t_from to=$&t_to
let c5_iso_gate_fj = e_c5_iso_gate/4*1e15
let q_c5_x = (-i(v.xc5s2.vn9d) + abs(i(v.xc5s2.vn9d)) - i(v.xc5s2.vn10d) + abs(i(v.xc5s2.vn10d)))/2
meas tran c_c5_x integ q_c5_x from=$&t_from to=$&t_to
let c5_x_fc = c_c5_x/4*1e15
let p_c5_x = -v(xc5s2.n9_d)*i(v.xc5s2.vn9d) - v(xc5s2.n10_d)*i(v.xc5s2.vn10d)
meas tran e_c5_x integ p_c5_x from=$&t_from to=$&t_to
let c5_x_fj = e_c5_x/4*1e15
let q_c5_x_back = (i(v.xc5s2.vn9d) + abs(i(v.xc5s2.vn9d)) + i(v.xc5s2.vn10d) + abs(i(v.xc5s2.vn10d)))/2
meas tran c_c5_x_back integ q_c5_x_back from=$&t_from to=$&t_to
let c5_x_back_fc = c_c5_x_back/4*1e15
let i_c5_xi = -(i(v.xc5s2.vn1d) + i(v.xc5s2.vn2d))
let i_c5_xin = -(i(v.xc5s2.vn3d) + i(v.xc5s2.vn4d))
let q_c5_xi = (i_c5_xi + abs(i_c5_xi) + i_c5_xin + abs(i_c5_xin))/2
meas tran c_c5_xi integ q_c5_xi from=$&t_from to=$&t_to
let c5_pass_in_fc = c_c5_xi/4*1e15
let q_c5_xi_dump = (abs(i_c5_xi) - i_c5_xi + abs(i_c5_xin) - i_c5_xin)/2
meas tran c_c5_xi_dump integ q_c5_xi_dump from=$&t_from to=$&t_to
let c5_pass_dump_fc = c_c5_xi_dump/4*1e15
print c5_x_back_fc c5_pass_in_fc c5_pass_dump_fc
let x_c5_peak_v = vecmax(v(xc5s2.x))
let x_c5_low_v = vecmin(v(xc5s2.x))
let xi_c5_peak_v = vecmax(v(xc5s2.xi))
let xi_c5_low_v = vecmin(v(xc5s2.xi))
print c5_iso_gate_fj c5_x_fc c5_x_fj x_c5_peak_v x_c5_low_v xi_c5_peak_v xi_c5_low_v

.endc
.end
