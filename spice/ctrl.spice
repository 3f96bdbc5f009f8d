* dinsplit_ctrl in Icarus through d_cosim, with stock sg13g2 buffers on every pin

.subckt ctrl clk rst_n test_en src_p3 mode2 mode1 mode0 det_hi
+ fwd_a rev_a fwd_b rev_b sw_a sw_b done pass
+ result6 result5 result4 result3 result2 result1 result0 vddl vss

* input buffers
xin_clk clk_b clk vddl vss sg13g2_buf_1
xin_rst_n rst_n_b rst_n vddl vss sg13g2_buf_1
xin_test_en test_en_b test_en vddl vss sg13g2_buf_1
xin_src_p3 src_p3_b src_p3 vddl vss sg13g2_buf_1
xin_mode2 mode2_b mode2 vddl vss sg13g2_buf_1
xin_mode1 mode1_b mode1 vddl vss sg13g2_buf_1
xin_mode0 mode0_b mode0 vddl vss sg13g2_buf_1
xin_det_hi det_hi_b det_hi vddl vss sg13g2_buf_1

* A single threshold at half of vddl, because an unknown band in the bridge would give the logic
* an x on every clock edge, and Verilog counts 0 to x and x to 1 as two rising edges.
asample [clk_b rst_n_b test_en_b src_p3_b mode2_b mode1_b mode0_b det_hi_b]
+ [clk_d rst_n_d test_en_d src_p3_d mode2_d mode1_d mode0_d det_hi_d] ctrl_sample
.model ctrl_sample adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p

* Logic, with the first node of each list on the top bit. The 200 ps output delay stands for the
* clock to Q of a stock flop (sg13g2_dfrbp_1) into a buffer at typical, which the RTL leaves out.
alogic [clk_d rst_n_d test_en_d src_p3_d mode2_d mode1_d mode0_d det_hi_d]
+ [fwd_a_d rev_a_d fwd_b_d rev_b_d sw_a_d sw_b_d done_d pass_d
+ result6_d result5_d result4_d result3_d result2_d result1_d result0_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/dinsplit_ctrl.vvp"]

adrive [fwd_a_d rev_a_d fwd_b_d rev_b_d sw_a_d sw_b_d done_d pass_d
+ result6_d result5_d result4_d result3_d result2_d result1_d result0_d]
+ [fwd_a_l rev_a_l fwd_b_l rev_b_l sw_a_l sw_b_l done_l pass_l
+ result6_l result5_l result4_l result3_l result2_l result1_l result0_l] ctrl_drive
.model ctrl_drive dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=20p t_fall=20p

* output buffers
xout_fwd_a fwd_a fwd_a_l vddl vss sg13g2_buf_2
xout_rev_a rev_a rev_a_l vddl vss sg13g2_buf_2
xout_fwd_b fwd_b fwd_b_l vddl vss sg13g2_buf_2
xout_rev_b rev_b rev_b_l vddl vss sg13g2_buf_2
xout_sw_a sw_a sw_a_l vddl vss sg13g2_buf_2
xout_sw_b sw_b sw_b_l vddl vss sg13g2_buf_2
xout_done done done_l vddl vss sg13g2_buf_1
xout_pass pass pass_l vddl vss sg13g2_buf_1
xout_result6 result6 result6_l vddl vss sg13g2_buf_1
xout_result5 result5 result5_l vddl vss sg13g2_buf_1
xout_result4 result4 result4_l vddl vss sg13g2_buf_1
xout_result3 result3 result3_l vddl vss sg13g2_buf_1
xout_result2 result2 result2_l vddl vss sg13g2_buf_1
xout_result1 result1 result1_l vddl vss sg13g2_buf_1
xout_result0 result0 result0_l vddl vss sg13g2_buf_1

.ends ctrl
