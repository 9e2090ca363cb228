`timescale 1ns / 1ps
`include "default.svh"

module kiedualport_model #(
    parameter real VDD = `RF_VDD,
    parameter real VREF = `RF_VREF,
    parameter real IREF_UA = `RF_IREF_UA,
    parameter real FLOP_NS = `RF_FLOP_NS,
    parameter real XOR_NS = `RF_XOR_NS
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic        sleep,
    input  logic        re,
    input  logic        we,
    input  logic [3:0]  ra,
    input  logic [3:0]  wa,
    input  logic [15:0] d,
    output logic [15:0] q,
    output logic        rdy,
    output logic        asleep
);

    // sequencer lines as the logic sets them
    logic pre_n_q, rwle_q, wwle_q, wde_q, sae_f_q, sae_l_q, sal_q, bias_en_q, rdy_q, asleep_q;
    logic [3:0] raq_q, waq_q;
    logic [15:0] wd_q;

    rf_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .mode(mode), .sleep(sleep), .re(re), .we(we),
        .ra(ra), .wa(wa), .d(d),
        .pre_n(pre_n_q), .rwle(rwle_q), .wwle(wwle_q), .wde(wde_q),
        .sae_f(sae_f_q), .sae_l(sae_l_q), .sal(sal_q), .bias_en(bias_en_q),
        .rdy(rdy_q), .asleep(asleep_q), .raq(raq_q), .waq(waq_q), .wd(wd_q)
    );

    // clock to line: a flop output, or a flop pair and its xor for a line that moves on both edges
    logic pre_n, rwle, wwle, wde, sae_f, sae_l, sal, bias_en;
    logic [3:0] raq, waq;
    logic [15:0] wd;

    assign #(XOR_NS) pre_n = pre_n_q;
    assign #(XOR_NS) wde = wde_q;
    assign #(XOR_NS) sae_f = sae_f_q;
    assign #(XOR_NS) sae_l = sae_l_q;
    assign #(XOR_NS) sal = sal_q;
    assign #(FLOP_NS) rwle = rwle_q;
    assign #(FLOP_NS) wwle = wwle_q;
    assign #(FLOP_NS) bias_en = bias_en_q;
    assign #(FLOP_NS) rdy = rdy_q;
    assign #(FLOP_NS) asleep = asleep_q;
    assign #(FLOP_NS) raq = raq_q;
    assign #(FLOP_NS) waq = waq_q;
    assign #(FLOP_NS) wd = wd_q;

    rf_array_model #(
        .VDD(VDD), .VREF(VREF),
        .TAIL_FAST_UA(`RF_TAIL_FAST_UA * IREF_UA / `RF_IREF_UA),
        .TAIL_LP_UA(`RF_TAIL_LP_UA * IREF_UA / `RF_IREF_UA)
    ) array (
        .bias_en(bias_en), .pre_n(pre_n), .rwle(rwle), .wwle(wwle), .wde(wde),
        .sae_f(sae_f), .sae_l(sae_l), .sal(sal), .raq(raq), .waq(waq), .wd(wd), .q(q)
    );

endmodule
