`timescale 1ns/1ps

module tqp_sequencer #(
    parameter integer BIAS_WAIT = 1000,
    parameter integer SERVO_WAIT = 500,
    parameter integer RESET_CYCLES = 2,
    parameter integer DISCARD_CYCLES = 3,
    parameter integer GOOD_WORDS = 4
) (
    input  logic       clk100,
    input  logic       rst_n,
    input  logic [1:0] start_phase,
    input  logic [3:0] snap,
    output logic       ring_rst,
    output logic       seed_load,
    output logic [1:0] seed_sel,
    output logic       ready,
    output logic [3:0] reseeds
);

    localparam integer WAITS = BIAS_WAIT > SERVO_WAIT ? BIAS_WAIT : SERVO_WAIT;
    localparam integer LONGEST = WAITS > RESET_CYCLES ? WAITS : RESET_CYCLES;
    localparam integer TIMER_BITS = $clog2(LONGEST + 1);
    localparam integer DISCARD_BITS = $clog2(DISCARD_CYCLES + 1);
    localparam integer GOOD_BITS = $clog2(GOOD_WORDS + 1);

    // state codes
    localparam logic [2:0] WAIT_BIAS = 3'd0;
    localparam logic [2:0] RESET_RING = 3'd1;
    localparam logic [2:0] SELECT = 3'd2;
    localparam logic [2:0] LOAD = 3'd3;
    localparam logic [2:0] RUN = 3'd4;

    // reset release
    logic [1:0] release_pipe;
    logic rst_sync_n;

    always_ff @(posedge clk100 or negedge rst_n)
        if (!rst_n) release_pipe <= 2'b00;
        else release_pipe <= {release_pipe[0], 1'b1};

    assign rst_sync_n = release_pipe[1];

    // snapshot synchroniser
    logic [3:0] snap_meta;
    logic [3:0] word;
    logic one_token;

    always_ff @(posedge clk100 or negedge rst_sync_n)
        if (!rst_sync_n) begin
            snap_meta <= 4'b0000;
            word <= 4'b0000;
        end else begin
            snap_meta <= snap;
            word <= snap_meta;
        end

    assign one_token = word == 4'b0001 || word == 4'b0010 || word == 4'b0100 || word == 4'b1000;

    // yosys's fsm passes re-encode the register and drop unreachable codes together
    // with the default branch, so the state register is kept out of them
    (* fsm_encoding = "none" *) logic [2:0] state;
    logic [2:0] next;
    logic reseed;
    logic [TIMER_BITS-1:0] timer;
    logic [DISCARD_BITS-1:0] discard;
    logic bad_word;
    logic [GOOD_BITS-1:0] good_words;

    // next state
    always_comb begin
        next = state;
        reseed = 1'b0;
        case (state)
            WAIT_BIAS: if (timer == 0) next = RESET_RING;
            RESET_RING: if (timer == 0) next = SELECT;
            SELECT: next = LOAD;
            LOAD: next = RUN;
            RUN:
                if (discard == 0 && !one_token && bad_word) begin
                    next = RESET_RING;
                    reseed = 1'b1;
                end
            default: begin
                next = RESET_RING;
                reseed = 1'b1;
            end
        endcase
    end

    always_ff @(posedge clk100 or negedge rst_sync_n)
        if (!rst_sync_n) begin
            state <= WAIT_BIAS;
            timer <= TIMER_BITS'(BIAS_WAIT - 1);
            discard <= DISCARD_BITS'(DISCARD_CYCLES);
            bad_word <= 1'b0;
            good_words <= '0;
            ring_rst <= 1'b1;
            seed_load <= 1'b0;
            seed_sel <= 2'b00;
            ready <= 1'b0;
            reseeds <= 4'd0;
        end else begin
            state <= next;

            // outputs follow the next state
            ring_rst <= next == WAIT_BIAS || next == RESET_RING;
            seed_load <= next == LOAD;
            if (next == SELECT) seed_sel <= start_phase;

            // waits
            if (next != state)
                case (next)
                    RESET_RING: timer <= TIMER_BITS'(RESET_CYCLES - 1);
                    RUN: timer <= TIMER_BITS'(SERVO_WAIT);
                    default: timer <= '0;
                endcase
            else if (timer != 0)
                timer <= timer - 1'b1;

            // snapshot checks
            if (state != RUN || next != RUN) begin
                discard <= DISCARD_BITS'(DISCARD_CYCLES);
                bad_word <= 1'b0;
                good_words <= '0;
            end else if (discard != 0) begin
                discard <= discard - 1'b1;
            end else if (one_token) begin
                bad_word <= 1'b0;
                if (good_words != GOOD_WORDS) good_words <= good_words + 1'b1;
            end else begin
                bad_word <= 1'b1;
                good_words <= '0;
            end

            if (next != RUN) ready <= 1'b0;
            else if (timer == 0 && good_words == GOOD_WORDS) ready <= 1'b1;

            if (reseed && reseeds != 4'hf) reseeds <= reseeds + 1'b1;
        end

endmodule
