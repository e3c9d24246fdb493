`timescale 1ps/1fs

// One lane's edges. The parameter file (+params=FILE) holds lines of a name and its values, in ps,
// V and V/ns:
//   core_ps LANE DELAY           reference falling edge to p rising, with the lane and tap loads
//   trim_ps LANE CODE DELAY      trim cell, p rising to its output rising, one line a code
//   trim_to_ph_ps DELAY          trim output rising to ph rising, latch and driver into the serializer load
//   offset_ps LANE DELAY         mismatch offset of the lane's rising edge
//   slope_v_per_ns SLOPE         servo-locked ramp slope S
//   t_d_ps VREF DELAY            ph rising to ph falling less vref / S, rising in VREF
module tqp_edge #(
  parameter int LANE = 0
) (
  input  logic       p,
  input  logic [4:0] trim,
  input  real        vref,
  output logic       ph
);

  localparam int CODES = 32;
  localparam int POINTS = 32;

  real core_ps = 0.0;
  real trim_to_ph_ps = 0.0;
  real offset_ps = 0.0;
  real slope_v_per_ns = 0.0;
  real trim_ps [CODES];
  bit  trim_known [CODES];
  real table_vref [POINTS];
  real table_t_d_ps [POINTS];
  int  points = 0;
  bit  ready = 1'b0;

  initial ph = 1'b0;

  // parameter file
  initial begin : read_parameters
    string path;
    logic [8 * 32 - 1:0] name;
    int    file, lane, code, found;
    real   first, second;
    bit    has_core, has_trim_to_ph, has_slope;

    has_core = 0;
    has_trim_to_ph = 0;
    has_slope = 0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "tqp_edge: no +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "tqp_edge: cannot open %s", path);

    while ($fscanf(file, "%s", name) == 1) begin
      case (name)
        "core_ps": begin
          found = $fscanf(file, "%d %f", lane, first);
          if (found != 2) $fatal(1, "tqp_edge: %s: bad core_ps line", path);
          if (lane == LANE) begin
            core_ps = first;
            has_core = 1;
          end
        end
        "trim_ps": begin
          found = $fscanf(file, "%d %d %f", lane, code, first);
          if (found != 3 || code < 0 || code >= CODES) $fatal(1, "tqp_edge: %s: bad trim_ps line", path);
          if (lane == LANE) begin
            trim_ps[code] = first;
            trim_known[code] = 1;
          end
        end
        "trim_to_ph_ps": begin
          found = $fscanf(file, "%f", first);
          if (found != 1) $fatal(1, "tqp_edge: %s: bad trim_to_ph_ps line", path);
          trim_to_ph_ps = first;
          has_trim_to_ph = 1;
        end
        "offset_ps": begin
          found = $fscanf(file, "%d %f", lane, first);
          if (found != 2) $fatal(1, "tqp_edge: %s: bad offset_ps line", path);
          if (lane == LANE) offset_ps = first;
        end
        "slope_v_per_ns": begin
          found = $fscanf(file, "%f", first);
          if (found != 1 || first <= 0.0) $fatal(1, "tqp_edge: %s: bad slope_v_per_ns line", path);
          slope_v_per_ns = first;
          has_slope = 1;
        end
        "t_d_ps": begin
          found = $fscanf(file, "%f %f", first, second);
          if (found != 2 || points == POINTS) $fatal(1, "tqp_edge: %s: bad t_d_ps line", path);
          if (points > 0 && first <= table_vref[points - 1])
            $fatal(1, "tqp_edge: %s: t_d_ps must rise in vref", path);
          table_vref[points] = first;
          table_t_d_ps[points] = second;
          points++;
        end
        default: $fatal(1, "tqp_edge: %s: unknown name %s", path, name);
      endcase
    end
    $fclose(file);

    if (!has_core || !has_trim_to_ph || !has_slope || points < 2)
      $fatal(1, "tqp_edge: %s: lane %0d lacks core_ps, trim_to_ph_ps, slope_v_per_ns or two t_d_ps points",
             path, LANE);
    ready = 1'b1;
  end

  // a sweep replaces the trim table and offset between pulses; a pulse uses those present at its p
  task set_trim(input int code, input real delay);
    if (code < 0 || code >= CODES)
      $fatal(1, "tqp_edge: lane %0d has no code %0d", LANE, code);
    trim_ps[code] = delay;
    trim_known[code] = 1'b1;
  endtask

  task set_offset(input real delay);
    offset_ps = delay;
  endtask

  // t_d(vref), linear between the table's points; no simulation backs a value outside them
  function automatic bit covered(input real volts);
    return points > 1 && volts >= table_vref[0] && volts <= table_vref[points - 1];
  endfunction

  function automatic real t_d_at(input real volts);
    int point = 0;
    while (point + 2 < points && volts > table_vref[point + 1])
      point++;
    return table_t_d_ps[point] + (table_t_d_ps[point + 1] - table_t_d_ps[point])
         * (volts - table_vref[point]) / (table_vref[point + 1] - table_vref[point]);
  endfunction

  // edges of one pulse, vref taken at the reference falling edge
  real rise_ps, high_ps;

  always @(posedge p) begin
    if (!ready)
      $fatal(1, "tqp_edge: lane %0d has no parameters", LANE);
    if ($isunknown(trim) || !trim_known[trim]) begin
      if (ph !== 1'bx) $error("tqp_edge: lane %0d has no trim delay for code %b", LANE, trim);
      ph <= 1'bx;
    end else if (!covered(vref)) begin
      if (ph !== 1'bx) $error("tqp_edge: lane %0d vref %.4f V is outside the t_d table", LANE, vref);
      ph <= 1'bx;
    end else begin
      rise_ps = core_ps + trim_ps[trim] + trim_to_ph_ps + offset_ps;
      high_ps = t_d_at(vref) + 1000.0 * vref / slope_v_per_ns;
      ph <= #(rise_ps) 1'b1;
      ph <= #(rise_ps + high_ps) 1'b0;
    end
  end

endmodule
