// defaults for a model compiled without a corner's include, the figures of params/tt.svh
`ifndef RF_VDD
`define RF_VDD 1.8
`endif
`ifndef RF_VREF
`define RF_VREF 1.6
`endif
`ifndef RF_IREF_UA
`define RF_IREF_UA 1
`endif
`ifndef RF_FLOP_NS
`define RF_FLOP_NS 1.048
`endif
`ifndef RF_XOR_NS
`define RF_XOR_NS 1.2834
`endif
`ifndef RF_DECODER_NS
`define RF_DECODER_NS 0.3523
`endif
`ifndef RF_WRITE_DECODER_NS
`define RF_WRITE_DECODER_NS 0.3872
`endif
`ifndef RF_WRITE_MIN_NS
`define RF_WRITE_MIN_NS 0.1639
`endif
`ifndef RF_RBL_FF
`define RF_RBL_FF 28.01
`endif
`ifndef RF_READ_UA
`define RF_READ_UA 108.8
`endif
`ifndef RF_LEAK15_UA
`define RF_LEAK15_UA 2.8e-05
`endif
`ifndef RF_RBL_READ_FF
`define RF_RBL_READ_FF 45.86
`endif
`ifndef RF_OFFSET_V
`define RF_OFFSET_V 0.045
`endif
`ifndef RF_WAKE_NS
`define RF_WAKE_NS 791.9
`endif
`ifndef RF_TAIL_FAST_UA
`define RF_TAIL_FAST_UA 17.21
`endif
`ifndef RF_TAIL_LP_UA
`define RF_TAIL_LP_UA 4.059
`endif
`ifndef RF_SENSE_RISE_FF
`define RF_SENSE_RISE_FF 23.21
`endif
`ifndef RF_SENSE_RISE_OUT_NS
`define RF_SENSE_RISE_OUT_NS 1.761
`endif
`ifndef RF_SENSE_FALL_FF
`define RF_SENSE_FALL_FF 0.109
`endif
`ifndef RF_SENSE_FALL_OUT_NS
`define RF_SENSE_FALL_OUT_NS 0.5491
`endif
`ifndef RF_SENSE_SWING_V
`define RF_SENSE_SWING_V 0.9
`endif
`ifndef RF_READ_FAST_PJ
`define RF_READ_FAST_PJ 9.546
`endif
`ifndef RF_READ_LP_PJ
`define RF_READ_LP_PJ 8.304
`endif
`ifndef RF_WRITE_PJ
`define RF_WRITE_PJ 3.017
`endif
`ifndef RF_LEAK_IDLE_UA
`define RF_LEAK_IDLE_UA 2.171
`endif
`ifndef RF_LEAK_STANDBY_UA
`define RF_LEAK_STANDBY_UA 0.008971
`endif
