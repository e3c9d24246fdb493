`timescale 1ns/1ps

module tqp_logic (
  input  logic       ref_clk,
  input  logic       ring_rst,
  input  logic       seed_load,
  input  logic [1:0] seed_sel,
  output logic       clk100,
  output logic [3:0] snap,
  output logic [3:0] q,
  output logic [3:0] p
);

  // divider: count[0] is j0 of the transistor counter
  logic [3:0] count = 4'b0000;
  logic       clk100_state = 1'b0;

  // synchronisers and load hold
  logic reset_meta = 1'b0, reset_sync = 1'b0;
  logic load_meta = 1'b0, load_sync = 1'b0, load_pulse = 1'b0;

  logic [3:0] ring = 4'b0000;
  logic [3:0] snapshot = 4'b0000;
  logic [3:0] seed;
  logic       snap_enable;

  assign seed = 4'b0001 << seed_sel;
  assign snap_enable = count[3] & ~count[2];

  // johnson counter, corrected through j1
  always_ff @(posedge ref_clk) begin
    count[0] <= ~count[3];
    count[1] <= count[0] & (count[1] | ~count[3]);
    count[2] <= count[1];
    count[3] <= count[2];
  end

  // clk100 rises only on the step into 1111 and is held through the rest of the high half,
  // so from an illegal state it stays low and never rises twice within eight cycles
  always_ff @(posedge ref_clk)
    clk100_state <= (count == 4'b0111)
                  | (clk100_state & count[3] & count[2] & (count[1] | ~count[0]));

  // the load is held on while the synchronised reset is high, because the two pins
  // pass separate synchronisers and a reset released late would clear the seed
  always_ff @(posedge ref_clk) begin
    reset_meta <= ring_rst;
    reset_sync <= reset_meta;
    load_meta  <= seed_load;
    load_sync  <= load_meta;
    load_pulse <= load_meta & (~load_sync | reset_meta);
  end

  // ring, seed mux ahead of reset
  always_ff @(posedge ref_clk)
    for (int stage = 0; stage < 4; stage++)
      ring[stage] <= load_pulse ? seed[stage] : (reset_sync ? 1'b0 : ring[(stage + 3) % 4]);

  always_ff @(posedge ref_clk)
    if (snap_enable)
      snapshot <= ring;

  assign clk100 = clk100_state;
  assign snap = snapshot;
  assign q = ring;
  assign p = ring & {4{~ref_clk}};

endmodule
