* ovecal top level

.subckt ovecal avdd dvdd vss vref vinp vinn clk rst_n start
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ done cal_busy cal_fault
+ cal_nominal0 cal_nominal1 cal_nominal2 cal_nominal3 cal_nominal4 cal_nominal5 cal_nominal6 cal_nominal7 cal_nominal8 cal_nominal9 cal_nominal10 cal_nominal11

* analog core
xcore avdd dvdd vss vref vinp vinn sample_d seq_d clk_cmp_d
+ b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d b9_d b10_d b11_d
+ dd0_d dd1_d dd2_d dd3_d dd4_d dd_en_d cmp_b ovecal_core

* input buffers into the controller: buf_2 on the clock for a sharp edge, buf_1 elsewhere
xbclk clk vss vss dvdd dvdd clk_b sky130_fd_sc_hd__buf_2
xbrst rst_n vss vss dvdd dvdd rst_b sky130_fd_sc_hd__buf_1
xbstart start vss vss dvdd dvdd start_b sky130_fd_sc_hd__buf_1

* controller
actrl_in [clk_b rst_b start_b cmp_b] [clk_q rst_q start_q cmp_q] ovecal_to_logic
actrl [clk_q rst_q start_q cmp_q]
+ [sample_q seq_q clk_cmp_q b0_q b1_q b2_q b3_q b4_q b5_q b6_q b7_q b8_q b9_q b10_q b11_q
+ dd0_q dd1_q dd2_q dd3_q dd4_q dd_en_q done_q cal_busy_q cal_fault_q
+ cal_nominal0_q cal_nominal1_q cal_nominal2_q cal_nominal3_q cal_nominal4_q cal_nominal5_q cal_nominal6_q cal_nominal7_q
+ raw0_q raw1_q raw2_q raw3_q raw4_q raw5_q raw6_q raw7_q raw8_q raw9_q raw10_q raw11_q
+ code0_q code1_q code2_q code3_q code4_q code5_q code6_q code7_q code8_q code9_q
+ cal_nominal8_q cal_nominal9_q cal_nominal10_q cal_nominal11_q
+ spare_s0 spare_s1 spare_s2 spare_s3 spare_s4 spare_s5] ovecal_controller
actrl_out [sample_l seq_l clk_cmp_l b0_l b1_l b2_l b3_l b4_l b5_l b6_l b7_l b8_l b9_l b10_l b11_l
+ dd0_l dd1_l dd2_l dd3_l dd4_l dd_en_l done_q cal_busy_q cal_fault_q
+ raw0_q raw1_q raw2_q raw3_q raw4_q raw5_q raw6_q raw7_q raw8_q raw9_q raw10_q raw11_q
+ code0_q code1_q code2_q code3_q code4_q code5_q code6_q code7_q code8_q code9_q
+ cal_nominal0_q cal_nominal1_q cal_nominal2_q cal_nominal3_q cal_nominal4_q cal_nominal5_q cal_nominal6_q cal_nominal7_q cal_nominal8_q cal_nominal9_q cal_nominal10_q cal_nominal11_q]
+ [sample_d seq_d clk_cmp_d b0_d b1_d b2_d b3_d b4_d b5_d b6_d b7_d b8_d b9_d b10_d b11_d
+ dd0_d dd1_d dd2_d dd3_d dd4_d dd_en_d done cal_busy cal_fault
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cal_nominal0 cal_nominal1 cal_nominal2 cal_nominal3 cal_nominal4 cal_nominal5 cal_nominal6 cal_nominal7 cal_nominal8 cal_nominal9 cal_nominal10 cal_nominal11] ovecal_from_logic

* controller output timing from the loop budget (clock edge to the controller's pin)
adelay_sample sample_q sample_l ovecal_sample_delay
adelay_seq seq_q seq_l ovecal_seq_delay
adelay_clk_cmp clk_cmp_q clk_cmp_l ovecal_clk_cmp_delay
adelay_b0 b0_q b0_l ovecal_dac_delay
adelay_b1 b1_q b1_l ovecal_dac_delay
adelay_b2 b2_q b2_l ovecal_dac_delay
adelay_b3 b3_q b3_l ovecal_dac_delay
adelay_b4 b4_q b4_l ovecal_dac_delay
adelay_b5 b5_q b5_l ovecal_dac_delay
adelay_b6 b6_q b6_l ovecal_dac_delay
adelay_b7 b7_q b7_l ovecal_dac_delay
adelay_b8 b8_q b8_l ovecal_dac_delay
adelay_b9 b9_q b9_l ovecal_dac_delay
adelay_b10 b10_q b10_l ovecal_dac_delay
adelay_b11 b11_q b11_l ovecal_dac_delay
adelay_dd0 dd0_q dd0_l ovecal_dac_delay
adelay_dd1 dd1_q dd1_l ovecal_dac_delay
adelay_dd2 dd2_q dd2_l ovecal_dac_delay
adelay_dd3 dd3_q dd3_l ovecal_dac_delay
adelay_dd4 dd4_q dd4_l ovecal_dac_delay
adelay_dd_en dd_en_q dd_en_l ovecal_dac_delay

* The controller runs as a Verilator library that vlnggen builds from the RTL (make cosim).
.model ovecal_controller d_cosim simulation="$ROOT/build/cosim/ovecal_ctrl_cosim.so"

* Bridge edges are set here because XSPICE defaults to 1 ns.
.model ovecal_to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.model ovecal_sample_delay d_buffer(rise_delay={delay_sample} fall_delay={delay_sample})
.model ovecal_seq_delay d_buffer(rise_delay={delay_seq} fall_delay={delay_seq})
.model ovecal_clk_cmp_delay d_buffer(rise_delay={delay_clk_cmp} fall_delay={delay_clk_cmp})
.model ovecal_dac_delay d_buffer(rise_delay={delay_dac} fall_delay={delay_dac})
.model ovecal_from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=80p t_fall=80p)

.ends ovecal
