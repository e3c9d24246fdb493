`timescale 1ns/1ps

// scalar pins in the order of the d_cosim instance, waits cut to a few cycles
module tqp_sequencer_cosim (
  input  logic clk100,
  input  logic rst_n,
  input  logic start_phase0,
  input  logic start_phase1,
  input  logic snap0,
  input  logic snap1,
  input  logic snap2,
  input  logic snap3,
  output logic ring_rst,
  output logic seed_load,
  output logic seed_sel0,
  output logic seed_sel1,
  output logic ready
);

  logic [3:0] reseeds;

  tqp_sequencer #(.BIAS_WAIT(1), .SERVO_WAIT(2)) sequencer (
    .clk100,
    .rst_n,
    .start_phase({start_phase1, start_phase0}),
    .snap({snap3, snap2, snap1, snap0}),
    .ring_rst,
    .seed_load,
    .seed_sel({seed_sel1, seed_sel0}),
    .ready,
    .reseeds
  );

endmodule
