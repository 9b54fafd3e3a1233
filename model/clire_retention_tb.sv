`timescale 1ns / 1ps

// Retention experiment on the model: after the start-up search a word goes
// into row 5 and its inverse into row 4, so every write bitline holds the
// level opposite to row 5's bit. The clock then stops high, and row 5 is read
// after holds of first_hold, first_hold + hold_step, ... until the worst
// margin falls below limit_mv or max_reads reads are done.
module clire_retention_tb;

  localparam real HalfPeriod = 10.0;
  localparam int SearchCycles = 64;

  `include "clire_model_driver.svh"

  int unsigned word_value;
  real first_hold_ns, hold_step_ns, limit_mv;
  int max_reads;
  realtime written, next_read;
  logic [15:0] word;

  initial begin
    if (!$value$plusargs("word=%h", word_value)) word_value = 32'hA53C;
    if (!$value$plusargs("first_hold_ns=%f", first_hold_ns)) $fatal(1, "no +first_hold_ns");
    if (!$value$plusargs("hold_step_ns=%f", hold_step_ns)) $fatal(1, "no +hold_step_ns");
    if (!$value$plusargs("max_reads=%d", max_reads)) $fatal(1, "no +max_reads");
    if (!$value$plusargs("limit_mv=%f", limit_mv)) limit_mv = 50.0;
    word = word_value[15:0];

    // reset and search
    repeat (2) cycle();
    RST_N = 1'b1;
    for (int k = 0; k < SearchCycles && !READY; k++)
      cycle();
    if (READY !== 1'b1)
      $fatal(1, "the search did not end within %0d cycles", SearchCycles);
    $display("trim_code = %0d", TC);

    // word and inverse, each written at the falling edge that follows its access
    access(1'b1, 4'd5, word);
    written = $realtime;
    access(1'b1, 4'd4, ~word);
    cycle();

    next_read = written + first_hold_ns;
    for (int k = 0; k < max_reads; k++) begin
      // the read develops at the falling edge that follows its access
      if (next_read - 2 * HalfPeriod > $realtime)
        #(next_read - 2 * HalfPeriod - $realtime);
      access(1'b0, 4'd5, '0);
      cycle();
      cycle();
      $display("read hold_ns = %.3f margin_mv = %.4f one_mv = %.4f zero_mv = %.4f dout = %h word = %h",
               $realtime - 4 * HalfPeriod - written,
               dut.core.read_margin * 1e3, dut.core.margin_one * 1e3, dut.core.margin_zero * 1e3, DOUT, word);
      if (dut.core.read_margin * 1e3 < limit_mv)
        break;
      next_read = next_read + hold_step_ns;
    end
    $display("done");
    $finish;
  end

endmodule
