`timescale 1ns / 1ps

// Trim search on the model: the search after reset, then a normal read of
// row 5 at every forced code, each printing REF minus the replica midpoint.
module clire_trim_tb;

  localparam real HalfPeriod = 10.0;
  localparam int SearchCycles = 64;

  `include "clire_model_driver.svh"

  int cycles;

  initial begin
    repeat (2) cycle();
    RST_N = 1'b1;
    for (cycles = 0; cycles < SearchCycles && !READY; cycles++)
      cycle();
    if (READY !== 1'b1)
      $fatal(1, "the search did not end within %0d cycles", SearchCycles);
    $display("searched code = %0d cycles = %0d", TC, cycles);

    access(1'b1, 4'd5, 16'hA53C);
    TRIM_FORCE = 1'b1;
    for (int code = 0; code < 16; code++) begin
      TV = 4'(code);
      cycle();
      access(1'b0, 4'd5, '0);
      cycle();
      if (TC !== 4'(code))
        $fatal(1, "trim code %0d shows as %0d", code, TC);
      $display("forced code = %0d error_mv = %.4f", code, dut.core.reference_error * 1e3);
    end
    $display("done");
    $finish;
  end

endmodule
