pll_ctrl_cosim: pll_ctrl by d_cosim and Icarus, FBC steady at 125 MHz
* ======================================================================================================================
* pll_ctrl_cosim.cir  pll_ctrl run in ngspice by d_cosim
* ======================================================================================================================

.param vdd=1.2 tedge=100p

* ---- stimulus
* FBC leads REF by 3.4 ns and is high 2 ns, as in lock
vref   ref_s   0 pulse 0 {vdd} 20n   {tedge} {tedge} 3.9n 8n
vfbc   fbc_s   0 pulse 0 {vdd} 16.6n {tedge} {tedge} 1.9n 8n
vrst   rst_s   0 pwl   0 0 83n 0 83.1n {vdd}
rref   ref_s   ref     50
rfbc   fbc_s   fbc     50
rrst   rst_s   rst_n   50
cref   ref     0       5f
cfbc   fbc     0       5f
crst   rst_n   0       5f
vlow   low     0       0

* ---- logic
* in_low = in_high, because a bridge that passes an unknown makes 0 -> x -> 1,
* which Verilog takes as two rising edges.
.model tobit adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aref  [ref rst_n fbc low low low low low low low low low low low low low low]
+     [d_ref d_rst d_fbc d_fb d_vwin d_we d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] tobit

* d_cosim's own output delay is 1 ns unless set
.model ctrl d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p
actrl [d_ref d_rst d_fbc d_fb d_vwin d_we d_a2 d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+     [d_p3 d_p2 d_p1 d_p0 d_b2 d_b1 d_b0 d_i1 d_i0 d_tail d_cpen d_vforce d_locked d_lol d_calfail] ctrl

.model tovolt dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
aout  [d_p3 d_p0 d_b2 d_b1 d_b0 d_i0 d_cpen d_vforce d_locked d_calfail]
+     [p3 p0 b2 b1 b0 icp0 cp_en vforce locked cal_fail] tovolt
cp3    p3       0 10f
cp0    p0       0 10f
cb2    b2       0 10f
cb1    b1       0 10f
cb0    b0       0 10f
ci0    icp0     0 10f
cen    cp_en    0 10f
cvf    vforce   0 10f
clk    locked   0 10f
ccf    cal_fail 0 10f

.control
set num_threads=1
tran 1n 15u
meas tran search_at  find time when v(b2)=0.6 rise=1
meas tran acquire_at find time when v(cp_en)=0.6 rise=1
meas tran locked_at  find time when v(locked)=0.6 rise=1
meas tran vforce_end   find v(vforce)   at=14.9u
meas tran b2_end       find v(b2)       at=14.9u
meas tran b1_end       find v(b1)       at=14.9u
meas tran b0_end       find v(b0)       at=14.9u
meas tran p3_end       find v(p3)       at=14.9u
meas tran p0_end       find v(p0)       at=14.9u
meas tran icp0_end     find v(icp0)     at=14.9u
meas tran cal_fail_end find v(cal_fail) at=14.9u
.endc
.end
