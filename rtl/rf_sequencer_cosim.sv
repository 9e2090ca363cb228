// vlnggen orders the ports of the top module by itself, so every signal travels in a few vectors
// whose bit order the netlist follows (most significant bit first). No vector may exceed 32 bits
// because the shim reads each bit with an int shift.
module rf_sequencer_cosim (
    input  logic [29:0] pins_in,
    output logic [9:0]  control_out,
    output logic [23:0] word_out
);

    logic clk, rst_n, mode, sleep, re, we;
    logic [3:0] ra, wa, raq, waq;
    logic [15:0] d, wd;
    logic pre_n, rwle, wwle, wde, sae_f, sae_l, sal, bias_en, rdy, asleep;

    assign {clk, rst_n, mode, sleep, re, we, ra, wa, d} = pins_in;
    assign control_out = {pre_n, rwle, wwle, wde, sae_f, sae_l, sal, bias_en, rdy, asleep};
    assign word_out = {raq, waq, wd};

    rf_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .mode(mode), .sleep(sleep), .re(re), .we(we),
        .ra(ra), .wa(wa), .d(d),
        .pre_n(pre_n), .rwle(rwle), .wwle(wwle), .wde(wde), .sae_f(sae_f), .sae_l(sae_l),
        .sal(sal), .bias_en(bias_en), .rdy(rdy), .asleep(asleep),
        .raq(raq), .waq(waq), .wd(wd)
    );

endmodule
