`timescale 1ns / 1ps

// The analog part of the macro as real numbers: storage nodes, leakage, read
// bitlines, replicas, REF with its trim and the sense amplifiers. Parameters
// come from the file named by +params=PATH, in SI units (doc/model.rst).
module clire_core (
  input  logic        clk,
  input  logic [3:0]  row,
  input  logic        write,
  input  logic        read,
  input  logic        cal,
  input  logic [15:0] data,
  input  logic        rep0,
  input  logic        rep1,
  input  logic [3:0]  trim,
  output logic [15:0] sense
);

  localparam int Rows = 16;
  localparam int Columns = 16;
  localparam int ReplicaCells = 3;

  // a node moves at most this far in one integration step
  localparam real MaxNodeStep = 2e-3;

  // parameters
  real vdd, c_node, c_bitline;
  real v_written1, v_written0;
  real i_leak1_wbl0, i_leak1_wbl1, i_leak0_wbl0, i_leak0_wbl1;
  real v_leak1_wbl0, v_leak1_wbl1, v_leak0_wbl0, v_leak0_wbl1;
  real i_read_a, i_read_b, i_read_vt;
  real t_develop, trim_step, latch_delay, ref_error;
  real offset_sigma, offset_seed;

  // search terms, which a file may leave out
  real cal_drop, cal_drop_slope, offset_shift, one_line_shift, one_line_sigma;
  real first_cal_error, first_read_error, swap_shift, swap_sigma;

  localparam int Required = 22;
  localparam int Names = 31;
  string names [Names] = '{
    "vdd", "c_node", "c_bitline", "v_written1", "v_written0",
    "i_leak1_wbl0", "i_leak1_wbl1", "i_leak0_wbl0", "i_leak0_wbl1",
    "v_leak1_wbl0", "v_leak1_wbl1", "v_leak0_wbl0", "v_leak0_wbl1",
    "i_read_a", "i_read_b", "i_read_vt",
    "t_develop", "trim_step", "latch_delay", "ref_error",
    "offset_sigma", "offset_seed",
    "cal_drop", "cal_drop_slope", "offset_shift", "one_line_shift", "one_line_sigma",
    "first_cal_error", "first_read_error", "swap_shift", "swap_sigma"
  };
  real values [Names];
  bit given [Names];

  task automatic load_parameters();
    string path, line, name, extra;
    real value;
    int fd, count, found, number;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "clire_core: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "clire_core: cannot open %s", path);

    number = 0;
    while ($fgets(line, fd)) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0 || name == "")
        continue;
      if (count != 2)
        $fatal(1, "clire_core: %s line %0d is not 'name value': %s", path, number, line);
      found = -1;
      foreach (names[k])
        if (names[k] == name)
          found = k;
      if (found < 0)
        $fatal(1, "clire_core: %s line %0d names no parameter of the model: %s", path, number, name);
      values[found] = value;
      given[found] = 1'b1;
    end
    $fclose(fd);

    for (int k = 0; k < Required; k++)
      if (!given[k])
        $fatal(1, "clire_core: %s lacks the parameter %s", path, names[k]);

    vdd = values[0];
    c_node = values[1];
    c_bitline = values[2];
    v_written1 = values[3];
    v_written0 = values[4];
    i_leak1_wbl0 = values[5];
    i_leak1_wbl1 = values[6];
    i_leak0_wbl0 = values[7];
    i_leak0_wbl1 = values[8];
    v_leak1_wbl0 = values[9];
    v_leak1_wbl1 = values[10];
    v_leak0_wbl0 = values[11];
    v_leak0_wbl1 = values[12];
    i_read_a = values[13];
    i_read_b = values[14];
    i_read_vt = values[15];
    t_develop = values[16];
    trim_step = values[17];
    latch_delay = values[18];
    ref_error = values[19];
    offset_sigma = values[20];
    offset_seed = values[21];

    // a file without the search terms gives the half step alone and ideal lines
    cal_drop = given[22] ? values[22] : trim_step / 2;
    cal_drop_slope = values[23];
    offset_shift = values[24];
    one_line_shift = values[25];
    one_line_sigma = values[26];
    first_cal_error = values[27];
    first_read_error = values[28];
    swap_shift = values[29];
    swap_sigma = values[30];

    if (vdd <= 0 || c_node <= 0 || c_bitline <= 0 || t_develop <= 0 || latch_delay <= 0)
      $fatal(1, "clire_core: vdd, c_node, c_bitline, t_develop and latch_delay must be positive");
    if (v_leak1_wbl0 <= 0 || v_leak1_wbl1 <= 0 || v_leak0_wbl0 <= 0 || v_leak0_wbl1 <= 0)
      $fatal(1, "clire_core: the leakage e-fold voltages must be positive");
  endtask

  // leakage
  // Discharging current of a storage node at level v against its write
  // bitline. The stored-1 term is anchored at the written 1 and the stored-0
  // term, which charges, at the written 0. Each changes by e over its own
  // voltage, so the current is interpolated with the level between the two.
  function automatic real bounded_exp(real x);
    return $exp(x > 40.0 ? 40.0 : (x < -40.0 ? -40.0 : x));
  endfunction

  function automatic real leakage(real v, bit bitline_high);
    if (bitline_high)
      return i_leak1_wbl1 * bounded_exp((v - v_written1) / v_leak1_wbl1)
           - i_leak0_wbl1 * bounded_exp((v_written0 - v) / v_leak0_wbl1);
    return i_leak1_wbl0 * bounded_exp((v - v_written1) / v_leak1_wbl0)
         - i_leak0_wbl0 * bounded_exp((v_written0 - v) / v_leak0_wbl0);
  endfunction

  // Midpoint steps, each short enough that the node moves at most MaxNodeStep.
  function automatic real hold(real v, bit bitline_high, real seconds);
    real left, step, current, middle;
    left = seconds;
    while (left > 0) begin
      current = leakage(v, bitline_high);
      step = left;
      if (current != 0 && MaxNodeStep * c_node / (current < 0 ? -current : current) < step)
        step = MaxNodeStep * c_node / (current < 0 ? -current : current);
      middle = v - current * step / (2 * c_node);
      v = v - leakage(middle, bitline_high) * step / c_node;
      left = left - step;
    end
    return v;
  endfunction

  // read current of a cell against its storage node level
  function automatic real read_current(real v);
    return v > i_read_vt ? i_read_a * $pow(v - i_read_vt, i_read_b) : 0.0;
  endfunction

  // A replica half carries three cells on three lines' capacitance, so it
  // develops as a data line does.
  function automatic real developed(real v);
    real swing;
    swing = read_current(v) * t_develop / c_bitline;
    return swing > vdd ? 0.0 : vdd - swing;
  endfunction

  // array state
  real data_node [Rows][Columns];
  real replica0_node [Rows];
  real replica1_node [Rows];
  bit data_stored [Rows][Columns];
  real row_time [Rows];
  bit [Columns-1:0] wbl_high;

  // Between writes R0WBL idles at vdd and R1WBL at 0, the worst case for each replica.
  localparam bit Replica0WblHigh = 1'b1;
  localparam bit Replica1WblHigh = 1'b0;

  real offset [Columns];
  real one_line_error [Columns];
  real swap_error [Columns];

  // A testbench sets swap_inputs for a read in which every amplifier's inputs
  // are exchanged. Its outputs keep their sense (1 means the line is below REF),
  // and its offset enters with the other sign plus swap_error.
  bit swap_inputs = 1'b0;
  bit written = 1'b0;

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  task automatic settle_row(int r);
    real seconds;
    seconds = now_s() - row_time[r];
    if (seconds <= 0)
      return;

    // Without leakage every node keeps its level. The search's Monte Carlo
    // runs so, because the integration would take most of its time.
    if (i_leak1_wbl0 == 0 && i_leak1_wbl1 == 0 && i_leak0_wbl0 == 0 && i_leak0_wbl1 == 0) begin
      row_time[r] = now_s();
      return;
    end

    for (int c = 0; c < Columns; c++)
      data_node[r][c] = hold(data_node[r][c], wbl_high[c], seconds);
    replica0_node[r] = hold(replica0_node[r], Replica0WblHigh, seconds);
    replica1_node[r] = hold(replica1_node[r], Replica1WblHigh, seconds);
    row_time[r] = now_s();
  endtask

  // read monitor, for benches
  real bitline [Columns];
  real ref_level, replica0_line, replica1_line, reference_error;
  real read_margin, margin_one, margin_zero;
  int reads_done;

  initial begin
    int seed;

    load_parameters();
    seed = int'(offset_seed);
    foreach (offset[i])
      offset[i] = offset_sigma * $dist_normal(seed, 0, 1000000) * 1e-6;
    foreach (one_line_error[i])
      one_line_error[i] = one_line_shift + one_line_sigma * $dist_normal(seed, 0, 1000000) * 1e-6;
    foreach (swap_error[i])
      swap_error[i] = swap_shift + swap_sigma * $dist_normal(seed, 0, 1000000) * 1e-6;

    for (int r = 0; r < Rows; r++) begin
      for (int c = 0; c < Columns; c++) begin
        data_node[r][c] = v_written0;
        data_stored[r][c] = 1'b0;
      end
      replica0_node[r] = v_written0;
      replica1_node[r] = v_written0;
      row_time[r] = 0.0;
    end
    wbl_high = '0;
    sense = '0;
    reads_done = 0;
  end

  // The macro writes and develops in the low phase with the values that the
  // control logic registered at the rising edge, so the core acts on the
  // falling edge.
  realtime rise_time;
  always @(posedge clk)
    rise_time = $realtime;

  always @(negedge clk) begin
    if (write && (^{row, data, rep0, rep1}) !== 1'bx)
      write_row(int'(row));
    if (read && (^{row, trim, cal}) !== 1'bx)
      read_row(int'(row));
  end

  task automatic write_row(int r);
    for (int k = 0; k < Rows; k++)
      settle_row(k);
    wbl_high = data;
    for (int c = 0; c < Columns; c++) begin
      data_node[r][c] = data[c] ? v_written1 : v_written0;
      data_stored[r][c] = data[c];
    end
    replica0_node[r] = rep0 ? v_written1 : v_written0;
    replica1_node[r] = rep1 ? v_written1 : v_written0;
    written = 1'b1;
  endtask

  task automatic read_row(int r);
    logic [15:0] latched;
    real shift, margin, code, fresh, input_offset;

    settle_row(r);

    // each half is three replica cells on three data lines' capacitance
    replica0_line = developed(replica0_node[r]);
    replica1_line = developed(replica1_node[r]);

    // the first read after a write carries its own error
    code = real'(trim) - 8.0;
    shift = code * trim_step - (cal ? cal_drop + cal_drop_slope * code : 0.0);
    fresh = written ? (cal ? first_cal_error : first_read_error) : 0.0;
    written = 1'b0;
    ref_level = (replica0_line + replica1_line) / 2 + shift + ref_error + fresh;
    reference_error = ref_level - (replica0_line + replica1_line) / 2;

    margin_one = vdd;
    margin_zero = vdd;
    for (int c = 0; c < Columns; c++) begin
      bitline[c] = developed(data_node[r][c]) + (data_stored[r][c] ? one_line_error[c] : 0.0);
      input_offset = swap_inputs ? offset_shift - offset[c] - swap_error[c] : offset[c] - offset_shift;
      latched[c] = bitline[c] < ref_level + input_offset;
      margin = data_stored[r][c] ? ref_level + input_offset - bitline[c] : bitline[c] - ref_level - input_offset;
      if (data_stored[r][c] && margin < margin_one)
        margin_one = margin;
      if (!data_stored[r][c] && margin < margin_zero)
        margin_zero = margin;
    end
    read_margin = margin_one < margin_zero ? margin_one : margin_zero;
    reads_done++;

    show(latched, rise_time + latch_delay * 1e9 - $realtime);
  endtask

  task automatic show(logic [15:0] latched, realtime wait_ns);
    fork
      begin
        if (wait_ns > 0)
          #(wait_ns);
        sense = latched;
      end
    join_none
  endtask

endmodule
