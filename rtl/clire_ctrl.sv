`timescale 1ns / 1ps

module clire_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic        trim_force,
  input  logic [3:0]  trim_value,
  input  logic [15:0] sense,
  output logic        ready,
  output logic [3:0]  trim_code,
  output logic [3:0]  row,
  output logic        write,
  output logic        read,
  output logic        cal,
  output logic [15:0] data,
  output logic        rep0,
  output logic        rep1,
  output logic [3:0]  trim
);

  localparam logic [4:0] OnesWrite = 5'd1;
  localparam logic [4:0] LastStep = 5'd10;

  logic [4:0] step;
  logic [3:0] result;
  logic [3:0] probe;
  logic [15:0] sense_q;

  // search schedule
  // Step 0 writes row 0 with zeros and step 1 writes row 1 with ones, each
  // with its replicas at the same level. From step 2 every bit takes two
  // steps: launch a read of row 0, then wait for its capture. The first
  // step of the next bit decides on that read's votes alone, because its
  // lines carry no cell current, while a read of row 1 compares the data
  // cells with the replica cells and follows their mismatch.
  logic phase;
  logic cal_write, cal_read, decide, skip, busy;

  assign busy = !ready && !skip;
  assign skip = !ready && step == 5'd0 && trim_force;
  assign cal_write = busy && step < 5'd2;
  assign cal_read = busy && step >= 5'd2 && step < LastStep && !phase;
  assign decide = busy && step > 5'd2 && !phase;

  // sense capture
  // The latched outputs of a read arrive about 16 ns after its rising edge
  // at the slow corner and change again in the next read, so they are taken
  // at the end of the read's own cycle, a one-cycle path.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sense_q <= '0;
    else if (!ready)
      sense_q <= sense;
  end

  // sense majority
  logic [4:0] ones;
  logic too_high;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(sense_q[i]);
  end

  // 16 amplifiers vote, a tie keeps the bit
  assign too_high = ones > 5'd8;

  // successive approximation
  logic [3:0] decided, result_next, probe_next;
  logic done, last_probe;

  assign last_probe = probe == 4'b0001;

  assign decided = too_high ? result : (result | probe);

  always_comb begin
    result_next = result;
    probe_next = probe;
    done = 1'b0;

    if (skip) begin
      result_next = 4'd8;
      probe_next = 4'd0;
      done = 1'b1;
    end else if (decide) begin
      result_next = decided;
      probe_next = probe >> 1;
      done = last_probe;
    end
  end

  // search state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready <= 1'b0;
      step <= '0;
      phase <= 1'b0;
      result <= '0;
      probe <= 4'b1000;
    end else begin
      if (done)
        ready <= 1'b1;
      if (!ready)
        step <= step + 5'd1;
      if (busy && step >= 5'd2)
        phase <= !phase;
      result <= result_next;
      probe <= probe_next;
    end
  end

  // trim output
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      trim <= 4'd8;
    else if (trim_force)
      trim <= trim_value;
    else
      trim <= result_next | probe_next;
  end

  assign trim_code = trim;

  // access outputs
  // row, data and the replica levels hold between accesses, so the decoder
  // and the write bitlines stay still on idle cycles and reads.
  logic access, load;

  assign access = ready ? ce : (cal_write || cal_read);
  assign load = ready ? (ce && we) : cal_write;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      write <= 1'b0;
      read <= 1'b0;
      cal <= 1'b0;
      row <= '0;
      data <= '0;
      rep0 <= 1'b0;
      rep1 <= 1'b1;
    end else begin
      write <= load;
      read <= ready ? (ce && !we) : cal_read;
      cal <= cal_read;

      if (access)
        row <= ready ? addr : {3'd0, step == OnesWrite};

      if (load && ready) begin
        data <= din;
        rep0 <= 1'b0;
        rep1 <= 1'b1;
      end else if (load) begin
        data <= {16{step == OnesWrite}};
        rep0 <= step == OnesWrite;
        rep1 <= step == OnesWrite;
      end
    end
  end

endmodule
