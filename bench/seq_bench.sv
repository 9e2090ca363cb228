`timescale 1ns/1ps

module seq_bench;

    localparam real FAST_HALF = 3.125;
    localparam real LOW_POWER_HALF = 31.25;
    localparam int WAKE_TICKS = 192;
    localparam int EDGE_LIMIT = 20000;

    // lines with a window in the access schedule
    localparam int PRE_N = 0;
    localparam int RWLE = 1;
    localparam int SAE_F = 2;
    localparam int SAE_L = 3;
    localparam int SAL = 4;
    localparam int WDE = 5;
    localparam int WWLE = 6;
    localparam int LINES = 7;

    // other checked items, each reported once a phase
    localparam int BIAS_EN = 7;
    localparam int RDY = 8;
    localparam int ASLEEP = 9;
    localparam int RAQ = 10;
    localparam int WAQ = 11;
    localparam int WD = 12;
    localparam int ITEMS = 13;

    logic clk = 1'b0;
    logic rst_n, mode, sleep, re, we;
    logic [3:0] ra, wa;
    logic [15:0] d, q;
    logic rdy, asleep;

    kiedualport_model dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .sleep(sleep), .re(re), .we(we),
        .ra(ra), .wa(wa), .d(d), .q(q), .rdy(rdy), .asleep(asleep)
    );

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // clock
    real half_ns = FAST_HALF;
    real half_now = FAST_HALF;
    logic clock_on = 1'b1;

    always begin
        wait (clock_on);
        half_now = half_ns;
        #(half_now) clk = 1'b1;
        #(half_now) clk = 1'b0;
    end

    // schedule from the architecture, in half ticks after the sampling edge
    function automatic logic scheduled(input int line, input logic fast, input logic reading,
                                       input logic writing, input int half);
        int first, last;
        case (line)
            PRE_N: begin first = 1; last = fast ? 6 : 4; end
            RWLE: begin first = 1; last = fast ? 5 : 3; end
            SAE_F: begin first = 2; last = fast ? 5 : 2; end
            SAE_L: begin first = 2; last = fast ? 2 : 3; end
            SAL: begin first = 2; last = fast ? 5 : 3; end
            WDE: begin first = fast ? 7 : 5; last = fast ? 12 : 8; end
            default: begin first = fast ? 7 : 5; last = fast ? 11 : 7; end
        endcase
        return (line < WDE ? reading : writing) && half >= first && half < last;
    endfunction

    function automatic int access_halves(input logic fast);
        return fast ? 16 : 32;
    endfunction

    // the last line of an access returns to rest here
    function automatic int lines_done(input logic fast);
        return fast ? 12 : 8;
    endfunction

    // first half tick at which Q must hold the word read
    function automatic int data_valid(input logic fast);
        return fast ? 6 : 4;
    endfunction

    function automatic logic line_level(input int line);
        case (line)
            PRE_N: return dut.sequencer.pre_n;
            RWLE: return dut.sequencer.rwle;
            SAE_F: return dut.sequencer.sae_f;
            SAE_L: return dut.sequencer.sae_l;
            SAL: return dut.sequencer.sal;
            WDE: return dut.sequencer.wde;
            default: return dut.sequencer.wwle;
        endcase
    endfunction

    function automatic string line_name(input int line);
        case (line)
            PRE_N: return "pre_n";
            RWLE: return "rwle";
            SAE_F: return "sae_f";
            SAE_L: return "sae_l";
            SAL: return "sal";
            WDE: return "wde";
            default: return "wwle";
        endcase
    endfunction

    // half-open windows, such as "2 until 5"
    function automatic string halves(input logic [31:0] mask, input int count);
        string text;
        int first;
        text = "";
        first = -1;
        for (int half = 0; half <= count; half++) begin
            if (half < count && mask[half]) begin
                if (first < 0)
                    first = half;
            end else if (first >= 0) begin
                if (text != "")
                    text = {text, ", "};
                text = {text, $sformatf("%0d until %0d", first, half)};
                first = -1;
            end
        end
        if (text == "")
            text = "never";
        return text;
    endfunction

    // reference of the sequencer's state, stepped at every edge from the inputs alone
    typedef enum {IN_RESET, WAKING, IDLE, BUSY, STANDBY} phase_t;

    phase_t phase = IN_RESET;
    string phase_name = "reset";
    int phase_halves = 0;
    int phase_ticks = 0;
    logic from_standby = 1'b0;
    logic [ITEMS-1:0] flagged = '0;
    int rising_count = 0;

    logic [15:0] expected_memory [16];

    int access_count = 0;
    int half = 0;
    logic access_fast, access_read, access_write;
    logic [3:0] access_ra, access_wa;
    logic [15:0] access_d, access_data, access_old;
    logic [31:0] wanted [LINES];
    logic [31:0] seen [LINES];
    logic [31:0] unknown [LINES];
    logic [3:0] held_raq, held_waq;
    logic [15:0] held_wd;

    logic q_known = 1'b0;
    logic q_flagged;
    logic [15:0] q_word;
    string q_read;
    int reads_accepted = 0;
    int reads_aborted = 0;
    int reads_checked = 0;
    int reads_blind = 0;

    task automatic enter(input phase_t next, input string name);
        phase = next;
        phase_name = name;
        phase_halves = 0;
        phase_ticks = 0;
        flagged = '0;
    endtask

    task automatic start_access();
        string name;
        access_count++;
        half = 0;
        access_fast = mode;
        access_read = re;
        access_write = we;
        access_ra = ra;
        access_wa = wa;
        access_d = d;
        access_data = expected_memory[ra];
        access_old = expected_memory[wa];
        if (we)
            expected_memory[wa] = d;
        if (re)
            reads_accepted++;
        for (int line = 0; line < LINES; line++) begin
            seen[line] = '0;
            unknown[line] = '0;
            for (int step = 0; step < 32; step++)
                wanted[line][step] = scheduled(line, mode, re, we, step);
        end
        if (re && we)
            name = $sformatf("read %0d, write %0d", ra, wa);
        else if (re)
            name = $sformatf("read %0d", ra);
        else
            name = $sformatf("write %0d", wa);
        if (mode)
            enter(BUSY, $sformatf("fast access %0d (%s)", access_count, name));
        else
            enter(BUSY, $sformatf("low-power access %0d (%s)", access_count, name));
    endtask

    task automatic close_access(input int count);
        logic [31:0] mask;
        mask = count >= 32 ? '1 : (32'd1 << count) - 1;
        for (int line = 0; line < LINES; line++) begin
            if ((unknown[line] & mask) != 0)
                fail($sformatf("%s: %s unknown from half tick %s", phase_name, line_name(line),
                               halves(unknown[line], count)));
            else if ((seen[line] & mask) != (wanted[line] & mask))
                fail($sformatf("%s: %s high from half tick %s, expected %s", phase_name,
                               line_name(line), halves(seen[line], count),
                               halves(wanted[line], count)));
        end
    endtask

    task automatic decide();
        if (re || we)
            start_access();
        else if (sleep)
            enter(STANDBY, "standby");
        else if (phase != IDLE)
            enter(IDLE, "idle");
    endtask

    task automatic rising_edge();
        rising_count++;
        if (rising_count > EDGE_LIMIT)
            $fatal(1, "seq_bench: more than %0d clock ticks, stopped", EDGE_LIMIT);
        case (phase)
            WAKING: begin
                phase_ticks++;
                phase_halves++;
                if (phase_ticks == WAKE_TICKS)
                    enter(IDLE, "idle");
            end
            BUSY: begin
                half++;
                if (half == access_halves(access_fast)) begin
                    close_access(half);
                    decide();
                end
            end
            STANDBY: begin
                phase_halves++;
                if (!sleep) begin
                    enter(WAKING, "wake-up after standby");
                    from_standby = 1'b1;
                end
            end
            IDLE: decide();
            default: ;
        endcase
    endtask

    task automatic falling_edge();
        phase_halves++;
        if (phase == BUSY)
            half++;
    endtask

    task automatic abort_access();
        close_access(half + 1);
        if (access_read && half < data_valid(access_fast))
            reads_aborted++;
        if (access_write)
            expected_memory[access_wa] = half < (access_fast ? 7 : 5) ? access_old : 'x;
    endtask

    always @(negedge rst_n) begin
        if (phase == BUSY)
            abort_access();
        enter(IN_RESET, "reset");
        q_known = 1'b0;
        #0.01 check_slot();
    end

    always @(posedge rst_n) begin
        enter(WAKING, "wake-up after reset");
        from_standby = 1'b0;
    end

    always @(posedge clk)
        if (rst_n === 1'b1)
            rising_edge();

    always @(negedge clk)
        if (rst_n === 1'b1)
            falling_edge();

    // Outputs are compared before the middle of each half tick, where the stimulus moves the
    // inputs, so that a reset asserted there is never seen in the same slot.
    always @(clk) begin
        #(half_now * 0.4);
        check_slot();
    end

    function automatic string where();
        if (phase == BUSY)
            return $sformatf("half tick %0d", half);
        if (phase == WAKING)
            return $sformatf("tick %0d of %0d", phase_ticks, WAKE_TICKS);
        return $sformatf("half tick %0d of the phase", phase_halves);
    endfunction

    task automatic expect_level(input int item, input string name, input logic got,
                                input logic wanted_level);
        if (got !== wanted_level && !flagged[item]) begin
            flagged[item] = 1'b1;
            fail($sformatf("%s: %s is %b at %s, expected %b", phase_name, name, got, where(),
                           wanted_level));
        end
    endtask

    task automatic expect_word(input int item, input string name, input logic [15:0] got,
                               input logic [15:0] wanted_word);
        if (got !== wanted_word && !flagged[item]) begin
            flagged[item] = 1'b1;
            fail($sformatf("%s: %s is %0h at %s, expected %0h", phase_name, name, got, where(),
                           wanted_word));
        end
    endtask

    task automatic expect_rest(input logic standby_levels);
        for (int line = 0; line < LINES; line++)
            expect_level(line, line_name(line), line_level(line), line == PRE_N && standby_levels);
        expect_level(BIAS_EN, "bias_en", dut.sequencer.bias_en, !standby_levels);
    endtask

    task automatic check_slot();
        logic level;
        string place;
        case (phase)
            IN_RESET: begin
                expect_rest(1'b0);
                expect_level(RDY, "rdy", dut.sequencer.rdy, 1'b0);
                expect_level(ASLEEP, "asleep", dut.sequencer.asleep, 1'b0);
            end
            WAKING: begin
                expect_rest(1'b0);
                expect_level(RDY, "rdy", dut.sequencer.rdy, 1'b0);
                expect_level(ASLEEP, "asleep", dut.sequencer.asleep, from_standby && phase_halves == 0);
            end
            IDLE: begin
                expect_rest(1'b0);
                expect_level(RDY, "rdy", dut.sequencer.rdy, 1'b1);
                expect_level(ASLEEP, "asleep", dut.sequencer.asleep, 1'b0);
            end
            STANDBY: begin
                expect_rest(1'b1);
                expect_level(RDY, "rdy", dut.sequencer.rdy, 1'b0);
                expect_level(ASLEEP, "asleep", dut.sequencer.asleep, phase_halves >= 1);
            end
            BUSY: begin
                for (int line = 0; line < LINES; line++) begin
                    level = line_level(line);
                    if (level === 1'b1)
                        seen[line][half] = 1'b1;
                    else if (level !== 1'b0)
                        unknown[line][half] = 1'b1;
                end
                expect_level(BIAS_EN, "bias_en", dut.sequencer.bias_en, 1'b1);
                expect_level(ASLEEP, "asleep", dut.sequencer.asleep, 1'b0);
                if (half < lines_done(access_fast))
                    expect_level(RDY, "rdy", dut.sequencer.rdy, 1'b0);

                // the port that the access does not use must not move
                expect_word(RAQ, "raq", dut.sequencer.raq, access_read ? access_ra : held_raq);
                expect_word(WAQ, "waq", dut.sequencer.waq, access_write ? access_wa : held_waq);
                expect_word(WD, "wd", dut.sequencer.wd, access_write ? access_d : held_wd);

                if (access_read && half == 2)
                    q_known = 1'b0;
                if (access_read && half == data_valid(access_fast)) begin
                    if (^access_data === 1'bx) begin
                        reads_blind++;
                    end else begin
                        q_known = 1'b1;
                        q_flagged = 1'b0;
                        q_word = access_data;
                        q_read = phase_name;
                        reads_checked++;
                    end
                end
            end
            default: ;
        endcase
        held_raq = dut.sequencer.raq;
        held_waq = dut.sequencer.waq;
        held_wd = dut.sequencer.wd;

        if (q_known && !q_flagged) begin
            if (phase_name == q_read)
                place = where();
            else
                place = {where(), " of ", phase_name};
            if (^q === 1'bx) begin
                q_flagged = 1'b1;
                fail($sformatf("%s: q reads %h at %s, unknown bits", q_read, q, place));
            end else if (q !== q_word) begin
                q_flagged = 1'b1;
                fail($sformatf("%s: q reads %h at %s, expected %h", q_read, q, place, q_word));
            end
        end
    endtask

    // stimulus, which changes inputs only in the middle of a half tick
    task automatic tick();
        @(posedge clk);
        #(half_now / 2.0);
    endtask

    task automatic ticks(input int count);
        repeat (count) tick();
    endtask

    task automatic present(input logic read, input logic write, input logic [3:0] read_address,
                           input logic [3:0] write_address, input logic [15:0] data,
                           input logic taken);
        @(negedge clk);
        #(half_now / 2.0);
        re = read;
        we = write;
        ra = read_address;
        wa = write_address;
        d = data;
        @(posedge clk);
        #(half_now / 2.0);
        if (taken && !(phase == BUSY && half == 0))
            fail("bench: request ignored by the reference, expected taken");
        if (!taken && phase == BUSY && half == 0)
            fail("bench: request taken by the reference, expected ignored");
        re = 1'b0;
        we = 1'b0;
        ra = ~read_address;
        wa = ~write_address;
        d = ~data;
    endtask

    // one access, returning a tick before the next request
    task automatic access(input logic read, input logic write, input logic [3:0] read_address,
                          input logic [3:0] write_address, input logic [15:0] data);
        int start;
        present(read, write, read_address, write_address, data, 1'b1);
        start = rising_count;
        while (rising_count < start + access_halves(mode) / 2 - 1)
            tick();
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        access(1'b0, 1'b1, 4'd0, address, data);
    endtask

    task automatic read_word(input logic [3:0] address);
        access(1'b1, 1'b0, address, 4'd0, 16'h0000);
    endtask

    task automatic read_all();
        for (int word = 0; word < 16; word++)
            read_word(word);
    endtask

    // MODE and the clock period change together, a tick after the last access
    task automatic change_mode(input logic fast);
        tick();
        mode = fast;
        half_ns = fast ? FAST_HALF : LOW_POWER_HALF;
        ticks(2);
    endtask

    task automatic wait_until_ready();
        while (phase != IDLE)
            tick();
        tick();
    endtask

    // every word different, so that an address or bit slip shows
    function automatic logic [15:0] pattern(input int word, input int pass);
        logic [15:0] value;
        value = (16'h0001 << word) ^ {word[3:0], ~word[3:0], word[3:0], ~word[3:0]};
        return pass[0] ? ~value : value;
    endfunction

    initial begin
        mode = 1'b1;
        sleep = 1'b0;
        re = 1'b0;
        we = 1'b0;
        ra = 4'd0;
        wa = 4'd0;
        d = 16'h0000;
        rst_n <= 1'b0;
        for (int word = 0; word < 16; word++)
            expected_memory[word] = 'x;

        // reset and wake-up, with a write during the count
        ticks(4);
        rst_n = 1'b1;
        ticks(60);
        present(1'b1, 1'b1, 4'd5, 4'd5, 16'hdead, 1'b0);
        wait_until_ready();

        // fast mode: every word written, then read
        for (int word = 0; word < 16; word++)
            write_word(word, pattern(word, 0));
        read_all();

        // read and write in one access, on one word and on two
        access(1'b1, 1'b1, 4'd3, 4'd3, 16'h3c3c);
        read_word(4'd3);
        access(1'b1, 1'b1, 4'd9, 4'd10, 16'h0ff0);
        read_word(4'd10);
        read_word(4'd9);

        // a request in the middle of an access is ignored
        present(1'b0, 1'b1, 4'd0, 4'd12, 16'h1234, 1'b1);
        tick();
        present(1'b1, 1'b1, 4'd12, 4'd13, 16'hbeef, 1'b0);
        ticks(5);
        read_word(4'd12);
        read_word(4'd13);

        // standby without a request, the clock stopped, a request in standby and one in the
        // wake-up count
        tick();
        @(negedge clk);
        #(half_now / 2.0);
        sleep = 1'b1;
        ticks(4);
        present(1'b1, 1'b1, 4'd1, 4'd1, 16'hf00d, 1'b0);
        ticks(2);
        clock_on = 1'b0;
        #(200.0);
        if (asleep !== 1'b1)
            fail("standby: asleep low while the clock is stopped");
        clock_on = 1'b1;
        ticks(3);
        @(negedge clk);
        #(half_now / 2.0);
        sleep = 1'b0;
        ticks(100);
        present(1'b0, 1'b1, 4'd0, 4'd0, 16'hcafe, 1'b0);
        wait_until_ready();
        read_all();

        // low-power mode: every word written again, read, and read and write in one access
        change_mode(1'b0);
        for (int word = 0; word < 16; word++)
            write_word(word, pattern(word, 1));
        read_all();
        access(1'b1, 1'b1, 4'd6, 4'd6, 16'h6996);
        read_word(4'd6);
        access(1'b1, 1'b1, 4'd14, 4'd15, 16'h5aa5);
        read_word(4'd15);
        read_word(4'd14);

        // a request on the edge that carries SLEEP wins, and standby follows at the next idle edge
        sleep = 1'b1;
        present(1'b1, 1'b1, 4'd8, 4'd8, 16'h8888, 1'b1);
        sleep = 1'b0;
        ticks(access_halves(1'b0) / 2 - 1);
        @(negedge clk);
        #(half_now / 2.0);
        sleep = 1'b1;
        ticks(6);
        @(negedge clk);
        #(half_now / 2.0);
        sleep = 1'b0;
        wait_until_ready();
        read_word(4'd8);
        read_word(4'd0);

        // back to fast mode, then reset in the write phase of an access
        change_mode(1'b1);
        read_word(4'd15);
        present(1'b1, 1'b1, 4'd2, 4'd7, 16'h7777, 1'b1);
        ticks(4);
        rst_n = 1'b0;
        ticks(3);
        rst_n = 1'b1;
        ticks(20);
        present(1'b0, 1'b1, 4'd0, 4'd2, 16'h2222, 1'b0);
        wait_until_ready();
        write_word(4'd7, 16'h7007);
        read_all();
        ticks(2);

        if (reads_blind != 0)
            fail($sformatf("bench: %0d reads of words of unknown content", reads_blind));
        if (reads_checked != reads_accepted - reads_aborted)
            fail($sformatf("bench: %0d of %0d reads checked", reads_checked,
                           reads_accepted - reads_aborted));
        $display("%0d accesses, %0d reads checked", access_count, reads_checked);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
