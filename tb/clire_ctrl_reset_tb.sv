`timescale 1ns / 1ps

module clire_ctrl_reset_tb;

  localparam real Period = 20.0;
  localparam int Trials = 16;
  localparam int RunCycles = 40;

  logic        clk = 1'bx;
  logic        rst_n = 1'b1;
  logic        ce = 1'bx;
  logic        we = 1'bx;
  logic [3:0]  addr = 'x;
  logic [15:0] din = 'x;
  logic        trim_force = 1'bx;
  logic [3:0]  trim_value = 'x;
  logic [15:0] sense = 'x;
  logic        ready;
  logic [3:0]  trim_code;
  logic [3:0]  row;
  logic        write;
  logic        read;
  logic        cal;
  logic [15:0] data;
  logic        rep0;
  logic        rep1;
  logic [3:0]  trim;

  clire_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .ce(ce),
    .we(we),
    .addr(addr),
    .din(din),
    .trim_force(trim_force),
    .trim_value(trim_value),
    .sense(sense),
    .ready(ready),
    .trim_code(trim_code),
    .row(row),
    .write(write),
    .read(read),
    .cal(cal),
    .data(data),
    .rep0(rep0),
    .rep1(rep1),
    .trim(trim)
  );

  integer seed = 1;
  int samples = 0;

  // unknown output bits, each counted once
  bit unknown_ready, unknown_write, unknown_read, unknown_cal, unknown_rep0, unknown_rep1;
  bit [3:0] unknown_trim_code, unknown_row, unknown_trim;
  bit [15:0] unknown_data;

  task automatic sample();
    samples++;
    unknown_ready |= $isunknown(ready);
    unknown_write |= $isunknown(write);
    unknown_read |= $isunknown(read);
    unknown_cal |= $isunknown(cal);
    unknown_rep0 |= $isunknown(rep0);
    unknown_rep1 |= $isunknown(rep1);
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      unknown_trim_code[bit_index] |= $isunknown(trim_code[bit_index]);
      unknown_row[bit_index] |= $isunknown(row[bit_index]);
      unknown_trim[bit_index] |= $isunknown(trim[bit_index]);
    end
    for (int bit_index = 0; bit_index < 16; bit_index++)
      unknown_data[bit_index] |= $isunknown(data[bit_index]);
  endtask

  task automatic unknown_inputs();
    ce = 1'bx;
    we = 1'bx;
    addr = 'x;
    din = 'x;
    trim_force = 1'bx;
    trim_value = 'x;
    sense = 'x;
  endtask

  task automatic random_inputs();
    ce = $random(seed);
    we = $random(seed);
    addr = $random(seed);
    din = $random(seed);
    trim_force = $random(seed) % 8 == 0;
    trim_value = $random(seed);
    sense = $random(seed);
  endtask

  task automatic report_bit(bit flagged, string name);
    if (flagged)
      $display("unknown %s", name);
  endtask

  task automatic report();
    int count = 0;

    report_bit(unknown_ready, "ready");
    report_bit(unknown_write, "write");
    report_bit(unknown_read, "read");
    report_bit(unknown_cal, "cal");
    report_bit(unknown_rep0, "rep0");
    report_bit(unknown_rep1, "rep1");
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      report_bit(unknown_trim_code[bit_index], $sformatf("trim_code[%0d]", bit_index));
      report_bit(unknown_row[bit_index], $sformatf("row[%0d]", bit_index));
      report_bit(unknown_trim[bit_index], $sformatf("trim[%0d]", bit_index));
    end
    for (int bit_index = 0; bit_index < 16; bit_index++)
      report_bit(unknown_data[bit_index], $sformatf("data[%0d]", bit_index));
    count = unknown_ready + unknown_write + unknown_read + unknown_cal + unknown_rep0 + unknown_rep1
            + $countones(unknown_trim_code) + $countones(unknown_row) + $countones(unknown_trim)
            + $countones(unknown_data);
    $display("summary reset_unknowns %0d samples %0d", count, samples);
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));

    // every input and the clock unknown, no edge after the release
    #5 rst_n = 1'b0;
    #5 sample();
    rst_n = 1'b1;
    #5 sample();

    // clock running, other inputs unknown through reset and up to the first edge
    clk = 1'b0;
    #5 rst_n = 1'b0;
    repeat (6) begin
      #(Period / 2) clk = ~clk;
      #1 sample();
    end
    rst_n = 1'b1;
    #1 sample();

    // from then on the inputs are known, one random set every cycle
    for (int trial = 0; trial < Trials; trial++) begin
      if (trial > 0) begin
        #3 rst_n = 1'b0;
        #1 sample();
        repeat (2 + trial % 3) begin
          random_inputs();
          #(Period / 2 - 1) clk = 1'b1;
          #1 sample();
          #(Period / 2 - 1) clk = 1'b0;
          #1 sample();
        end
        #2 rst_n = 1'b1;
        #1 sample();
      end
      repeat (5 + trial * 7 % RunCycles) begin
        random_inputs();
        #(Period / 2 - 1) clk = 1'b1;
        #1 sample();
        #(Period / 2 - 1) clk = 1'b0;
        #1 sample();
      end
    end

    report();
    $finish(0);
  end

endmodule
