// pins of clire_model and the clock and access tasks of its testbenches

  logic CLK = 1'b1, RST_N = 1'b0, CE = 1'b0, WE = 1'b0, TRIM_FORCE = 1'b0;
  logic [3:0] A = '0, TV = '0;
  logic [15:0] DIN = '0;
  wire [15:0] DOUT;
  wire READY;
  wire [3:0] TC;

  clire_model dut (.*);

  // low phase first, so inputs set between cycles sit half a period from the rising edge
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
