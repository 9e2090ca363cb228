.include ../build/flow/rf_sequencer_logic.spice

.subckt rf_sequencer_mapped CLK RST_N MODE SLEEP RE WE RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_N RWLE WWLE WDE SAE_F SAE_L SAL BIAS_EN RDY ASLEEP
+ RAQ0 RAQ1 RAQ2 RAQ3 WAQ0 WAQ1 WAQ2 WAQ3
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD VSS

* input and output cells as in the co-simulation's rf_sequencer
xin_clk CLK VSS VSS VDD VDD clk_in sky130_fd_sc_hd__clkbuf_2 $ drives the five clock gates of the logic
xin_rst_n RST_N VSS VSS VDD VDD rst_n_in sky130_fd_sc_hd__buf_1
xin_mode MODE VSS VSS VDD VDD mode_in sky130_fd_sc_hd__buf_1
xin_sleep SLEEP VSS VSS VDD VDD sleep_in sky130_fd_sc_hd__buf_1
xin_re RE VSS VSS VDD VDD re_in sky130_fd_sc_hd__buf_1
xin_we WE VSS VSS VDD VDD we_in sky130_fd_sc_hd__buf_1
xin_ra0 RA0 VSS VSS VDD VDD ra0_in sky130_fd_sc_hd__buf_1
xin_ra1 RA1 VSS VSS VDD VDD ra1_in sky130_fd_sc_hd__buf_1
xin_ra2 RA2 VSS VSS VDD VDD ra2_in sky130_fd_sc_hd__buf_1
xin_ra3 RA3 VSS VSS VDD VDD ra3_in sky130_fd_sc_hd__buf_1
xin_wa0 WA0 VSS VSS VDD VDD wa0_in sky130_fd_sc_hd__buf_1
xin_wa1 WA1 VSS VSS VDD VDD wa1_in sky130_fd_sc_hd__buf_1
xin_wa2 WA2 VSS VSS VDD VDD wa2_in sky130_fd_sc_hd__buf_1
xin_wa3 WA3 VSS VSS VDD VDD wa3_in sky130_fd_sc_hd__buf_1
xin_d0 D0 VSS VSS VDD VDD d0_in sky130_fd_sc_hd__buf_1
xin_d1 D1 VSS VSS VDD VDD d1_in sky130_fd_sc_hd__buf_1
xin_d2 D2 VSS VSS VDD VDD d2_in sky130_fd_sc_hd__buf_1
xin_d3 D3 VSS VSS VDD VDD d3_in sky130_fd_sc_hd__buf_1
xin_d4 D4 VSS VSS VDD VDD d4_in sky130_fd_sc_hd__buf_1
xin_d5 D5 VSS VSS VDD VDD d5_in sky130_fd_sc_hd__buf_1
xin_d6 D6 VSS VSS VDD VDD d6_in sky130_fd_sc_hd__buf_1
xin_d7 D7 VSS VSS VDD VDD d7_in sky130_fd_sc_hd__buf_1
xin_d8 D8 VSS VSS VDD VDD d8_in sky130_fd_sc_hd__buf_1
xin_d9 D9 VSS VSS VDD VDD d9_in sky130_fd_sc_hd__buf_1
xin_d10 D10 VSS VSS VDD VDD d10_in sky130_fd_sc_hd__buf_1
xin_d11 D11 VSS VSS VDD VDD d11_in sky130_fd_sc_hd__buf_1
xin_d12 D12 VSS VSS VDD VDD d12_in sky130_fd_sc_hd__buf_1
xin_d13 D13 VSS VSS VDD VDD d13_in sky130_fd_sc_hd__buf_1
xin_d14 D14 VSS VSS VDD VDD d14_in sky130_fd_sc_hd__buf_1
xin_d15 D15 VSS VSS VDD VDD d15_in sky130_fd_sc_hd__buf_1

* logic, as synthesised for the flow
xlogic clk_in rst_n_in mode_in sleep_in re_in we_in ra0_in ra1_in ra2_in ra3_in wa0_in wa1_in wa2_in
+ wa3_in d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in
+ d14_in d15_in pre_n_out rwle_out wwle_out wde_out sae_f_out sae_l_out sal_out bias_en_out rdy_out
+ asleep_out raq0_out raq1_out raq2_out raq3_out waq0_out waq1_out waq2_out waq3_out wd0_out wd1_out
+ wd2_out wd3_out wd4_out wd5_out wd6_out wd7_out wd8_out wd9_out wd10_out wd11_out wd12_out
+ wd13_out wd14_out wd15_out VDD VSS rf_sequencer_logic

* output cells
xout_pre_n pre_n_out VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_4
xout_rwle rwle_out VSS VSS VDD VDD RWLE sky130_fd_sc_hd__buf_4
xout_wwle wwle_out VSS VSS VDD VDD WWLE sky130_fd_sc_hd__buf_4
xout_wde wde_out VSS VSS VDD VDD WDE sky130_fd_sc_hd__buf_4
xout_sae_f sae_f_out VSS VSS VDD VDD SAE_F sky130_fd_sc_hd__buf_4
xout_sae_l sae_l_out VSS VSS VDD VDD SAE_L sky130_fd_sc_hd__buf_4
xout_sal sal_out VSS VSS VDD VDD SAL sky130_fd_sc_hd__buf_4
xout_bias_en bias_en_out VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
xout_rdy rdy_out VSS VSS VDD VDD RDY sky130_fd_sc_hd__buf_2
xout_asleep asleep_out VSS VSS VDD VDD ASLEEP sky130_fd_sc_hd__buf_2
xout_raq0 raq0_out VSS VSS VDD VDD RAQ0 sky130_fd_sc_hd__buf_2
xout_raq1 raq1_out VSS VSS VDD VDD RAQ1 sky130_fd_sc_hd__buf_2
xout_raq2 raq2_out VSS VSS VDD VDD RAQ2 sky130_fd_sc_hd__buf_2
xout_raq3 raq3_out VSS VSS VDD VDD RAQ3 sky130_fd_sc_hd__buf_2
xout_waq0 waq0_out VSS VSS VDD VDD WAQ0 sky130_fd_sc_hd__buf_2
xout_waq1 waq1_out VSS VSS VDD VDD WAQ1 sky130_fd_sc_hd__buf_2
xout_waq2 waq2_out VSS VSS VDD VDD WAQ2 sky130_fd_sc_hd__buf_2
xout_waq3 waq3_out VSS VSS VDD VDD WAQ3 sky130_fd_sc_hd__buf_2
xout_wd0 wd0_out VSS VSS VDD VDD WD0 sky130_fd_sc_hd__buf_2
xout_wd1 wd1_out VSS VSS VDD VDD WD1 sky130_fd_sc_hd__buf_2
xout_wd2 wd2_out VSS VSS VDD VDD WD2 sky130_fd_sc_hd__buf_2
xout_wd3 wd3_out VSS VSS VDD VDD WD3 sky130_fd_sc_hd__buf_2
xout_wd4 wd4_out VSS VSS VDD VDD WD4 sky130_fd_sc_hd__buf_2
xout_wd5 wd5_out VSS VSS VDD VDD WD5 sky130_fd_sc_hd__buf_2
xout_wd6 wd6_out VSS VSS VDD VDD WD6 sky130_fd_sc_hd__buf_2
xout_wd7 wd7_out VSS VSS VDD VDD WD7 sky130_fd_sc_hd__buf_2
xout_wd8 wd8_out VSS VSS VDD VDD WD8 sky130_fd_sc_hd__buf_2
xout_wd9 wd9_out VSS VSS VDD VDD WD9 sky130_fd_sc_hd__buf_2
xout_wd10 wd10_out VSS VSS VDD VDD WD10 sky130_fd_sc_hd__buf_2
xout_wd11 wd11_out VSS VSS VDD VDD WD11 sky130_fd_sc_hd__buf_2
xout_wd12 wd12_out VSS VSS VDD VDD WD12 sky130_fd_sc_hd__buf_2
xout_wd13 wd13_out VSS VSS VDD VDD WD13 sky130_fd_sc_hd__buf_2
xout_wd14 wd14_out VSS VSS VDD VDD WD14 sky130_fd_sc_hd__buf_2
xout_wd15 wd15_out VSS VSS VDD VDD WD15 sky130_fd_sc_hd__buf_2

.ends rf_sequencer_mapped
