`timescale 1ns / 1ps

module clire_ctrl_tb;

  localparam real Period = 20.0;
  localparam int SettleLimit = 64;
  localparam int WaitLimit = 100;
  localparam int CycleLimit = 3000;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        CE = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] DIN = '0;
  logic        TRIM_FORCE = 1'b0;
  logic [3:0]  TV = '0;
  logic [15:0] DOUT;
  logic        READY;
  logic [3:0]  TC;

  clire_model dut (
    .CLK(CLK),
    .RST_N(RST_N),
    .CE(CE),
    .WE(WE),
    .A(A),
    .DIN(DIN),
    .TRIM_FORCE(TRIM_FORCE),
    .TV(TV),
    .DOUT(DOUT),
    .READY(READY),
    .TC(TC)
  );

  always #(Period / 2) CLK = ~CLK;

  int failures = 0;
  int checks = 0;
  integer seed = 1;

  function automatic void check(bit passed, string label, string message);
    checks++;
    if (!passed) begin
      failures++;
      $display("FAIL %s: %s", label, message);
    end
  endfunction

  // parameters
  // The bench reads the same file as the model, for the trim step, the added
  // reference error and the amplifier offset spread.
  real trim_step = -1.0;
  real ref_error = 1.0e9;
  real offset_sigma = -1.0;

  task automatic read_parameters();
    string path, line, name;
    real value;
    int file;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "no +params=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s %f", name, value) == 2) begin
        if (name == "trim_step")
          trim_step = value;
        else if (name == "ref_error")
          ref_error = value;
        else if (name == "offset_sigma")
          offset_sigma = value;
      end
    end
    $fclose(file);
    if (trim_step <= 0.0 || ref_error > 1.0e8 || offset_sigma < 0.0)
      $fatal(1, "trim_step, ref_error or offset_sigma missing from %s", path);
  endtask

  // reference position against the replica midpoint in a normal read
  function automatic real shift(int code);
    return (code - 8) * trim_step + ref_error;
  endfunction

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int best_code();
    int best = 0;
    for (int code = 1; code < 16; code++)
      if (magnitude(shift(code)) < magnitude(shift(best)))
        best = code;
    return best;
  endfunction

  // scoreboard
  // A read sampled at edge n is latched before edge n + 1 and held until the
  // next read latches, so its word is compared 1 ns after edge n + 1. Rows
  // that the search or an interrupted write may have changed are unknown and
  // not compared until they are written again.
  logic [15:0] shadow [16];
  bit known [16];
  logic [15:0] expected [4];
  bit pending [4];
  int pending_row [4];
  int edges = 0;
  int in_flight = -1;

  always @(posedge CLK) begin
    int slot;

    edges++;
    if (edges > CycleLimit) begin
      $display("timeout after %0d cycles", CycleLimit);
      $finish;
    end

    slot = edges % 4;
    pending[slot] = 1'b0;
    if (READY === 1'b1 && CE && !WE && known[A]) begin
      pending[slot] = 1'b1;
      expected[slot] = shadow[A];
      pending_row[slot] = A;
    end
    in_flight = -1;
    if (READY === 1'b1 && CE && WE) begin
      shadow[A] = DIN;
      known[A] = 1'b1;
      in_flight = A;
    end

    #1;
    slot = (edges + 3) % 4;
    if (pending[slot]) begin
      check(DOUT === expected[slot], "read",
            $sformatf("row %0d read %h, written %h", pending_row[slot], DOUT, expected[slot]));
      pending[slot] = 1'b0;
    end
  end

  // accesses
  task automatic drive_idle();
    CE = 1'b0;
    WE = $random(seed);
    A = $random(seed);
    DIN = $random(seed);
  endtask

  task automatic idle(int count);
    repeat (count) begin
      @(negedge CLK);
      drive_idle();
    end
  endtask

  task automatic write_word(int address, logic [15:0] word);
    @(negedge CLK);
    CE = 1'b1;
    WE = 1'b1;
    A = address;
    DIN = word;
  endtask

  task automatic read_word(int address);
    @(negedge CLK);
    CE = 1'b1;
    WE = 1'b0;
    A = address;
    DIN = $random(seed);
  endtask

  task automatic read_all();
    for (int address = 0; address < 16; address++)
      read_word(address);
    idle(3);
  endtask

  // a read outside the scoreboard, for rows the search wrote
  task automatic sample_read(int address, output logic [15:0] word);
    read_word(address);
    @(negedge CLK);
    drive_idle();
    @(posedge CLK);
    #1;
    word = DOUT;
  endtask

  // Every cycle before READY carries a random access, which must change
  // neither the rows nor the search.
  bit noise = 1'b0;

  always @(negedge CLK)
    if (noise) begin
      CE = $random(seed);
      WE = $random(seed);
      A = $random(seed);
      DIN = $random(seed);
    end

  // reset and search
  // A write taken at the last edge reaches the core at the next one, so a
  // reset in between leaves its row unknown.
  task automatic assert_reset(string label);
    RST_N = 1'b0;
    if (in_flight >= 0)
      known[in_flight] = 1'b0;
    for (int slot = 0; slot < 4; slot++)
      pending[slot] = 1'b0;
    #1;
    check(READY === 1'b0, label, "READY not low in reset");
    check(TC === 4'd8, label, $sformatf("TC %0d in reset, not 8", TC));
  endtask

  task automatic release_reset();
    @(negedge CLK);
    RST_N = 1'b1;
  endtask

  function automatic void judge_search(string label, int cycles, int code);
    int best = best_code();
    int distance = code > best ? code - best : best - code;

    $display("search %s ref_error_mv %0.3f cycles %0d code %0d best %0d", label, ref_error * 1.0e3, cycles, code, best);
    check(cycles <= SettleLimit, label, $sformatf("READY after %0d cycles", cycles));
    check(distance <= 1, label, $sformatf("code %0d, best %0d", code, best));
  endfunction

  // Counts the edges from a release at a falling edge to READY. A search
  // that never ends is reported as not settled, which ends the run.
  int searched_code = -1;

  task automatic search(string label, output bit settled);
    int cycles = 0;

    known[0] = 1'b0;
    known[1] = 1'b0;
    noise = 1'b1;
    while (READY !== 1'b1 && cycles < WaitLimit) begin
      @(posedge CLK);
      cycles++;
      #1;
      check(READY !== 1'bx && TC !== 4'bx, label, "READY or TC unknown");
    end
    noise = 1'b0;
    @(negedge CLK);
    drive_idle();
    settled = READY === 1'b1;
    if (!settled) begin
      check(1'b0, label, $sformatf("READY low %0d cycles after the release", WaitLimit));
      return;
    end
    searched_code = TC;
    judge_search(label, cycles, TC);
  endtask

  task automatic restart(string label, output bit settled);
    assert_reset(label);
    repeat (2)
      @(negedge CLK);
    release_reset();
    search(label, settled);
  endtask

  // trim override
  // After the search, rows 0 and 1 hold all zeros and all ones with their
  // replicas at the same level, so a read of either returns all ones when
  // the forced code puts REF above the replica level and all zeros below it.
  // The word is only judged where the shift clears the amplifier offsets.
  task automatic forced_read(string label, int code);
    logic [15:0] word;
    logic [15:0] want;

    if (magnitude(shift(code)) < 5.0 * offset_sigma || magnitude(shift(code)) < 2.0 * trim_step)
      return;
    want = shift(code) > 0.0 ? 16'hffff : 16'h0000;
    for (int address = 0; address < 2; address++) begin
      sample_read(address, word);
      check(word === want, label, $sformatf("row %0d read %h at forced code %0d, not %h", address, word, code, want));
    end
  endtask

  task automatic force_code(string label, int code);
    @(negedge CLK);
    TRIM_FORCE = 1'b1;
    TV = code;
    @(posedge CLK);
    #1;
    check(TC === code, label, $sformatf("TC %0d while forced to %0d", TC, code));
  endtask

  task automatic trim_override(string label);
    int searched = TC;

    force_code(label, 15);
    forced_read(label, 15);
    force_code(label, 0);
    forced_read(label, 0);
    force_code(label, searched ^ 4'b0101);

    // release returns the searched code, with no new search
    @(negedge CLK);
    TRIM_FORCE = 1'b0;
    repeat (3) begin
      @(negedge CLK);
      TV = $random(seed);
      #1;
      check(TC === searched, label, $sformatf("TC %0d after release, searched %0d", TC, searched));
      check(READY === 1'b1, label, "READY fell on release");
    end
  endtask

  // With TRIM_FORCE high at the reset release the search is skipped, READY
  // rises at the first edge and rows 0 and 1 keep their words. Release then
  // leaves the default code 8.
  task automatic forced_start(string label, int code);
    int cycles = 0;

    @(negedge CLK);
    TRIM_FORCE = 1'b1;
    TV = code;
    assert_reset(label);
    release_reset();
    while (READY !== 1'b1 && cycles < WaitLimit) begin
      @(posedge CLK);
      cycles++;
      #1;
    end
    check(cycles == 1, label, $sformatf("READY after %0d cycles with the search skipped", cycles));
    check(TC === code, label, $sformatf("TC %0d, forced %0d", TC, code));
    read_all();

    @(negedge CLK);
    TRIM_FORCE = 1'b0;
    @(posedge CLK);
    #1;
    check(TC === 4'd8, label, $sformatf("TC %0d after release of a forced start, not 8", TC));
  endtask

  // data
  task automatic fill(logic [15:0] first);
    for (int address = 0; address < 16; address++)
      write_word(address, address == 0 ? first : 16'($random(seed)));
    idle(1);
  endtask

  task automatic data_passes(int passes);
    write_word(0, 16'h0000);
    write_word(1, 16'hffff);
    write_word(2, 16'haaaa);
    write_word(3, 16'h5555);
    read_all();
    for (int pass = 0; pass < passes; pass++) begin
      fill(16'($random(seed)));
      read_all();
      for (int access = 0; access < 24; access++) begin
        int address = $random(seed) & 15;
        if ($random(seed) & 1)
          write_word(address, 16'($random(seed)));
        else
          read_word(address);
      end
      idle(3);
    end

    // each row written and read at the next edge
    for (int address = 0; address < 16; address++) begin
      write_word(address, 16'($random(seed)));
      read_word(address);
    end
    idle(3);
  endtask

  task automatic reset_in_search(string label, int after, output bit settled);
    assert_reset(label);
    release_reset();
    noise = 1'b1;
    repeat (after)
      @(posedge CLK);
    #7;
    restart(label, settled);
  endtask

  // Reset hits a write either before the core takes it (delay below one
  // period) or just after.
  task automatic reset_in_write(string label, int address, real delay, output bit settled);
    write_word(address, 16'($random(seed)));
    @(posedge CLK);
    #0.5;
    if (delay > Period / 2) begin
      @(negedge CLK);
      drive_idle();
      #(delay - Period / 2);
    end else begin
      #(delay - 0.5);
      drive_idle();
    end
    restart(label, settled);
  endtask

  task automatic finish();
    $display("summary failures %0d checks %0d", failures, checks);
    $finish(0);
  endtask

  // sequence
  initial begin
    bit settled;
    int code;
    void'($value$plusargs("seed=%d", seed));
    read_parameters();

    for (int address = 0; address < 16; address++)
      known[address] = 1'b0;

    drive_idle();
    RST_N = 1'b0;
    repeat (3)
      @(negedge CLK);
    release_reset();
    search("start", settled);
    if (!settled)
      finish();

    trim_override("override");
    data_passes(2);

    write_word(0, 16'h5a5a);
    write_word(1, 16'ha5a5);
    idle(1);
    code = $random(seed) & 15;
    forced_start("forced_start", code);
    restart("after_forced", settled);
    if (!settled)
      finish();

    fill(16'h1234);
    reset_in_search("reset_in_search", 7, settled);
    if (!settled)
      finish();
    read_all();

    fill(16'h4321);
    reset_in_write("reset_in_write_early", 5, 5.0, settled);
    if (!settled)
      finish();
    read_all();

    fill(16'h0f0f);
    reset_in_write("reset_in_write_late", 9, 25.0, settled);
    if (!settled)
      finish();
    read_all();
    data_passes(1);

    check(TC === searched_code, "end", $sformatf("TC %0d, searched %0d", TC, searched_code));
    finish();
  end

endmodule
