// Isolation wrapper
module isolation_wrapper (@PORTS@);
`ifdef LOGIC
  input a, b, sleep, clk;
  output y_high, y_low, clk_n;

  // clamp one output high and one low while asleep
  assign y_high = a | sleep;
  assign y_low = b & ~sleep;

  // invert the clock
  assign clk_n = ~clk;
`endif

`ifdef LATCH
  input d, sleep_b;
  output reg q;

  // pass d while sleep_b is high, hold it while low
  always @*
    if (sleep_b)
      q = d;
`endif
endmodule
