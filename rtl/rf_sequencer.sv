module rf_sequencer #(
    parameter int WAKE_TICKS = 192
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
    output logic        pre_n,
    output logic        rwle,
    output logic        wwle,
    output logic        wde,
    output logic        sae_f,
    output logic        sae_l,
    output logic        sal,
    output logic        bias_en,
    output logic        rdy,
    output logic        asleep,
    output logic [3:0]  raq,
    output logic [3:0]  waq,
    output logic [15:0] wd
);

    // half ticks after the sampling edge
    localparam logic [4:0] READ_ON = 5'd1;
    localparam logic [4:0] SENSE_ON = 5'd2;
    localparam logic [4:0] FAST_SENSE_OFF = 5'd5;
    localparam logic [4:0] FAST_PRECHARGE_ON = 5'd6;
    localparam logic [4:0] FAST_WRITE_ON = 5'd7;
    localparam logic [4:0] FAST_WORD_OFF = 5'd11;
    localparam logic [4:0] FAST_WRITE_OFF = 5'd12;
    localparam logic [4:0] LOW_POWER_SENSE_OFF = 5'd3;
    localparam logic [4:0] LOW_POWER_PRECHARGE_ON = 5'd4;
    localparam logic [4:0] LOW_POWER_WRITE_ON = 5'd5;
    localparam logic [4:0] LOW_POWER_WORD_OFF = 5'd7;
    localparam logic [4:0] LOW_POWER_WRITE_OFF = 5'd8;

    localparam int WAKE_BITS = WAKE_TICKS > 1 ? $clog2(WAKE_TICKS) : 1;
    localparam logic [WAKE_BITS-1:0] WAKE_LAST = WAKE_BITS'(WAKE_TICKS - 1);

    logic re_q, we_q, mode_q;
    logic busy, standby, waking;
    logic [3:0] count;
    logic [WAKE_BITS-1:0] wake_count;

    // an output that changes on both edges is the xor of a rising-edge and a falling-edge flop
    logic pre_rise, pre_fall;
    logic sae_f_rise, sae_f_fall;
    logic sae_l_rise, sae_l_fall;
    logic sal_rise, sal_fall;
    logic wde_rise, wde_fall;

    assign pre_n = pre_rise ^ pre_fall;
    assign sae_f = sae_f_rise ^ sae_f_fall;
    assign sae_l = sae_l_rise ^ sae_l_fall;
    assign sal = sal_rise ^ sal_fall;
    assign wde = wde_rise ^ wde_fall;

    // decisions at a rising edge
    logic accept, sleep_take, wake_take, wake_done;
    assign accept = rdy & (re | we);
    assign sleep_take = ~busy & ~standby & sleep & ~accept;
    assign wake_take = standby & ~sleep;
    assign wake_done = waking & (wake_count == WAKE_LAST);

    logic standby_next;
    assign standby_next = sleep_take | (standby & ~wake_take);

    // mode table
    logic [4:0] sense_off, precharge_on, write_on, word_off, write_off;
    assign sense_off = mode_q ? FAST_SENSE_OFF : LOW_POWER_SENSE_OFF;
    assign precharge_on = mode_q ? FAST_PRECHARGE_ON : LOW_POWER_PRECHARGE_ON;
    assign write_on = mode_q ? FAST_WRITE_ON : LOW_POWER_WRITE_ON;
    assign word_off = mode_q ? FAST_WORD_OFF : LOW_POWER_WORD_OFF;
    assign write_off = mode_q ? FAST_WRITE_OFF : LOW_POWER_WRITE_OFF;

    logic [4:0] rise_half, fall_half;
    assign rise_half = {count + 4'd1, 1'b0};
    assign fall_half = {count, 1'b1};

    function automatic logic in_window(input logic [4:0] half, input logic [4:0] first,
                                       input logic [4:0] last);
        return half >= first && half < last;
    endfunction

    // line levels after the coming edge
    logic reading, writing;
    assign reading = busy & re_q;
    assign writing = busy & we_q;

    logic release_rise, sense_rise, drive_rise;
    assign release_rise = busy ? reading & in_window(rise_half, READ_ON, precharge_on) : standby_next;
    assign sense_rise = reading & in_window(rise_half, SENSE_ON, sense_off);
    assign drive_rise = writing & in_window(rise_half, write_on, write_off);

    logic release_fall, sense_fall, drive_fall, word_read_fall, word_write_fall;
    assign release_fall = busy ? reading & in_window(fall_half, READ_ON, precharge_on) : standby;
    assign sense_fall = reading & in_window(fall_half, SENSE_ON, sense_off);
    assign drive_fall = writing & in_window(fall_half, write_on, write_off);
    assign word_read_fall = reading & in_window(fall_half, READ_ON, sense_off);
    assign word_write_fall = writing & in_window(fall_half, write_on, word_off);

    logic standby_levels;
    assign standby_levels = standby & ~bias_en & pre_n & ~sae_f & ~sae_l & ~sal
                            & ~rwle & ~wwle & ~wde;

    // clock gates
    logic sample_clk, read_clk, write_clk, run_clk, wake_clk;
    logic run_enable, wake_enable;
    assign run_enable = busy | accept | sleep_take | wake_take | waking;
    assign wake_enable = waking | wake_take;

    sky130_fd_sc_hd__dlclkp_1 sample_gate (.GATE(accept), .CLK(clk), .GCLK(sample_clk));
    sky130_fd_sc_hd__dlclkp_1 read_gate (.GATE(accept & re), .CLK(clk), .GCLK(read_clk));
    sky130_fd_sc_hd__dlclkp_1 write_gate (.GATE(accept & we), .CLK(clk), .GCLK(write_clk));
    sky130_fd_sc_hd__dlclkp_1 run_gate (.GATE(run_enable), .CLK(clk), .GCLK(run_clk));
    sky130_fd_sc_hd__dlclkp_1 wake_gate (.GATE(wake_enable), .CLK(clk), .GCLK(wake_clk));

    // input registers
    // The address and data registers load only for their own port, so a read never moves the
    // write data lines and a write never moves the read decoder.
    always_ff @(posedge sample_clk or negedge rst_n) begin
        if (!rst_n) begin
            re_q <= 1'b0;
            we_q <= 1'b0;
            mode_q <= 1'b0;
        end else begin
            re_q <= re;
            we_q <= we;
            mode_q <= mode;
        end
    end

    always_ff @(posedge read_clk or negedge rst_n) begin
        if (!rst_n)
            raq <= '0;
        else
            raq <= ra;
    end

    always_ff @(posedge write_clk or negedge rst_n) begin
        if (!rst_n) begin
            waq <= '0;
            wd <= '0;
        end else begin
            waq <= wa;
            wd <= d;
        end
    end

    // tick counter and state
    always_ff @(posedge run_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            count <= '0;
            standby <= 1'b0;
            waking <= 1'b1;
            bias_en <= 1'b1;
            rdy <= 1'b0;
        end else begin
            standby <= standby_next;
            bias_en <= ~standby_next;
            if (accept) begin
                busy <= 1'b1;
                count <= '0;
                rdy <= 1'b0;
            end else if (busy) begin
                count <= count + 4'd1;
                if (rise_half == write_off) begin
                    busy <= 1'b0;
                    rdy <= 1'b1;
                end
            end else if (sleep_take) begin
                waking <= 1'b0;
                rdy <= 1'b0;
            end else if (wake_take) begin
                waking <= 1'b1;
            end else if (wake_done) begin
                waking <= 1'b0;
                rdy <= 1'b1;
            end
        end
    end

    always_ff @(posedge wake_clk or negedge rst_n) begin
        if (!rst_n)
            wake_count <= '0;
        else if (wake_take)
            wake_count <= '0;
        else if (!wake_done)
            wake_count <= wake_count + 1'b1;
    end

    // rising-edge lines
    always_ff @(posedge run_clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_rise <= 1'b0;
            sae_f_rise <= 1'b0;
            sae_l_rise <= 1'b0;
            sal_rise <= 1'b0;
            wde_rise <= 1'b0;
        end else begin
            pre_rise <= release_rise ^ pre_fall;
            sae_f_rise <= (sense_rise & mode_q) ^ sae_f_fall;
            sae_l_rise <= (sense_rise & ~mode_q) ^ sae_l_fall;
            sal_rise <= sense_rise ^ sal_fall;
            wde_rise <= drive_rise ^ wde_fall;
        end
    end

    // falling-edge lines
    always_ff @(negedge run_clk or negedge rst_n) begin
        if (!rst_n) begin
            pre_fall <= 1'b0;
            sae_f_fall <= 1'b0;
            sae_l_fall <= 1'b0;
            sal_fall <= 1'b0;
            wde_fall <= 1'b0;
            rwle <= 1'b0;
            wwle <= 1'b0;
            asleep <= 1'b0;
        end else begin
            pre_fall <= release_fall ^ pre_rise;
            sae_f_fall <= (sense_fall & mode_q) ^ sae_f_rise;
            sae_l_fall <= (sense_fall & ~mode_q) ^ sae_l_rise;
            sal_fall <= sense_fall ^ sal_rise;
            wde_fall <= drive_fall ^ wde_rise;
            rwle <= word_read_fall;
            wwle <= word_write_fall;
            asleep <= standby_levels;
        end
    end

endmodule
