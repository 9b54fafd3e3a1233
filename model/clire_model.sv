`timescale 1ns / 1ps

module clire_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] DIN,
  input  logic        TRIM_FORCE,
  input  logic [3:0]  TV,
  output logic [15:0] DOUT,
  output logic        READY,
  output logic [3:0]  TC
);

  logic [15:0] sense, data;
  logic [3:0] row, trim;
  logic write, read, cal, rep0, rep1;

  clire_ctrl ctrl (
    .clk(CLK),
    .rst_n(RST_N),
    .ce(CE),
    .we(WE),
    .addr(A),
    .din(DIN),
    .trim_force(TRIM_FORCE),
    .trim_value(TV),
    .sense(sense),
    .ready(READY),
    .trim_code(TC),
    .row(row),
    .write(write),
    .read(read),
    .cal(cal),
    .data(data),
    .rep0(rep0),
    .rep1(rep1),
    .trim(trim)
  );

  clire_core core (
    .clk(CLK),
    .row(row),
    .write(write),
    .read(read),
    .cal(cal),
    .data(data),
    .rep0(rep0),
    .rep1(rep1),
    .trim(trim),
    .sense(sense)
  );

  assign DOUT = sense;

endmodule
