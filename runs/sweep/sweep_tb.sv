`timescale 1ps/1fs

// Runs mismatch draws through the model, one ring period each, and writes each draw's rising edges.
// +draws=FILE holds "draws N", then for every draw "draw I" and for every lane
// "offset_ps LANE CORE LATCH DRIVER" and "trim_ps LANE D0 .. D31", in ps.
// +codes=FILE holds "draws N", then "codes I C0 C1 C2 C3" for every draw.
// +edges=FILE receives "edges I E0 E1 E2 E3", each rising edge of ph0 to ph3 in ps after the rise
// of p0 in that period, and a last line "done N".
module sweep_tb;

  localparam real HALF_PERIOD_PS = 625.0;
  localparam int LANES = 4;
  localparam int CODES = 32;

  logic       ref_clk = 1'b1;
  logic       ring_rst = 1'b1;
  logic       seed_load = 1'b0;
  logic [1:0] seed_sel = 2'd0;
  logic [4:0] code [LANES] = '{5'd16, 5'd16, 5'd16, 5'd16};
  logic       clk100, ph0, ph1, ph2, ph3;
  logic [3:0] snap;

  tubquadphase dut (
    .ref_clk(ref_clk), .ring_rst(ring_rst), .seed_load(seed_load), .seed_sel(seed_sel),
    .trim0(code[0]), .trim1(code[1]), .trim2(code[2]), .trim3(code[3]),
    .vref0(0.8), .vref1(0.8), .vref2(0.8), .vref3(0.8),
    .clk100(clk100), .snap(snap), .ph0(ph0), .ph1(ph1), .ph2(ph2), .ph3(ph3)
  );

  always #(HALF_PERIOD_PS) ref_clk = ~ref_clk;

  realtime start = 0;
  realtime rise [LANES] = '{0, 0, 0, 0};
  always @(posedge dut.p[0]) start = $realtime;
  always @(posedge ph0) rise[0] = $realtime;
  always @(posedge ph1) rise[1] = $realtime;
  always @(posedge ph2) rise[2] = $realtime;
  always @(posedge ph3) rise[3] = $realtime;

  // $isunknown of this concatenation reported known phases as unknown in Icarus 13, so the parity is tested
  bit running = 1'b0;
  always @(ph0, ph1, ph2, ph3)
    if (running && (^{ph0, ph1, ph2, ph3} === 1'bx))
      $fatal(1, "sweep_tb: a phase is unknown");

  int draws_file, codes_file, edges_file;
  string draws_path, codes_path;

  function automatic void expect_name(input int file, input string path, input string wanted);
    string name;
    if ($fscanf(file, "%s", name) != 1 || name != wanted)
      $fatal(1, "sweep_tb: %s: expected %s", path, wanted);
  endfunction

  function automatic int read_count(input int file, input string path);
    int count;
    expect_name(file, path, "draws");
    if ($fscanf(file, "%d", count) != 1 || count < 1)
      $fatal(1, "sweep_tb: %s: bad draw count", path);
    return count;
  endfunction

  task automatic set_lane(input int lane, input int index, input real delay);
    case (lane)
      0: dut.lane0.set_trim(index, delay);
      1: dut.lane1.set_trim(index, delay);
      2: dut.lane2.set_trim(index, delay);
      3: dut.lane3.set_trim(index, delay);
    endcase
  endtask

  task automatic set_offset(input int lane, input real delay);
    case (lane)
      0: dut.lane0.set_offset(delay);
      1: dut.lane1.set_offset(delay);
      2: dut.lane2.set_offset(delay);
      3: dut.lane3.set_offset(delay);
    endcase
  endtask

  // one draw's tables, offsets and codes, loaded between pulses
  task automatic load(input int draw);
    int number, lane, found, wanted [LANES];
    real core, latch, driver, delay;

    expect_name(draws_file, draws_path, "draw");
    if ($fscanf(draws_file, "%d", number) != 1 || number != draw)
      $fatal(1, "sweep_tb: %s: expected draw %0d", draws_path, draw);
    for (int expected = 0; expected < LANES; expected++) begin
      expect_name(draws_file, draws_path, "offset_ps");
      found = $fscanf(draws_file, "%d %f %f %f", lane, core, latch, driver);
      if (found != 4 || lane != expected)
        $fatal(1, "sweep_tb: %s: draw %0d: bad offset_ps line for lane %0d", draws_path, draw, expected);
      set_offset(lane, core + latch + driver);
      expect_name(draws_file, draws_path, "trim_ps");
      if ($fscanf(draws_file, "%d", lane) != 1 || lane != expected)
        $fatal(1, "sweep_tb: %s: draw %0d: bad trim_ps line for lane %0d", draws_path, draw, expected);
      for (int index = 0; index < CODES; index++) begin
        if ($fscanf(draws_file, "%f", delay) != 1)
          $fatal(1, "sweep_tb: %s: draw %0d: lane %0d has no delay for code %0d", draws_path, draw, lane, index);
        set_lane(lane, index, delay);
      end
    end

    expect_name(codes_file, codes_path, "codes");
    found = $fscanf(codes_file, "%d %d %d %d %d", number, wanted[0], wanted[1], wanted[2], wanted[3]);
    if (found != 5 || number != draw)
      $fatal(1, "sweep_tb: %s: bad codes line for draw %0d", codes_path, draw);
    for (int index = 0; index < LANES; index++) begin
      if (wanted[index] < 0 || wanted[index] >= CODES)
        $fatal(1, "sweep_tb: %s: draw %0d: code %0d is out of range", codes_path, draw, wanted[index]);
      code[index] = wanted[index][4:0];
    end
  endtask

  function automatic bit at_end(input int file);
    string name;
    return $fscanf(file, "%s", name) != 1;
  endfunction

  initial begin : run
    string edges_path;
    int count;

    if (!$value$plusargs("draws=%s", draws_path) || !$value$plusargs("codes=%s", codes_path)
        || !$value$plusargs("edges=%s", edges_path))
      $fatal(1, "sweep_tb: needs +draws=FILE, +codes=FILE and +edges=FILE");
    draws_file = $fopen(draws_path, "r");
    if (draws_file == 0)
      $fatal(1, "sweep_tb: cannot open %s", draws_path);
    codes_file = $fopen(codes_path, "r");
    if (codes_file == 0)
      $fatal(1, "sweep_tb: cannot open %s", codes_path);
    count = read_count(draws_file, draws_path);
    if (read_count(codes_file, codes_path) != count)
      $fatal(1, "sweep_tb: %s and %s hold different draw counts", draws_path, codes_path);
    edges_file = $fopen(edges_path, "w");
    if (edges_file == 0)
      $fatal(1, "sweep_tb: cannot write %s", edges_path);

    // reset, then a seed of phase 0 two clk100 cycles later, as in the model bench
    #(40_100);
    ring_rst = 1'b0;
    running = 1'b1;
    load(0);
    #(20_000);
    seed_load = 1'b1;
    #(20_000);
    seed_load = 1'b0;

    // ph3 rises well before the next p0, so the next draw is loaded there
    for (int draw = 0; draw < count; draw++) begin
      @(posedge dut.p[0]);
      @(posedge ph3);
      for (int lane = 0; lane < LANES; lane++)
        if (rise[lane] <= start)
          $fatal(1, "sweep_tb: draw %0d: ph%0d did not rise in its period", draw, lane);
      $fdisplay(edges_file, "edges %0d %.6f %.6f %.6f %.6f", draw,
                rise[0] - start, rise[1] - start, rise[2] - start, rise[3] - start);
      if (draw + 1 < count)
        load(draw + 1);
    end

    if (!at_end(draws_file) || !at_end(codes_file))
      $fatal(1, "sweep_tb: %s or %s holds more than %0d draws", draws_path, codes_path, count);
    $fdisplay(edges_file, "done %0d", count);
    $fclose(edges_file);
    $finish;
  end

endmodule
