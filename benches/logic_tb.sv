// Self-checking testbench of tdc_histogram: reset test, model vectors, then every counter read back.
`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD = 10.0;       // 100 MHz reference
  localparam real UNDECIDED = 0.3;     // latches start to resolve after the stop
  localparam real DECIDED = 2.0;       // code, valid and ready settled
  localparam real CONTROL = 1.0;       // clear and address from the readout
  localparam int  RESET_CYCLES = 40;   // two sweeps of the read address
  localparam int  MAX_PERIODS = 65536;
  localparam int  LATENCY = 4;         // periods from a code to its count

  logic        clk = 1'b0;
  logic        reset_n = 1'b0;
  logic [16:0] q = '0;
  logic        valid = 1'b0;
  logic        ready = 1'b0;
  logic        clear = 1'b0;
  logic [3:0]  address = '0;
  logic [10:0] count;
  logic        overflow;

  tdc_histogram dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // VECTORS
  // One word a period: {overflow after the period, clear, ready, valid, q[16:0]}. The expected
  // file holds the sixteen counts.
  logic [20:0] vectors [MAX_PERIODS];
  logic [10:0] expected [16];
  string vector_file, expected_file;
  int periods;
  int failures = 0;
  int unknown_outputs = 0;

  function automatic int unknown_bits(input logic [11:0] value);
    int n = 0;
    for (int k = 0; k < 12; k++)
      if (value[k] !== 1'b0 && value[k] !== 1'b1)
        n++;
    return n;
  endfunction

  task automatic drive_period(input int period, input logic [20:0] word, input logic flag_before);
    @(posedge clk);
    #(UNDECIDED);
    q = 'x;
    valid = 1'bx;
    #(CONTROL - UNDECIDED);
    clear = word[19];
    #(DECIDED - CONTROL);
    {ready, valid, q} = word[18:0];
    if (overflow !== flag_before) begin
      $display("FAIL overflow in period %0d: read %b, expected %b", period, overflow, flag_before);
      failures++;
    end
  endtask

  function automatic logic flag_after(input int period);
    if (period < 0)
      return 1'b0;
    return vectors[period < periods ? period : periods - 1][20];
  endfunction

  // The flag read in period j reflects the codes up to period j - LATENCY: a code is captured
  // half a period after its stop, then passes the retiming, group and hit registers before the
  // flag. A clear empties the flag at the next edge and drops the codes still in the pipeline.
  function automatic logic flag_seen(input int period);
    for (int back = 1; back < LATENCY; back++)
      if (period - back >= 0 && period - back < periods && vectors[period - back][19])
        return 1'b0;
    return flag_after(period - LATENCY);
  endfunction

  initial begin
    if (!$value$plusargs("vectors=%s", vector_file) || !$value$plusargs("expected=%s", expected_file)
        || !$value$plusargs("periods=%d", periods)) begin
      $display("logic_tb: +vectors, +expected and +periods are required");
      $fatal(1);
    end
    if (periods < 1 || periods > MAX_PERIODS) begin
      $display("logic_tb: %0d periods is outside 1 to %0d", periods, MAX_PERIODS);
      $fatal(1);
    end
    $readmemh(vector_file, vectors, 0, periods - 1);
    $readmemh(expected_file, expected);
    if (^vectors[periods - 1] === 1'bx || ^expected[15] === 1'bx) begin
      $display("logic_tb: vector or expected file is short or unreadable");
      $fatal(1);
    end

    // RESET TEST
    // Inputs are held at known levels and the address sweeps every counter onto count.
    repeat (2) @(posedge clk);
    @(negedge clk);
    reset_n = 1'b1;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      @(posedge clk);
      #(CONTROL);
      address = 4'(cycle);
      @(negedge clk);
      unknown_outputs += unknown_bits({count, overflow});
    end

    // MODEL VECTORS
    for (int period = 0; period < periods + LATENCY + 1; period++)
      drive_period(period, period < periods ? vectors[period] : 21'd0, flag_seen(period));

    // READ BACK
    for (int b = 0; b < 16; b++) begin
      @(posedge clk);
      #(CONTROL);
      address = 4'(b);
      @(posedge clk);
      #(CONTROL);
      if (count !== expected[b]) begin
        $display("FAIL address %0d: read %0d, expected %0d", b, count, expected[b]);
        failures++;
      end
    end
    if (overflow !== flag_after(periods - 1)) begin
      $display("FAIL overflow after the read back: read %b, expected %b", overflow, flag_after(periods - 1));
      failures++;
    end

    $display("logic_tb summary: failures = %0d, unknown_outputs = %0d", failures, unknown_outputs);
    $finish;
  end

endmodule
