// Thermometer decoder and sixteen saturating bin counters for one TDC channel.
module tdc_histogram (
  input  logic        clk,       // reference, 100 MHz
  input  logic        reset_n,   // asynchronous, active low
  input  logic [16:0] q,         // latch k holds tap k for the period
  input  logic        valid,     // q0, buffered
  input  logic        ready,     // codes count only while high
  input  logic        clear,     // synchronous
  input  logic [3:0]  address,
  output logic [10:0] count,     // counter at address, one cycle later
  output logic        overflow   // a hit beyond bin 15 since the last clear
);

  // Overflow hits set a sticky flag and get no counter of their own. They carry no range, and the
  // 4-bit read address reaches exactly the sixteen bins.

  function automatic logic [2:0] ones_of(input logic [5:0] bits);
    ones_of = '0;
    for (int k = 0; k < 6; k++)
      ones_of = ones_of + 3'(bits[k]);
  endfunction

  // CODE CAPTURE
  // The latches decide within a few ns of the stop and hold until the next one, so the code is
  // taken on the falling edge. The half-cycle path from here into the rising-edge registers
  // carries no logic, because a 17-input ones count there missed setup by about 6 ns at the slow
  // corner.
  logic [16:0] code;
  logic        code_valid;
  logic        code_ready;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code       <= '0;
      code_valid <= 1'b0;
      code_ready <= 1'b0;
    end else begin
      code       <= q;
      code_valid <= valid;
      code_ready <= ready;
    end
  end

  // RETIMING
  // clear drops every code still in the pipeline, its own period's included
  logic [16:0] held;
  logic        held_counts;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      held        <= '0;
      held_counts <= 1'b0;
    end else begin
      held        <= code;
      held_counts <= code_valid && code_ready && !clear;
    end
  end

  // ONES COUNT
  // Counting ones rather than finding the transition keeps a single bubble within one code. The
  // count takes two register stages: ones in three groups of six latches, then their sum.
  logic [17:0] padded;
  logic [2:0]  group_ones [3];
  logic        group_counts;

  assign padded = {1'b0, held};

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int g = 0; g < 3; g++)
        group_ones[g] <= '0;
      group_counts <= 1'b0;
    end else begin
      for (int g = 0; g < 3; g++)
        group_ones[g] <= ones_of(padded[6 * g +: 6]);
      group_counts <= held_counts && !clear;
    end
  end

  logic [4:0] ones;
  assign ones = 5'(group_ones[0]) + 5'(group_ones[1]) + 5'(group_ones[2]);

  // HIT REGISTER
  logic       hit;
  logic       beyond;
  logic [3:0] bin;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      hit    <= 1'b0;
      beyond <= 1'b0;
      bin    <= '0;
    end else begin
      hit    <= group_counts && !clear && ones != 5'd0 && ones != 5'd17;
      beyond <= group_counts && !clear && ones == 5'd17;
      bin    <= 4'(ones - 5'd1);
    end
  end

  // BIN COUNTERS
  logic [10:0] counter [16];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      for (int b = 0; b < 16; b++)
        counter[b] <= '0;
    end else begin
      for (int b = 0; b < 16; b++) begin
        if (clear)
          counter[b] <= '0;
        else if (hit && bin == 4'(b) && counter[b] != '1)
          counter[b] <= counter[b] + 11'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      overflow <= 1'b0;
    else if (clear)
      overflow <= 1'b0;
    else if (beyond)
      overflow <= 1'b1;
  end

  // READ PORT
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)
      count <= '0;
    else
      count <= counter[address];
  end

endmodule
