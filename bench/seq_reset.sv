`timescale 1ns/1ps

module seq_reset;

    localparam real HALF = 3.125;
    localparam int WAKE_TICKS = 192;
    localparam int RESET_TICKS = 8;
    localparam int OUTPUTS = 13;

    logic clk = 1'b0;
    logic rst_n;
    logic mode = 1'b1;
    logic sleep = 1'b0;
    logic re = 1'b0;
    logic we = 1'b0;
    logic [3:0] ra = 4'd0;
    logic [3:0] wa = 4'd0;
    logic [15:0] d = 16'h0000;

    logic pre_n, rwle, wwle, wde, sae_f, sae_l, sal, bias_en, rdy, asleep;
    logic [3:0] raq, waq;
    logic [15:0] wd;

    rf_sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .sleep(sleep), .re(re), .we(we),
        .ra(ra), .wa(wa), .d(d),
        .pre_n(pre_n), .rwle(rwle), .wwle(wwle), .wde(wde), .sae_f(sae_f), .sae_l(sae_l),
        .sal(sal), .bias_en(bias_en), .rdy(rdy), .asleep(asleep),
        .raq(raq), .waq(waq), .wd(wd)
    );

    always #(HALF) clk = ~clk;

    // An output at a wrong reset level is counted with the unknown ones, so the row fails on
    // either.
    logic [OUTPUTS-1:0] unknown = '0;
    logic [OUTPUTS-1:0] wrong = '0;
    int edges = 0;

    function automatic string output_name(input int index);
        case (index)
            0: return "pre_n";
            1: return "rwle";
            2: return "wwle";
            3: return "wde";
            4: return "sae_f";
            5: return "sae_l";
            6: return "sal";
            7: return "bias_en";
            8: return "rdy";
            9: return "asleep";
            10: return "raq";
            11: return "waq";
            default: return "wd";
        endcase
    endfunction

    function automatic logic [15:0] output_value(input int index);
        case (index)
            0: return {15'd0, pre_n};
            1: return {15'd0, rwle};
            2: return {15'd0, wwle};
            3: return {15'd0, wde};
            4: return {15'd0, sae_f};
            5: return {15'd0, sae_l};
            6: return {15'd0, sal};
            7: return {15'd0, bias_en};
            8: return {15'd0, rdy};
            9: return {15'd0, asleep};
            10: return {12'd0, raq};
            11: return {12'd0, waq};
            default: return wd;
        endcase
    endfunction

    // precharge on, bias on, every enable and RDY low
    function automatic logic [15:0] reset_value(input int index);
        return index == 7 ? 16'd1 : 16'd0;
    endfunction

    task automatic check(input string when, input logic levels_fixed);
        logic [15:0] value;
        for (int index = 0; index < OUTPUTS; index++) begin
            value = output_value(index);
            if ($isunknown(value)) begin
                if (!unknown[index] && index < 10)
                    $display("FAIL at %0.3f ns: %s is %b %s", $realtime, output_name(index),
                             value[0], when);
                else if (!unknown[index] && index < 12)
                    $display("FAIL at %0.3f ns: %s is %h %s", $realtime, output_name(index),
                             value[3:0], when);
                else if (!unknown[index])
                    $display("FAIL at %0.3f ns: %s is %h %s", $realtime, output_name(index),
                             value, when);
                unknown[index] = 1'b1;
            end else if (levels_fixed && index < 10 && value !== reset_value(index)) begin
                if (!wrong[index])
                    $display("FAIL at %0.3f ns: %s is %0h %s, expected %0h", $realtime,
                             output_name(index), value, when, reset_value(index));
                wrong[index] = 1'b1;
            end
        end
    endtask

    // every edge from time 0, compared a little after the edge
    always @(clk) begin
        #(HALF * 0.4);
        if (rst_n !== 1'b1)
            check("in reset", 1'b1);
        else if (edges < WAKE_TICKS)
            check($sformatf("at tick %0d of the wake-up count", edges), 1'b1);
        else
            check($sformatf("at tick %0d after reset", edges), 1'b0);
    end

    always @(posedge clk)
        if (rst_n === 1'b1)
            edges++;

    initial begin
        int count;
        rst_n <= 1'b0;
        #(0.01);
        check("as reset asserts", 1'b1);

        // release in the middle of a low phase
        repeat (RESET_TICKS) @(posedge clk);
        @(negedge clk);
        #(HALF / 2.0);
        rst_n = 1'b1;

        // past the wake-up count, then one read and write
        while (edges < WAKE_TICKS + 4)
            @(posedge clk);
        @(negedge clk);
        #(HALF / 2.0);
        re = 1'b1;
        we = 1'b1;
        ra = 4'd3;
        wa = 4'd5;
        d = 16'ha5a5;
        @(posedge clk);
        #(HALF / 2.0);
        re = 1'b0;
        we = 1'b0;
        repeat (12) @(posedge clk);
        #(HALF / 2.0);

        if (rdy !== 1'b1) begin
            $display("FAIL at %0.3f ns: rdy is %b after the wake-up count and one access",
                     $realtime, rdy);
            wrong[8] = 1'b1;
        end
        // counted in a loop, because Icarus gives a wrong $countones of an expression
        count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            count += unknown[index] | wrong[index];
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
