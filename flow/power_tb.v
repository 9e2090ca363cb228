`timescale 1ns / 1ps

module power_tb;

    // low-power mode, a read and a write alternating at 1 MHz
    localparam real PERIOD = 62.5;
    localparam real INPUT_DELAY = 0.3 * PERIOD;
    localparam integer ACCESSES = 16;
    localparam integer TICKS_PER_ACCESS = 16;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg mode = 1'b0;
    reg sleep = 1'b0;
    reg re = 1'b0;
    reg we = 1'b0;
    reg [3:0] ra = 4'd0;
    reg [3:0] wa = 4'd0;
    reg [15:0] d = 16'd0;
    wire pre_n, rwle, wwle, wde, sae_f, sae_l, sal, bias_en, rdy, asleep;
    wire [3:0] raq, waq;
    wire [15:0] wd;

    rf_sequencer dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .sleep(sleep), .re(re), .we(we),
        .ra(ra), .wa(wa), .d(d),
        .pre_n(pre_n), .rwle(rwle), .wwle(wwle), .wde(wde), .sae_f(sae_f), .sae_l(sae_l),
        .sal(sal), .bias_en(bias_en), .rdy(rdy), .asleep(asleep),
        .raq(raq), .waq(waq), .wd(wd)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer read_pulses = 0;
    integer write_pulses = 0;
    always @(posedge rwle) read_pulses = read_pulses + 1;
    always @(posedge wwle) write_pulses = write_pulses + 1;

    reg [1023:0] vcd;
    integer tick;
    integer access;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("power_tb: no +vcd=FILE given");
            $finish_and_return(1);
        end

        // reset and wake-up
        repeat (2) @(posedge clk);
        #(INPUT_DELAY) rst_n = 1'b1;
        tick = 0;
        while (!rdy && tick < 400) begin
            @(posedge clk);
            tick = tick + 1;
        end
        if (!rdy) begin
            $display("power_tb: RDY still low after %0d ticks", tick);
            $finish_and_return(1);
        end

        // The trace starts after the wake-up count, which the power figure leaves out.
        @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        read_pulses = 0;
        write_pulses = 0;

        // alternating accesses, each request held for the one sampling edge
        for (access = 0; access < ACCESSES; access = access + 1) begin
            #(INPUT_DELAY);
            if (access % 2 == 0) begin
                re = 1'b1;
                ra = access[4:1];
            end else begin
                we = 1'b1;
                wa = access[4:1];
                d = access[1] ? 16'h5555 : 16'haaaa;
            end
            @(posedge clk);
            #(INPUT_DELAY);
            re = 1'b0;
            we = 1'b0;
            repeat (TICKS_PER_ACCESS - 1) @(posedge clk);
        end

        $dumpflush;
        if (read_pulses != ACCESSES / 2 || write_pulses != ACCESSES / 2) begin
            $display("power_tb: %0d read and %0d write wordline pulses, %0d each expected",
                     read_pulses, write_pulses, ACCESSES / 2);
            $finish_and_return(1);
        end
        $display("power_tb: %0d accesses, %0d ticks each", ACCESSES, TICKS_PER_ACCESS);
        $finish;
    end

endmodule
