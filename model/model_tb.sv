`timescale 1ns / 1ps

module model_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic mode = 1'b0;
    logic sleep = 1'b0;
    logic re = 1'b0;
    logic we = 1'b0;
    logic [3:0] ra = '0;
    logic [3:0] wa = '0;
    logic [15:0] d = '0;
    logic [15:0] q;
    logic rdy, asleep;

    kiedualport_model dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .sleep(sleep), .re(re), .we(we),
        .ra(ra), .wa(wa), .d(d), .q(q), .rdy(rdy), .asleep(asleep)
    );

    real vdd;
    string data_path, stimulus_path;
    int data_file;

    // Q and RDY as levels, a step drawn as two points at one time
    function automatic real level(input logic value);
        return value === 1'b1 ? vdd : (value === 1'b0 ? 0.0 : vdd / 2);
    endfunction

    task automatic write_row(input logic [15:0] word, input logic ready);
        $fwrite(data_file, "%.6e", $realtime * 1e-9);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            $fwrite(data_file, " %.4f", level(word[bit_index]));
        $fwrite(data_file, " %.4f\n", level(ready));
    endtask

    logic [15:0] last_q;
    logic last_rdy;
    always @(q or rdy) begin
        write_row(last_q, last_rdy);
        write_row(q, rdy);
        last_q = q;
        last_rdy = rdy;
    end

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("data=%s", data_path)) begin
            $display("model_tb: +vdd and +data are needed");
            $fatal(1);
        end
        data_file = $fopen(data_path, "w");
        if (data_file == 0) begin
            $display("model_tb: cannot open %s", data_path);
            $fatal(1);
        end
        $fwrite(data_file, "time");
        for (int bit_index = 0; bit_index < 16; bit_index++)
            $fwrite(data_file, " v(q%0d)", bit_index);
        $fwrite(data_file, " v(rdy)\n");
        last_q = q;
        last_rdy = rdy;
        write_row(q, rdy);

`include "model_read_stimulus.svh"

        write_row(q, rdy);
        $fclose(data_file);
        $display("model: unknown_bits = %0d", dut.array.unknown_bits);
        $display("model: read_energy_fast_pj = %.4f", dut.array.read_energy_fast_pj);
        $display("model: read_energy_lp_pj = %.4f", dut.array.read_energy_lp_pj);
        $display("model: write_energy_pj = %.4f", dut.array.write_energy_pj);
        $display("model: leakage_idle_ua = %.4f", dut.array.leakage_idle_ua);
        $display("model: leakage_standby_ua = %.4f", dut.array.leakage_standby_ua);
        $display("model: reads = %0d", dut.array.reads_fast + dut.array.reads_lp);
        $display("model: writes = %0d", dut.array.writes);
        $display("model: energy_pj = %.4f", dut.array.energy_pj);
        $finish;
    end

endmodule
