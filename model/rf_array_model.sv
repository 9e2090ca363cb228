`timescale 1ns / 1ps
`include "default.svh"

// Times are in ns, capacitance in fF, current in uA, energy in pJ, so uA * ns / fF is volts.
module rf_array_model #(
    parameter real VDD = `RF_VDD,
    parameter real VREF = `RF_VREF,
    parameter real DECODER_NS = `RF_DECODER_NS,
    parameter real WRITE_DECODER_NS = `RF_WRITE_DECODER_NS,
    parameter real WRITE_MIN_NS = `RF_WRITE_MIN_NS,
    parameter real RBL_FF = `RF_RBL_FF,
    parameter real RBL_READ_FF = `RF_RBL_READ_FF,
    parameter real READ_UA = `RF_READ_UA,
    parameter real LEAK15_UA = `RF_LEAK15_UA,
    parameter real OFFSET_V = `RF_OFFSET_V,
    parameter real WAKE_NS = `RF_WAKE_NS,
    parameter real TAIL_FAST_UA = `RF_TAIL_FAST_UA,
    parameter real TAIL_LP_UA = `RF_TAIL_LP_UA,
    parameter real SENSE_RISE_FF = `RF_SENSE_RISE_FF,
    parameter real SENSE_RISE_OUT_NS = `RF_SENSE_RISE_OUT_NS,
    parameter real SENSE_FALL_FF = `RF_SENSE_FALL_FF,
    parameter real SENSE_FALL_OUT_NS = `RF_SENSE_FALL_OUT_NS,
    parameter real SENSE_SWING_V = `RF_SENSE_SWING_V,
    parameter real READ_FAST_PJ = `RF_READ_FAST_PJ,
    parameter real READ_LP_PJ = `RF_READ_LP_PJ,
    parameter real WRITE_PJ = `RF_WRITE_PJ,
    parameter real LEAK_IDLE_UA = `RF_LEAK_IDLE_UA,
    parameter real LEAK_STANDBY_UA = `RF_LEAK_STANDBY_UA
) (
    input  logic        bias_en,
    input  logic        pre_n,
    input  logic        rwle,
    input  logic        wwle,
    input  logic        wde,
    input  logic        sae_f,
    input  logic        sae_l,
    input  logic        sal,
    input  logic [3:0]  raq,
    input  logic [3:0]  waq,
    input  logic [15:0] wd,
    output logic [15:0] q
);

    localparam real NEVER = 1.0e30;

    logic [15:0] memory [0:15];

    // energy and leakage, read hierarchically by testbenches
    real read_energy_fast_pj = READ_FAST_PJ;
    real read_energy_lp_pj = READ_LP_PJ;
    real write_energy_pj = WRITE_PJ;
    real leakage_idle_ua = LEAK_IDLE_UA;
    real leakage_standby_ua = LEAK_STANDBY_UA;
    real energy_pj = 0.0;
    real leakage_ua = LEAK_STANDBY_UA;
    int reads_fast = 0;
    int reads_lp = 0;
    int writes = 0;
    int unknown_bits = 0;

    initial q = 'x;

    always @(bias_en) leakage_ua = bias_en === 1'b1 ? LEAK_IDLE_UA : LEAK_STANDBY_UA;

    // bias wake-up
    real awake_at = NEVER;
    always @(bias_en)
        awake_at = bias_en === 1'b1 ? $realtime + WAKE_NS : NEVER;

    // read wordline and bitline
    real wordline_at = NEVER;
    real release_at = NEVER;
    logic [3:0] read_row;

    always @(posedge rwle) begin
        read_row = raq;
        wordline_at = $realtime + DECODER_NS;
    end

    always @(pre_n)
        release_at = pre_n === 1'b1 ? $realtime : NEVER;

    function automatic real max_real(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // RBL(t) = VDD - I * (t - t0) / C_rbl, the read stack for a stored one, 15 cells' leakage for a zero.
    // The read uses the capacitance that the bench's discharge rate gives with the static read
    // current, which takes in the wordline's rise and the charge of the stack's middle node.
    function automatic real bitline(input logic value, input real at);
        real start;
        if (release_at >= NEVER)
            return VDD;
        if (value) begin
            start = max_real(release_at, wordline_at);
            return at <= start ? VDD - LEAK15_UA * (at - release_at) / RBL_FF
                               : VDD - LEAK15_UA * (start - release_at) / RBL_FF - READ_UA * (at - start) / RBL_READ_FF;
        end
        return VDD - LEAK15_UA * (at - release_at) / RBL_FF;
    endfunction

    // a discharging bitline is sensed once it is the offset below VREF
    function automatic real crossing_time();
        real start;
        start = max_real(release_at, wordline_at);
        return start + (VDD - (VREF - OFFSET_V)) * RBL_READ_FF / READ_UA;
    endfunction

    // t = output stage + C * swing / I_tail for each output edge
    function automatic real sense_delay(input logic value, input logic fast);
        real tail;
        tail = fast ? TAIL_FAST_UA : TAIL_LP_UA;
        return value ? SENSE_RISE_OUT_NS + SENSE_RISE_FF * SENSE_SWING_V / tail
                     : SENSE_FALL_OUT_NS + SENSE_FALL_FF * SENSE_SWING_V / tail;
    endfunction

    // sense window
    int read_id = 0;
    logic window_open = 1'b0;
    logic [15:0] word;
    real due_one, due_zero;

    task automatic settle(input int id, input logic value, input real due);
        #(due - $realtime);
        // the open latch passes the resting amplifier output first, so every bit dips low
        if (id == read_id && window_open)
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (word[bit_index] === value || (!value && word[bit_index] === 1'b1 && due_one > $realtime))
                    q[bit_index] = value;
    endtask

    logic fast, valid;
    always @(posedge sae_f or posedge sae_l) begin
        fast = sae_f === 1'b1;
        read_id++;
        window_open = 1'b1;
        word = memory[read_row];
        if (fast) begin
            reads_fast++;
            energy_pj += READ_FAST_PJ;
        end else begin
            reads_lp++;
            energy_pj += READ_LP_PJ;
        end

        // a read needs the bias awake, the bitline released, the wordline up and one enable
        valid = bias_en === 1'b1 && $realtime >= awake_at && pre_n === 1'b1 && rwle === 1'b1
                && !(sae_f === 1'b1 && sae_l === 1'b1) && !$isunknown(read_row);
        if (!valid)
            word = 'x;
        due_one = max_real($realtime, crossing_time()) + sense_delay(1'b1, fast);
        due_zero = $realtime + sense_delay(1'b0, fast);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if ($isunknown(word[bit_index]))
                q[bit_index] = 1'bx;
        fork
            settle(read_id, 1'b1, due_one);
            settle(read_id, 1'b0, due_zero);
        join_none
    end

    // the latch closes: a bit still on its way, or a high bitline that drooped past the offset, is lost
    always @(negedge sal) begin
        if (window_open) begin
            window_open = 1'b0;
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                if (word[bit_index] === 1'b1
                    && (due_one > $realtime || bitline(1'b1, $realtime) > VREF - OFFSET_V))
                    q[bit_index] = 1'bx;
                if (word[bit_index] === 1'b0
                    && (due_zero > $realtime || bitline(1'b0, $realtime) < VREF + OFFSET_V))
                    q[bit_index] = 1'bx;
            end
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if ($isunknown(q[bit_index]))
                    unknown_bits++;
        end
    end

    // write: the write wordline follows WWLE by the decoder delay, and the cell flips while it
    // overlaps the write driver enable
    logic write_wordline = 1'b0;
    always @(wwle)
        write_wordline <= #(WRITE_DECODER_NS) wwle;

    logic writing;
    assign writing = write_wordline === 1'b1 && wde === 1'b1;

    real write_start;
    logic [3:0] write_row;
    always @(posedge writing) begin
        write_start = $realtime;
        write_row = waq;
    end

    always @(negedge writing) begin
        writes++;
        energy_pj += WRITE_PJ;
        if ($isunknown(write_row)) begin
            for (int row = 0; row < 16; row++)
                memory[row] = 'x;
        end else if ($realtime - write_start < WRITE_MIN_NS) begin
            memory[write_row] = 'x;
        end else begin
            memory[write_row] = wd;
        end
    end

endmodule
