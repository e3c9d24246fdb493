`timescale 1ns/1ps

module tb_reset;

    parameter integer BIAS_WAIT = 20;
    parameter integer SERVO_WAIT = 10;

    logic clk100 = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'bx;
    logic [1:0] start_phase = 2'bxx;
    logic [3:0] snap = 4'bzzzz;
    logic ring_rst;
    logic seed_load;
    logic [1:0] seed_sel;
    logic ready;
    logic [3:0] reseeds;

    always begin
        #5.0;
        if (clock_on) clk100 = ~clk100;
    end

    tqp_sequencer #(.BIAS_WAIT(BIAS_WAIT), .SERVO_WAIT(SERVO_WAIT)) dut (
        .clk100,
        .rst_n,
        .start_phase,
        .snap,
        .ring_rst,
        .seed_load,
        .seed_sel,
        .ready,
        .reseeds
    );

    integer unknown_outputs = 0;
    integer checks = 0;

    task automatic check(input string when);
        logic [8:0] outputs;
        outputs = {ring_rst, seed_load, seed_sel, ready, reseeds};
        checks += 1;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs += 1;
                $display("unknown output bit %0d (%b) %s at %0t ps", bit_index, outputs, when, $time);
            end
    endtask

    task automatic cycles(input integer count, input string when);
        repeat (count) begin
            @(posedge clk100);
            #1.0;
            check(when);
        end
    endtask

    initial begin
        // reset with no clock and unknown inputs
        #2.0;
        rst_n = 1'b0;
        #1.0;
        check("at reset without a clock");

        clock_on = 1'b1;
        cycles(8, "in reset with unknown inputs");

        // release with the snapshot still floating
        @(negedge clk100);
        rst_n = 1'b1;
        cycles(BIAS_WAIT / 2, "after release with unknown inputs");

        // known inputs through a seed and a reseed
        start_phase = 2'd2;
        snap = 4'b0000;
        cycles(BIAS_WAIT + 20, "after release");
        snap = 4'b0100;
        cycles(SERVO_WAIT + 20, "while running");
        if (ready !== 1'b1) $display("note: ready did not rise in the reset test");

        // reset again between clock edges
        #2.0;
        rst_n = 1'b0;
        start_phase = 2'bxx;
        snap = 4'bxxxx;
        #1.0;
        check("at a reset while running");
        cycles(4, "in the second reset");

        $display("output_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
