// Behavioural model of the kit's clock gate sky130_fd_sc_hd__dlclkp_1, for simulation only.
// Synthesis maps the instance to the kit's own cell and never reads this file.
module sky130_fd_sc_hd__dlclkp_1 (
    input  logic GATE,
    input  logic CLK,
    output logic GCLK
);

    logic enable;

    always_latch
        if (!CLK)
            enable = GATE;

    assign GCLK = CLK & enable;

endmodule
