ctrl_cosim smoke run: the control logic in ngspice through d_cosim

* Runs in the folder that holds the compiled wrapper (make cosim-smoke).
* The TDC word is held at 20 ones with the reference leading (e = 0) until
* 700 ns, then at 30 ones (e = +10), so the loop first locks and then pulls
* the fine code up until lock is lost.

* Options
.options method=trap

* Parameters
.param vdd=0.7

* Sources with real edges and a source impedance
vref ref_source 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
rref ref_source ref 200
cref ref 0 1f
vdiv div_source 0 pulse(0 {vdd} 2.1n 20p 20p 1.98n 4n)
rdiv div_source div 200
cdiv div 0 1f
vreset reset 0 pwl(0 0 21n 0 21.05n {vdd})
vhigh high 0 {vdd}
vlow low 0 0
vstep step 0 pwl(0 0 700n 0 700.05n {vdd})

* Bridges into the logic
aref [ref div reset] [d_clk_ref d_clk_div d_rst_n] bridge_in
aword [high high high high high high high high high high
+      high high high high high high high high high high
+      step step step step step step step step step step
+      low low low low low low low low low low high]
+     [d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+      d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 d_q16 d_q17 d_q18 d_q19
+      d_q20 d_q21 d_q22 d_q23 d_q24 d_q25 d_q26 d_q27 d_q28 d_q29
+      d_q30 d_q31 d_q32 d_q33 d_q34 d_q35 d_q36 d_q37 d_q38 d_q39 d_sign] bridge_in
* Keep the two thresholds equal. Between them the bridge drives the unknown
* state, and Icarus takes 0 to x and x to 1 as two rising edges, so a slow
* edge would clock the logic twice.
.model bridge_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p

* Device under test, din and dout most significant bit first
actrl [d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 d_q31 d_q30
+      d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20
+      d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10
+      d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+      d_sign d_clk_div d_clk_ref d_rst_n]
+     [d_cal_fail d_strobe d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0
+      d_lock d_sync d_s1 d_s0 d_p2 d_p1 d_p0
+      d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+      d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_r1 d_r0] logic
.model logic d_cosim simulation="ivlng" sim_args=["ctrl_cosim"] delay=1e-12

* Bridges out of the logic
aout [d_cal_fail d_strobe d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0
+     d_lock d_sync d_s1 d_s0 d_p2 d_p1 d_p0
+     d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+     d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_r1 d_r0]
+    [cal_fail strobe e7 e6 e5 e4 e3 e2 e1 e0
+     lock sync s1 s0 p2 p1 p0
+     f7 f6 f5 f4 f3 f2 f1 f0
+     b5 b4 b3 b2 b1 b0 r1 r0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
+ input_load=1e-15

* Control
.control
set num_threads=1
tran 10p 1000n
let fine = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6) + 128*v(f7)) / 0.7
let band = (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5)) / 0.7
let divp = (v(p0) + 2*v(p1) + 4*v(p2)) / 0.7
let divs = (v(s0) + 2*v(s1)) / 0.7
let error = (v(e0) + 2*v(e1) + 4*v(e2) + 8*v(e3) + 16*v(e4) + 32*v(e5) + 64*v(e6) - 128*v(e7)) / 0.7
meas tran sync_release when v(sync)=0.35 fall=1
meas tran lock_rise when v(lock)=0.35 rise=1
meas tran lock_fall when v(lock)=0.35 fall=1
meas tran strobe_first when v(strobe)=0.35 rise=2
meas tran strobe_next when v(strobe)=0.35 rise=3
meas tran band_at_600n find band at=600n
meas tran fine_at_600n find fine at=600n
meas tran error_at_600n find error at=600n
meas tran divp_at_600n find divp at=600n
meas tran divs_at_600n find divs at=600n
meas tran fine_at_1000n find fine at=999n
meas tran error_at_1000n find error at=999n
meas tran cal_fail_at_1000n find v(cal_fail) at=999n
let strobe_period = strobe_next - strobe_first
print strobe_period
quit
.endc

.end
