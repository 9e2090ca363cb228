.subckt rf_sequencer CLK RST_N MODE SLEEP RE WE RA0 RA1 RA2 RA3 WA0 WA1 WA2 WA3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PRE_N RWLE WWLE WDE SAE_F SAE_L SAL BIAS_EN RDY ASLEEP
+ RAQ0 RAQ1 RAQ2 RAQ3 WAQ0 WAQ1 WAQ2 WAQ3
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 WD8 WD9 WD10 WD11 WD12 WD13 WD14 WD15 VDD VSS

* input cells
xin_rst_n RST_N VSS VSS VDD VDD rst_n_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_mode MODE VSS VSS VDD VDD mode_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_sleep SLEEP VSS VSS VDD VDD sleep_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_re RE VSS VSS VDD VDD re_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_we WE VSS VSS VDD VDD we_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_ra0 RA0 VSS VSS VDD VDD ra0_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_ra1 RA1 VSS VSS VDD VDD ra1_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_ra2 RA2 VSS VSS VDD VDD ra2_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_ra3 RA3 VSS VSS VDD VDD ra3_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_wa0 WA0 VSS VSS VDD VDD wa0_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_wa1 WA1 VSS VSS VDD VDD wa1_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_wa2 WA2 VSS VSS VDD VDD wa2_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_wa3 WA3 VSS VSS VDD VDD wa3_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d0 D0 VSS VSS VDD VDD d0_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d1 D1 VSS VSS VDD VDD d1_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d2 D2 VSS VSS VDD VDD d2_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d3 D3 VSS VSS VDD VDD d3_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d4 D4 VSS VSS VDD VDD d4_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d5 D5 VSS VSS VDD VDD d5_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d6 D6 VSS VSS VDD VDD d6_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d7 D7 VSS VSS VDD VDD d7_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d8 D8 VSS VSS VDD VDD d8_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d9 D9 VSS VSS VDD VDD d9_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d10 D10 VSS VSS VDD VDD d10_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d11 D11 VSS VSS VDD VDD d11_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d12 D12 VSS VSS VDD VDD d12_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d13 D13 VSS VSS VDD VDD d13_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d14 D14 VSS VSS VDD VDD d14_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin
xin_d15 D15 VSS VSS VDD VDD d15_in sky130_fd_sc_hd__buf_1 $ smallest kit buffer, one gate load on the pin

* The thresholds straddle mid-rail, and a level between them is passed on as unknown, which the
* two-state logic ignores, so an input changes state only once it has crossed the far threshold.
ain [rst_n_in mode_in sleep_in re_in we_in ra3_in ra2_in ra1_in ra0_in wa3_in wa2_in wa1_in wa0_in
+ d15_in d14_in d13_in d12_in d11_in d10_in d9_in d8_in d7_in d6_in d5_in d4_in d3_in d2_in d1_in d0_in]
+ [rst_n_d mode_d sleep_d re_d we_d ra3_d ra2_d ra1_d ra0_d wa3_d wa2_d wa1_d wa0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] seq_input
.model seq_input adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p

* logic
* Ports follow the vectors of rtl/rf_sequencer_cosim.sv, most significant bit first. The logic's
* own output delay is held at 1 ps, and every delay of the gates sits in rf_sequencer_delay.
alogic [CLK rst_n_d mode_d sleep_d re_d we_d ra3_d ra2_d ra1_d ra0_d wa3_d wa2_d wa1_d wa0_d
+ d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [pre_n_q rwle_q wwle_q wde_q sae_f_q sae_l_q sal_q bias_en_q rdy_q asleep_q
+ raq3_q raq2_q raq1_q raq0_q waq3_q waq2_q waq1_q waq0_q
+ wd15_q wd14_q wd13_q wd12_q wd11_q wd10_q wd9_q wd8_q wd7_q wd6_q wd5_q wd4_q wd3_q wd2_q wd1_q wd0_q]
+ seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/rf_sequencer_cosim.so" delay=1p

* clock to line
* rf_sequencer_delay holds each line's clock-to-pin delay of the routed sequencer at the
* corner, written by tools/sequencer_delays.py from the flow's timing, one netlist a corner.
xdelay pre_n_q rwle_q wwle_q wde_q sae_f_q sae_l_q sal_q bias_en_q rdy_q asleep_q raq0_q raq1_q
+ raq2_q raq3_q waq0_q waq1_q waq2_q waq3_q wd0_q wd1_q wd2_q wd3_q wd4_q wd5_q wd6_q wd7_q wd8_q
+ wd9_q wd10_q wd11_q wd12_q wd13_q wd14_q wd15_q pre_n_late rwle_late wwle_late wde_late
+ sae_f_late sae_l_late sal_late bias_en_late rdy_late asleep_late raq0_late raq1_late raq2_late
+ raq3_late waq0_late waq1_late waq2_late waq3_late wd0_late wd1_late wd2_late wd3_late wd4_late
+ wd5_late wd6_late wd7_late wd8_late wd9_late wd10_late wd11_late wd12_late wd13_late wd14_late
+ wd15_late rf_sequencer_delay

* The bridge stands for the last flop's output stage and swings to the corner's supply through the
* global vdd parameter, which every deck sets to the voltage on the VDD pin.
aout [pre_n_late rwle_late wwle_late wde_late sae_f_late sae_l_late sal_late bias_en_late rdy_late asleep_late
+ raq0_late raq1_late raq2_late raq3_late waq0_late waq1_late waq2_late waq3_late
+ wd0_late wd1_late wd2_late wd3_late wd4_late wd5_late wd6_late wd7_late
+ wd8_late wd9_late wd10_late wd11_late wd12_late wd13_late wd14_late wd15_late]
+ [pre_n_out rwle_out wwle_out wde_out sae_f_out sae_l_out sal_out bias_en_out rdy_out asleep_out
+ raq0_out raq1_out raq2_out raq3_out waq0_out waq1_out waq2_out waq3_out
+ wd0_out wd1_out wd2_out wd3_out wd4_out wd5_out wd6_out wd7_out
+ wd8_out wd9_out wd10_out wd11_out wd12_out wd13_out wd14_out wd15_out] seq_output
.model seq_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* output cells
xout_pre_n pre_n_out VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_4 $ 16 precharge gates and the row wire
xout_rwle rwle_out VSS VSS VDD VDD RWLE sky130_fd_sc_hd__buf_4 $ 16 nand3 gates of the read decoder
xout_wwle wwle_out VSS VSS VDD VDD WWLE sky130_fd_sc_hd__buf_4 $ 16 nand3 gates of the write decoder
xout_wde wde_out VSS VSS VDD VDD WDE sky130_fd_sc_hd__buf_4 $ 16 write drivers and the row wire
xout_sae_f sae_f_out VSS VSS VDD VDD SAE_F sky130_fd_sc_hd__buf_4 $ 16 tail switches and the row wire
xout_sae_l sae_l_out VSS VSS VDD VDD SAE_L sky130_fd_sc_hd__buf_4 $ 16 tail switches and the row wire
xout_sal sal_out VSS VSS VDD VDD SAL sky130_fd_sc_hd__buf_4 $ 16 latches and holds and the row wire
xout_bias_en bias_en_out VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2 $ a few bias switches
xout_rdy rdy_out VSS VSS VDD VDD RDY sky130_fd_sc_hd__buf_2 $ pin load
xout_asleep asleep_out VSS VSS VDD VDD ASLEEP sky130_fd_sc_hd__buf_2 $ pin load
xout_raq0 raq0_out VSS VSS VDD VDD RAQ0 sky130_fd_sc_hd__buf_2 $ one predecoder input
xout_raq1 raq1_out VSS VSS VDD VDD RAQ1 sky130_fd_sc_hd__buf_2 $ one predecoder input
xout_raq2 raq2_out VSS VSS VDD VDD RAQ2 sky130_fd_sc_hd__buf_2 $ one predecoder input
xout_raq3 raq3_out VSS VSS VDD VDD RAQ3 sky130_fd_sc_hd__buf_2 $ one predecoder input
xout_waq0 waq0_out VSS VSS VDD VDD WAQ0 sky130_fd_sc_hd__buf_2 $ one predecoder input
xout_waq1 waq1_out VSS VSS VDD VDD WAQ1 sky130_fd_sc_hd__buf_2 $ one predecoder input
xout_waq2 waq2_out VSS VSS VDD VDD WAQ2 sky130_fd_sc_hd__buf_2 $ one predecoder input
xout_waq3 waq3_out VSS VSS VDD VDD WAQ3 sky130_fd_sc_hd__buf_2 $ one predecoder input
xout_wd0 wd0_out VSS VSS VDD VDD WD0 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd1 wd1_out VSS VSS VDD VDD WD1 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd2 wd2_out VSS VSS VDD VDD WD2 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd3 wd3_out VSS VSS VDD VDD WD3 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd4 wd4_out VSS VSS VDD VDD WD4 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd5 wd5_out VSS VSS VDD VDD WD5 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd6 wd6_out VSS VSS VDD VDD WD6 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd7 wd7_out VSS VSS VDD VDD WD7 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd8 wd8_out VSS VSS VDD VDD WD8 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd9 wd9_out VSS VSS VDD VDD WD9 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd10 wd10_out VSS VSS VDD VDD WD10 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd11 wd11_out VSS VSS VDD VDD WD11 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd12 wd12_out VSS VSS VDD VDD WD12 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd13 wd13_out VSS VSS VDD VDD WD13 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd14 wd14_out VSS VSS VDD VDD WD14 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire
xout_wd15 wd15_out VSS VSS VDD VDD WD15 sky130_fd_sc_hd__buf_2 $ one write driver and the column wire

.ends rf_sequencer
