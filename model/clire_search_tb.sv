`timescale 1ns / 1ps

// Monte Carlo of the start-up search. Every sample of the plan file (+plan=PATH)
// is run through the control logic in clire_model and through the candidate
// search procedures below, which drive a second core of their own. The
// candidates are models of detectors under study, not product logic.
module clire_search_tb;

  localparam real HalfPeriod = 10.0;
  localparam int Columns = 16;
  localparam int SettleLimit = 64;
  localparam int MaxDetectors = 32;
  localparam logic [15:0] JudgedWord = 16'hA53C;
  localparam logic [3:0] JudgedRow = 4'd5;

  `include "clire_model_driver.svh"

  // candidate core, driven by the procedures
  logic bench_clk = 1'b0;
  logic [3:0] bench_row = '0, bench_trim = 4'd8;
  logic bench_write = 1'b0, bench_read = 1'b0, bench_cal = 1'b0;
  logic [15:0] bench_data = '0;
  logic bench_rep0 = 1'b0, bench_rep1 = 1'b1;
  wire [15:0] bench_sense;

  clire_core bench_core (
    .clk(bench_clk),
    .row(bench_row),
    .write(bench_write),
    .read(bench_read),
    .cal(bench_cal),
    .data(bench_data),
    .rep0(bench_rep0),
    .rep1(bench_rep1),
    .trim(bench_trim),
    .sense(bench_sense)
  );

  // plan
  int detectors;
  string detector_name [MaxDetectors];
  string procedure [MaxDetectors];
  real cal_drop [MaxDetectors];
  real cal_drop_slope [MaxDetectors];
  int conditioning [MaxDetectors];

  real ref_error, first_read_error;
  real offset [Columns];
  real line_error [Columns];
  real swap_error [Columns];

  // per-sample terms into one core
  task automatic load_rtl_core(int k);
    dut.core.ref_error = ref_error;
    dut.core.first_read_error = first_read_error;
    dut.core.cal_drop = cal_drop[k];
    dut.core.cal_drop_slope = cal_drop_slope[k];
    for (int c = 0; c < Columns; c++) begin
      dut.core.offset[c] = offset[c];
      dut.core.one_line_error[c] = line_error[c];
      dut.core.swap_error[c] = swap_error[c];
    end
  endtask

  task automatic load_bench_core(int k);
    bench_core.ref_error = ref_error;
    bench_core.first_read_error = first_read_error;
    bench_core.cal_drop = cal_drop[k];
    bench_core.cal_drop_slope = cal_drop_slope[k];
    for (int c = 0; c < Columns; c++) begin
      bench_core.offset[c] = offset[c];
      bench_core.one_line_error[c] = line_error[c];
      bench_core.swap_error[c] = swap_error[c];
    end
  endtask

  // present search through the control logic
  task automatic run_rtl(output int code, output int cycles, output real judged, output real later);
    RST_N = 1'b0;
    cycle();
    RST_N = 1'b1;
    cycles = 0;
    while (READY !== 1'b1) begin
      cycle();
      cycles++;
      if (cycles > SettleLimit)
        $fatal(1, "READY not high %0d cycles after the reset release", SettleLimit);
    end
    code = int'(TC);

    // the core acts at the falling edge after the access's rising edge
    access(1'b1, JudgedRow, JudgedWord);
    access(1'b0, JudgedRow, '0);
    access(1'b0, JudgedRow, '0);
    judged = dut.core.reference_error;
    cycle();
    later = dut.core.reference_error;
    if (int'(TC) != code)
      $fatal(1, "TC moved after READY");
  endtask

  // candidate procedures
  task automatic bench_cycle();
    bench_clk = 1'b1;
    #(HalfPeriod) bench_clk = 1'b0;
    #(HalfPeriod);
    bench_write = 1'b0;
    bench_read = 1'b0;
    bench_cal = 1'b0;
    bench_core.swap_inputs = 1'b0;
  endtask

  task automatic bench_write_row(logic [3:0] address, logic [15:0] word, logic rep0, logic rep1);
    bench_row = address;
    bench_data = word;
    bench_rep0 = rep0;
    bench_rep1 = rep1;
    bench_write = 1'b1;
    bench_cycle();
  endtask

  function automatic int ones(logic [15:0] word);
    int count = 0;
    for (int c = 0; c < Columns; c++)
      count += word[c];
    return count;
  endfunction

  task automatic bench_read_votes(logic [3:0] address, int code, bit cal, bit swapped, output int votes);
    bench_row = address;
    bench_trim = 4'(code);
    bench_cal = cal;
    bench_read = 1'b1;
    bench_core.swap_inputs = swapped;
    bench_cycle();
    votes = ones(bench_sense);
  endtask

  // Every procedure writes rows 0 and 1 as the control logic does, and a
  // bit costs its reads plus one cycle to count, as the capture register does.
  task automatic run_candidate(int k, output int code, output int cycles, output real judged,
                               output real later);
    int result, probe, trial, votes0, votes1, swapped, ignored;
    bit too_high;

    bench_write_row(4'd0, 16'h0000, 1'b0, 1'b0);
    bench_write_row(4'd1, 16'hFFFF, 1'b1, 1'b1);
    cycles = 2;

    // conditioning reads decide nothing
    if (conditioning[k]) begin
      bench_read_votes(4'd0, 8, 1'b1, 1'b0, ignored);
      cycles++;
      if (procedure[k] == "rows01") begin
        bench_read_votes(4'd1, 8, 1'b1, 1'b0, ignored);
        cycles++;
      end
    end

    result = 0;
    probe = 8;
    while (probe > 0) begin
      trial = result | probe;
      votes1 = 0;
      swapped = 0;
      bench_read_votes(4'd0, trial, 1'b1, 1'b0, votes0);
      cycles++;
      if (procedure[k] == "rows01") begin
        bench_read_votes(4'd1, trial, 1'b1, 1'b0, votes1);
        cycles++;
        too_high = votes0 + votes1 > 16;
      end else if (procedure[k] == "stored0") begin
        too_high = votes0 > 8;
      end else if (procedure[k] == "swap") begin
        bench_read_votes(4'd0, trial, 1'b1, 1'b1, swapped);
        cycles++;
        too_high = votes0 + swapped > 16;
      end else
        $fatal(1, "no procedure %s", procedure[k]);
      cycles++;
      if (!too_high)
        result = result | probe;
      probe = probe >> 1;
    end
    code = result;

    // READY rises one cycle after the last count, as in the control logic
    cycles++;

    bench_trim = 4'(code);
    bench_write_row(JudgedRow, JudgedWord, 1'b0, 1'b1);
    bench_read_votes(JudgedRow, code, 1'b0, 1'b0, ignored);
    judged = bench_core.reference_error;
    bench_read_votes(JudgedRow, code, 1'b0, 1'b0, ignored);
    later = bench_core.reference_error;
  endtask

  // plan file
  int plan;

  function automatic string next_word();
    string word;
    if ($fscanf(plan, "%s", word) != 1)
      $fatal(1, "plan ends early");
    return word;
  endfunction

  function automatic real next_real();
    real value;
    if ($fscanf(plan, "%f", value) != 1)
      $fatal(1, "plan holds a field that is not a number");
    return value;
  endfunction

  function automatic int next_int();
    int value;
    if ($fscanf(plan, "%d", value) != 1)
      $fatal(1, "plan holds a field that is not an integer");
    return value;
  endfunction

  function automatic void expect_word(string expected);
    string word;
    word = next_word();
    if (word != expected)
      $fatal(1, "plan has %s where %s belongs", word, expected);
  endfunction

  initial begin
    string path;
    int samples, sample, code, cycles;
    int length [MaxDetectors];
    real judged, later;

    if (!$value$plusargs("plan=%s", path))
      $fatal(1, "no +plan=PATH");
    plan = $fopen(path, "r");
    if (plan == 0)
      $fatal(1, "cannot open %s", path);

    expect_word("detectors");
    detectors = next_int();
    if (detectors < 1 || detectors > MaxDetectors)
      $fatal(1, "plan names %0d detectors", detectors);
    for (int k = 0; k < detectors; k++) begin
      expect_word("detector");
      detector_name[k] = next_word();
      procedure[k] = next_word();
      cal_drop[k] = next_real();
      cal_drop_slope[k] = next_real();
      conditioning[k] = next_int();
      length[k] = -1;
    end

    // the cores take their parameters from +params at time 0
    #1;
    expect_word("samples");
    samples = next_int();
    for (int s = 0; s < samples; s++) begin
      expect_word("sample");
      sample = next_int();
      ref_error = next_real();
      first_read_error = next_real();
      for (int c = 0; c < Columns; c++)
        offset[c] = next_real();
      for (int c = 0; c < Columns; c++)
        line_error[c] = next_real();
      for (int c = 0; c < Columns; c++)
        swap_error[c] = next_real();

      for (int k = 0; k < detectors; k++) begin
        if (procedure[k] == "rtl") begin
          load_rtl_core(k);
          run_rtl(code, cycles, judged, later);
        end else begin
          load_bench_core(k);
          run_candidate(k, code, cycles, judged, later);
        end
        if (length[k] < 0) begin
          length[k] = cycles;
          $display("length %s %0d", detector_name[k], cycles);
        end else if (length[k] != cycles)
          $fatal(1, "%s took %0d cycles in one sample and %0d in another", detector_name[k], length[k], cycles);
        $display("result %0d %s %0d %.6e %.6e", sample, detector_name[k], code, judged, later);
      end
    end
    $fclose(plan);
    $display("summary samples %0d detectors %0d", samples, detectors);
    $finish(0);
  end

endmodule
