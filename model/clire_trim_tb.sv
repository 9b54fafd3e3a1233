`timescale 1ns / 1ps

// Trim search on the model: the search after reset, then a normal read of
// row 5 at every forced code, each printing REF minus the replica midpoint.
module clire_trim_tb;

  localparam real HalfPeriod = 10.0;
  localparam int SearchCycles = 64;

  logic CLK = 1'b1, RST_N = 1'b0, CE = 1'b0, WE = 1'b0, TRIM_FORCE = 1'b0;
  logic [3:0] A = '0, TV = '0;
  logic [15:0] DIN = '0;
  wire [15:0] DOUT;
  wire READY;
  wire [3:0] TC;

  clire_model dut (.*);

  task automatic cycle();
    CLK = 1'b0;
    #(HalfPeriod) CLK = 1'b1;
    #(HalfPeriod);
  endtask

  task automatic access(logic write, logic [3:0] address, logic [15:0] word);
    CE = 1'b1;
    WE = write;
    A = address;
    DIN = word;
    cycle();
    CE = 1'b0;
    WE = 1'b0;
  endtask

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
