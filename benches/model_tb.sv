`timescale 1ps/1fs

// Prints "rise_ps VREF DELAY" and "fall_ps VREF DELAY" for ph0, and "lane_rise_ps LANE VREF DELAY"
// for every lane, each from the reference falling edge that raised its p, at each vref of
// +compare=FILE (one value a line). Lane i runs on +codeI=N, else on +code=N, else on code 16.
module model_tb;

  localparam real HALF_PERIOD_PS = 625.0;
  localparam int SKIPPED = 2;
  localparam int MEASURED = 3;

  logic       ref_clk = 1'b1;
  logic       ring_rst = 1'b1;
  logic       seed_load = 1'b0;
  logic [1:0] seed_sel = 2'd0;
  logic [4:0] code [4] = '{5'd16, 5'd16, 5'd16, 5'd16};
  real        vref = 0.8;
  logic       clk100, ph0, ph1, ph2, ph3;
  logic [3:0] snap;

  tubquadphase dut (
    .ref_clk(ref_clk), .ring_rst(ring_rst), .seed_load(seed_load), .seed_sel(seed_sel),
    .trim0(code[0]), .trim1(code[1]), .trim2(code[2]), .trim3(code[3]),
    .vref0(vref), .vref1(vref), .vref2(vref), .vref3(vref),
    .clk100(clk100), .snap(snap), .ph0(ph0), .ph1(ph1), .ph2(ph2), .ph3(ph3)
  );

  always #(HALF_PERIOD_PS) ref_clk = ~ref_clk;

  // the reference falling edge is where p rises
  realtime started [4] = '{0, 0, 0, 0};
  real     delay [4] = '{0.0, 0.0, 0.0, 0.0};
  always @(posedge dut.p[0]) started[0] = $realtime;
  always @(posedge dut.p[1]) started[1] = $realtime;
  always @(posedge dut.p[2]) started[2] = $realtime;
  always @(posedge dut.p[3]) started[3] = $realtime;
  always @(posedge ph0) delay[0] = $realtime - started[0];
  always @(posedge ph1) delay[1] = $realtime - started[1];
  always @(posedge ph2) delay[2] = $realtime - started[2];
  always @(posedge ph3) delay[3] = $realtime - started[3];
  always @(ph0)
    if ($isunknown(ph0))
      $fatal(1, "model_tb: ph0 is unknown at vref %.4f V", vref);

  initial begin : run
    string path;
    int    file, value, found;
    real   volts, rise_sum, fall_sum;

    if ($value$plusargs("code=%d", value))
      code = '{value[4:0], value[4:0], value[4:0], value[4:0]};
    if ($value$plusargs("code0=%d", value)) code[0] = value[4:0];
    if ($value$plusargs("code1=%d", value)) code[1] = value[4:0];
    if ($value$plusargs("code2=%d", value)) code[2] = value[4:0];
    if ($value$plusargs("code3=%d", value)) code[3] = value[4:0];
    if (!$value$plusargs("compare=%s", path))
      $fatal(1, "model_tb: no +compare=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_tb: cannot open %s", path);

    // reset, then a seed of phase 0 two clk100 cycles later
    #(40_100);
    ring_rst = 1'b0;
    #(20_000);
    seed_load = 1'b1;
    #(20_000);
    seed_load = 1'b0;

    while ($fscanf(file, "%f", volts) == 1) begin
      vref = volts;
      repeat (SKIPPED) @(negedge ph0);
      rise_sum = 0.0;
      fall_sum = 0.0;
      repeat (MEASURED) begin
        @(negedge ph0);
        rise_sum += delay[0];
        fall_sum += $realtime - started[0];
      end
      $display("rise_ps %.6f %.4f", volts, rise_sum / MEASURED);
      $display("fall_ps %.6f %.4f", volts, fall_sum / MEASURED);
      for (int lane = 0; lane < 4; lane++)
        $display("lane_rise_ps %0d %.6f %.4f", lane, volts, delay[lane]);
    end
    $fclose(file);
    $finish;
  end

  initial begin
    #(2_000_000);
    $fatal(1, "model_tb: ph0 stopped");
  end

endmodule
