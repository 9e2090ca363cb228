`timescale 1ns / 1ps

module model_array_tb;

    logic bias_en = 1'b0, pre_n = 1'b0, rwle = 1'b0, wwle = 1'b0, wde = 1'b0;
    logic sae_f = 1'b0, sae_l = 1'b0, sal = 1'b0;
    logic [3:0] raq = '0, waq = '0;
    logic [15:0] wd = '0;
    logic [15:0] q;

    rf_array_model array (
        .bias_en(bias_en), .pre_n(pre_n), .rwle(rwle), .wwle(wwle), .wde(wde),
        .sae_f(sae_f), .sae_l(sae_l), .sal(sal), .raq(raq), .waq(waq), .wd(wd), .q(q)
    );

    // write half ticks 7 to 11 of fast mode, or a pulse of the given overlap
    task automatic write_word(input logic [3:0] row, input logic [15:0] data, input real overlap);
        waq = row;
        wd = data;
        #1;
        wwle = 1'b1;
        wde = 1'b1;
        #(overlap + `RF_WRITE_DECODER_NS);
        wwle = 1'b0;
        wde = 1'b0;
        #5;
    endtask

    // read with the fast or the low-power window, or a window of the given length
    task automatic read_word(input logic [3:0] row, input logic fast, input real window, input logic release_line);
        raq = row;
        #3.125;
        pre_n = release_line;
        rwle = 1'b1;
        #3.125;
        sae_f = fast;
        sae_l = !fast;
        sal = 1'b1;
        #(window);
        sae_f = 1'b0;
        sae_l = 1'b0;
        sal = 1'b0;
        rwle = 1'b0;
        #3.125;
        pre_n = 1'b0;
        $display("read %0d %h", row, q);
        #10;
    endtask

    initial begin
        #10;
        bias_en = 1'b1;
        write_word(4'd3, 16'hA5A5, 10.0);
        read_word(4'd3, 1'b1, 9.375, 1'b1);
        #(`RF_WAKE_NS);
        read_word(4'd3, 1'b1, 9.375, 1'b1);
        read_word(4'd3, 1'b0, 31.25, 1'b1);
        write_word(4'd4, 16'h00FF, 0.5 * `RF_WRITE_MIN_NS);
        read_word(4'd4, 1'b1, 9.375, 1'b1);
        write_word(4'd4, 16'h00FF, 10.0);
        read_word(4'd4, 1'b1, 9.375, 1'b1);
        read_word(4'd4, 1'b1, 0.2, 1'b1);
        read_word(4'd4, 1'b1, 9.375, 1'b0);
        bias_en = 1'b0;
        #10;
        read_word(4'd3, 1'b1, 9.375, 1'b1);
        $display("energy %0d %0d %0d %.3f", array.reads_fast, array.reads_lp, array.writes, array.energy_pj);
        $finish;
    end

endmodule
