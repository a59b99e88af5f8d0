* ---------------------------------------------------------------------------
* bs_cal_cosim.inc  calibration logic as a Verilated d_cosim model
* ---------------------------------------------------------------------------

* The d_cosim port lists run from the most significant bit of din and dout.
* A library that will not load is only reported as a message, and the run
* goes on with every output at zero.
acal_in  [cal_dec cal_rstn cal_clk] [cal_dec_d cal_rstn_d cal_clk_d] bs_cal_in
acal     [cal_dec_d cal_rstn_d cal_clk_d]
+        [cal_done_d cal_park_d cal_t5_d cal_t4_d cal_t3_d cal_t2_d cal_t1_d cal_t0_d]
+        bs_cal_logic
acal_out [cal_done_d cal_park_d cal_t5_d cal_t4_d cal_t3_d cal_t2_d cal_t1_d cal_t0_d]
+        [cal_done cal_park cal_t5 cal_t4 cal_t3 cal_t2 cal_t1 cal_t0] bs_cal_out

* The model delay of 300 ps stands in for the clock-to-output delay of the
* standard-cell flops. A cal_dec change that crosses vdd/2 at the same
* instant as cal_clk is taken as already settled, so keep it off the edge.
.model bs_cal_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bs_cal_logic d_cosim    simulation="$ROOT/build/cosim/bs_cal_cosim.so" delay=300p
.model bs_cal_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                              t_rise=20p t_fall=20p
