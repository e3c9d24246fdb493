`timescale 1ns/1ps

`ifndef MODEL_RING
`define MODEL_RING model.ring
`endif
`ifndef MODEL_DIVIDER
`define MODEL_DIVIDER model.count
`endif

module tb_sequencer;

    parameter integer BIAS_WAIT = 1000;
    parameter integer SERVO_WAIT = 500;

    localparam real REF_PERIOD = 1.25;
    localparam integer REF_PER_CLK100 = 8;
    localparam real CLK100_PERIOD = REF_PER_CLK100 * REF_PERIOD;
    localparam integer START_LIMIT = (BIAS_WAIT + SERVO_WAIT + 200) * REF_PER_CLK100;
    localparam integer RESEED_LIMIT = (SERVO_WAIT + 200) * REF_PER_CLK100;
    localparam integer SETTLE = 400;

    // reference, held low while stopped
    logic ref_on = 1'b1;
    logic ref_clk = 1'b0;

    always begin
        #(REF_PERIOD / 2);
        ref_clk = ref_on ? ~ref_clk : 1'b0;
    end

    // sequencer
    logic rst_n = 1'b1;
    logic [1:0] start_phase = 2'd0;
    logic clk100;
    logic [3:0] snap;
    logic [3:0] words;
    logic ring_rst;
    logic seed_load;
    logic [1:0] seed_sel;
    logic ready;
    logic [3:0] reseeds;

    // bench-chosen snapshot words in place of the model's
    logic override = 1'b0;
    logic [3:0] override_word = 4'b0000;

    assign words = override ? override_word : snap;

    tqp_sequencer #(.BIAS_WAIT(BIAS_WAIT), .SERVO_WAIT(SERVO_WAIT)) dut (
        .clk100,
        .rst_n,
        .start_phase,
        .snap(words),
        .ring_rst,
        .seed_load,
        .seed_sel,
        .ready,
        .reseeds
    );

    // pin skew between the sequencer and the model
    real reset_delay = 0.0;
    real load_delay = 0.0;
    logic ring_rst_pin = 1'b1;
    logic seed_load_pin = 1'b0;

    always @(ring_rst) ring_rst_pin <= #(reset_delay) ring_rst;
    always @(seed_load) seed_load_pin <= #(load_delay) seed_load;

    logic [3:0] q;
    logic [3:0] p;

    tqp_logic model (
        .ref_clk,
        .ring_rst(ring_rst_pin),
        .seed_load(seed_load_pin),
        .seed_sel,
        .clk100,
        .snap,
        .q,
        .p
    );

    // bookkeeping
    integer failures = 0;
    integer cases_passed = 0;
    integer cases_run = 0;
    integer case_start = 0;
    string case_name = "start-up";

    task automatic fail(input string what);
        failures += 1;
        $display("  check failed in %s at %0t ps: %s", case_name, $time, what);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_start = failures;
        cases_run += 1;
    endtask

    task automatic end_case;
        if (failures == case_start) begin
            cases_passed += 1;
            $display("case passed: %s", case_name);
        end else begin
            $display("case failed: %s (%0d checks)", case_name, failures - case_start);
        end
    endtask

    // clk100 spacing
    realtime last_clk100 = -1.0e9;
    integer clk100_rises = 0;

    always @(posedge clk100) begin
        if ($realtime - last_clk100 < CLK100_PERIOD - 0.01)
            fail($sformatf("clk100 rose again after %.3f ns", $realtime - last_clk100));
        last_clk100 = $realtime;
        clk100_rises += 1;
    end

    // waits and the order of reset, select and load at the sequencer pins
    realtime last_release = -1.0e9;
    realtime last_reset_rise = -1.0e9;
    realtime last_reset_fall = -1.0e9;
    realtime last_select = -1.0e9;
    realtime last_load_edge = -1.0e9;
    realtime last_load_fall = -1.0e9;
    integer reset_rises = 0;
    integer load_falls = 0;

    always @(posedge rst_n) last_release = $realtime;

    always @(posedge ring_rst) begin
        last_reset_rise = $realtime;
        reset_rises += 1;
    end

    always @(negedge ring_rst) begin
        if (rst_n === 1'b1) begin
            if (last_reset_rise > last_release) begin
                if ($realtime - last_reset_rise < 2 * CLK100_PERIOD - 0.01)
                    fail("ring_rst high for less than two cycles");
            end else if ($realtime - last_release < BIAS_WAIT * CLK100_PERIOD - 0.01) begin
                fail("ring_rst released before the bias wait");
            end
        end
        last_reset_fall = $realtime;
    end

    always @(seed_sel) begin
        if (rst_n === 1'b1 && (seed_load === 1'b1 || $realtime == last_load_edge))
            fail("seed_sel moved while seed_load was high");
        last_select = $realtime;
    end

    always @(seed_load) begin
        last_load_edge = $realtime;
        if (seed_load === 1'b1 && rst_n === 1'b1) begin
            if (ring_rst !== 1'b0) fail("seed_load rose with ring_rst high");
            if ($realtime - last_reset_fall < CLK100_PERIOD - 0.01)
                fail("seed_load rose within a cycle of the ring_rst fall");
            if ($realtime - last_select < CLK100_PERIOD - 0.01)
                fail("seed_load rose within a cycle of a seed_sel change");
            if (seed_sel !== start_phase)
                fail($sformatf("seed_sel %0d, start_phase %0d", seed_sel, start_phase));
        end
    end

    always @(negedge seed_load) begin
        last_load_fall = $realtime;
        load_falls += 1;
    end

    always @(posedge ready)
        if (rst_n === 1'b1 && $realtime - last_load_fall < SERVO_WAIT * CLK100_PERIOD - 0.01)
            fail("ready rose before the servo wait");

    // reseed count never falls outside reset
    logic [3:0] last_reseeds = 4'd0;

    always @(reseeds) begin
        if (rst_n === 1'b1 && reseeds < last_reseeds)
            fail($sformatf("reseeds fell from %0d to %0d", last_reseeds, reseeds));
        last_reseeds = reseeds;
    end

    // ring contents
    logic check_ring = 1'b0;
    logic ring_failed = 1'b0;
    logic [3:0] first_token = 4'bxxxx;
    logic [3:0] previous_q = 4'b0000;

    always @(negedge ref_clk) begin
        if (check_ring && !ring_failed && $countones(q) != 1) begin
            fail($sformatf("ring holds %b", q));
            ring_failed = 1'b1;
        end
        if (previous_q == 4'b0000 && q != 4'b0000 && first_token === 4'bxxxx)
            first_token = q;
        previous_q = q;
    end

    // ready must hold through a settled window
    logic watch_ready = 1'b0;

    always @(negedge ready)
        if (watch_ready) fail("ready fell");

    // waits, all counted in reference cycles
    task automatic ref_cycles(input integer count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic wait_level(input logic level, input integer limit, input string what);
        integer cycles;
        cycles = 0;
        while (ready !== level && cycles < limit) begin
            @(posedge ref_clk);
            cycles += 1;
        end
        if (ready !== level) fail($sformatf("%s not seen within %0d reference cycles", what, limit));
    endtask

    task automatic hold_ready(input integer cycles);
        check_ring = 1'b1;
        ring_failed = 1'b0;
        watch_ready = 1'b1;
        ref_cycles(cycles);
        watch_ready = 1'b0;
        check_ring = 1'b0;
    endtask

    task automatic restart(input logic [1:0] phase);
        rst_n = 1'b0;
        ref_cycles(3 * REF_PER_CLK100);
        start_phase = phase;
        first_token = 4'bxxxx;
        rst_n = 1'b1;
        wait_level(1'b1, START_LIMIT, "ready");
    endtask

    task automatic expect_reseeds(input integer count);
        integer expected;
        expected = count > 15 ? 15 : count;
        if (reseeds !== 4'(expected)) fail($sformatf("reseeds %0d, expected %0d", reseeds, expected));
    endtask

    task automatic expect_seed;
        if (first_token !== 4'b0001 << start_phase)
            fail($sformatf("first token %b, start phase %0d", first_token, start_phase));
    endtask

    // one or more words of the bench's own, each seen at exactly one clk100 edge
    task automatic send_word(input logic [3:0] word);
        @(negedge clk100);
        override_word = word;
        override = 1'b1;
        @(negedge clk100);
        override = 1'b0;
    endtask

    // a repeating run of one bad and three good words
    logic pattern_on = 1'b0;
    integer pattern_step = 0;

    always @(negedge clk100)
        if (pattern_on) begin
            override_word = pattern_step % 4 == 0 ? 4'b1001 : 4'b0100;
            pattern_step += 1;
        end

    // replace the ring at mid-cycle and watch one reseed bring it back
    task automatic ring_upset(input logic [3:0] value);
        integer baseline;
        baseline = reseeds;
        @(negedge ref_clk);
        `MODEL_RING = value;
        first_token = 4'bxxxx;
        wait_level(1'b0, 40 * REF_PER_CLK100, "reseed");
        wait_level(1'b1, RESEED_LIMIT, "ready after the reseed");
        expect_seed;
        hold_ready(SETTLE);
        expect_reseeds(baseline + 1);
    endtask

    logic [3:0] illegal_counts[8] = '{4'b0010, 4'b0100, 4'b0101, 4'b0110,
                                      4'b1001, 4'b1010, 4'b1011, 4'b1101};

    initial begin
        integer baseline;
        integer mark;

        // every start phase from reset
        for (int phase = 0; phase < 4; phase++) begin
            begin_case($sformatf("seed from phase %0d", phase));
            restart(2'(phase));
            expect_seed;
            hold_ready(SETTLE);
            expect_reseeds(0);
            end_case;
        end

        // lost and doubled tokens
        begin_case("zero-token ring");
        ring_upset(4'b0000);
        end_case;

        begin_case("two-token ring");
        ring_upset(q | {q[1:0], q[3:2]});
        end_case;

        // one reference cycle of skew each way at the model's pins
        begin_case("ring_rst one reference cycle late");
        reset_delay = REF_PERIOD;
        restart(2'd1);
        expect_seed;
        hold_ready(SETTLE);
        expect_reseeds(0);
        ring_upset(4'b0000);
        reset_delay = 0.0;
        end_case;

        begin_case("seed_load one reference cycle late");
        load_delay = REF_PERIOD;
        restart(2'd2);
        expect_seed;
        hold_ready(SETTLE);
        expect_reseeds(0);
        ring_upset(4'b0000);
        load_delay = 0.0;
        end_case;

        // a stopped reference loses the ring and can leave the divider in any state
        begin_case("reference stopped and restarted");
        restart(2'd3);
        foreach (illegal_counts[index]) begin
            baseline = reseeds;
            @(negedge ref_clk);
            ref_on = 1'b0;
            #(200.0);
            `MODEL_DIVIDER = illegal_counts[index];
            `MODEL_RING = 4'b0000;
            first_token = 4'bxxxx;
            mark = clk100_rises;
            ref_on = 1'b1;
            wait_level(1'b0, 40 * REF_PER_CLK100, $sformatf("reseed after a stop in %b", illegal_counts[index]));
            wait_level(1'b1, RESEED_LIMIT, "ready after the stop");
            if (clk100_rises == mark) fail("clk100 did not restart");
            expect_seed;
            hold_ready(SETTLE);
            expect_reseeds(baseline + 1);
        end
        end_case;

        // bad words that must not start a reseed
        begin_case("one bad word");
        baseline = reseeds;
        watch_ready = 1'b1;
        send_word(4'b0000);
        ref_cycles(20 * REF_PER_CLK100);
        send_word(4'b0011);
        ref_cycles(20 * REF_PER_CLK100);
        watch_ready = 1'b0;
        expect_reseeds(baseline);
        end_case;

        begin_case("bad words apart");
        baseline = reseeds;
        watch_ready = 1'b1;
        send_word(4'b0000);
        send_word(4'b1111);
        ref_cycles(20 * REF_PER_CLK100);
        watch_ready = 1'b0;
        expect_reseeds(baseline);
        end_case;

        begin_case("two bad words in a row");
        baseline = reseeds;
        @(negedge clk100);
        override_word = 4'b0101;
        override = 1'b1;
        repeat (2) @(negedge clk100);
        override = 1'b0;
        wait_level(1'b0, 20 * REF_PER_CLK100, "reseed");
        wait_level(1'b1, RESEED_LIMIT, "ready after the reseed");
        hold_ready(SETTLE);
        expect_reseeds(baseline + 1);
        end_case;

        // bad words up to the last discarded one and then one more, which must count
        // as the first of a new run
        begin_case("discard window and bad count");
        baseline = reseeds;
        @(negedge clk100);
        override_word = 4'b0000;
        override = 1'b1;
        mark = load_falls;
        for (int cycle = 0; cycle < 40 * REF_PER_CLK100 && load_falls == mark; cycle++)
            @(posedge ref_clk);
        if (load_falls == mark) fail("no seed after two bad words");
        repeat (2) @(posedge clk100);
        #(1.0);
        override = 1'b0;
        wait_level(1'b1, RESEED_LIMIT, "ready after the reseed");
        hold_ready(SETTLE);
        expect_reseeds(baseline + 1);
        end_case;

        // never two bad words in a row and never four good ones, then only good words
        begin_case("four good words for ready");
        override_word = 4'b0000;
        override = 1'b1;
        pattern_on = 1'b1;
        rst_n = 1'b0;
        ref_cycles(3 * REF_PER_CLK100);
        rst_n = 1'b1;
        ref_cycles(START_LIMIT);
        if (ready !== 1'b0) fail("ready rose without four good words in a row");
        @(negedge clk100);
        pattern_on = 1'b0;
        override = 1'b0;
        wait_level(1'b1, 12 * REF_PER_CLK100, "ready after four good words");
        hold_ready(SETTLE);
        expect_reseeds(0);
        end_case;

        // state codes that no transition reaches
        begin_case("unused state codes");
        for (int code = 5; code < 8; code++) begin
            baseline = reseeds;
            @(negedge clk100);
            dut.state = 3'(code);
            repeat (2) @(posedge clk100);
            #(1.0);
            if (ring_rst !== 1'b1 || ready !== 1'b0) fail($sformatf("state %0d did not reset the ring", code));
            wait_level(1'b1, RESEED_LIMIT, "ready after an unused state");
            hold_ready(SETTLE);
            expect_reseeds(baseline + 1);
        end
        end_case;

        // a ring that never comes back
        begin_case("saturating reseed count");
        @(negedge clk100);
        override_word = 4'b0000;
        override = 1'b1;
        mark = reset_rises;
        for (int cycle = 0; cycle < 20 * 40 * REF_PER_CLK100 && reset_rises < mark + 20; cycle++)
            @(posedge ref_clk);
        if (reseeds !== 4'hf) fail($sformatf("reseeds %0d after 20 reseeds", reseeds));
        override = 1'b0;
        wait_level(1'b1, RESEED_LIMIT, "ready after the reseeds");
        expect_reseeds(15);
        rst_n = 1'b0;
        #(1.0);
        expect_reseeds(0);
        rst_n = 1'b1;
        end_case;

        $display("failures = %0d", failures);
        $display("cases_passed = %0d", cases_passed);
        $display("cases_run = %0d", cases_run);
        $finish;
    end

    // last resort against a hang; a stop here prints no figures
    initial begin
        #(80.0 * START_LIMIT * REF_PERIOD);
        $display("bench stopped at its cycle limit in %s", case_name);
        $finish;
    end

endmodule
