`timescale 1ps/1fs

module tubquadphase (
  input  logic       ref_clk,
  input  logic       ring_rst,
  input  logic       seed_load,
  input  logic [1:0] seed_sel,
  input  logic [4:0] trim0,
  input  logic [4:0] trim1,
  input  logic [4:0] trim2,
  input  logic [4:0] trim3,
  input  real        vref0,
  input  real        vref1,
  input  real        vref2,
  input  real        vref3,
  output logic       clk100,
  output logic [3:0] snap,
  output logic       ph0,
  output logic       ph1,
  output logic       ph2,
  output logic       ph3
);

  logic [3:0] q;
  logic [3:0] p;

  tqp_logic control (
    .ref_clk(ref_clk), .ring_rst(ring_rst), .seed_load(seed_load), .seed_sel(seed_sel),
    .clk100(clk100), .snap(snap), .q(q), .p(p)
  );

  tqp_edge #(.LANE(0)) lane0 (.p(p[0]), .trim(trim0), .vref(vref0), .ph(ph0));
  tqp_edge #(.LANE(1)) lane1 (.p(p[1]), .trim(trim1), .vref(vref1), .ph(ph1));
  tqp_edge #(.LANE(2)) lane2 (.p(p[2]), .trim(trim2), .vref(vref2), .ph(ph2));
  tqp_edge #(.LANE(3)) lane3 (.p(p[3]), .trim(trim3), .vref(vref3), .ph(ph3));

endmodule
