// One bank for each register kind of the libraries. The mapping check maps
// each bank on its own, and a bank must come out as library cells alone,
// with no gate left over.

module reset_bank (clk, reset_n, d, q);
  input clk, reset_n, d;
  output reg q;

  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      q <= 1'b0;
    else
      q <= d;
endmodule

// Yosys's front end writes a register with an asynchronous set and reset
// with a gate that holds the set off while the reset is asserted, and a
// library without gates cannot map it. The register is therefore placed as
// Yosys's own set-reset flip-flop, whose reset already takes priority, and
// the script reads the file with -icells.
module set_reset_bank (clk, reset_n, set_n, d, q, q_n);
  input clk, reset_n, set_n, d;
  output q, q_n;

  \$_DFFSR_PNN_ register (.C(clk), .S(set_n), .R(reset_n), .D(d), .Q(q));

  assign q_n = ~q;
endmodule

// Yosys's extract pass matches structure, not function, so the scan
// multiplexer is written as the sum of products that a Liberty next_state
// uses.
module scan_bank (clk, scan_enable, scan_in, d, q);
  input clk, scan_enable, scan_in, d;
  output reg q;

  always @(posedge clk)
    q <= (d & ~scan_enable) | (scan_in & scan_enable);
endmodule

module enable_bank (clk, enable, d, q);
  input clk, enable, d;
  output reg q;

  always @(posedge clk)
    if (enable)
      q <= d;
endmodule

module latch_bank (gate_n, d, q);
  input gate_n, d;
  output reg q;

  always @*
    if (!gate_n)
      q = d;
endmodule

// two registers on one enable, which the clock gate takes over
module gated_bank (clk, reset_n, enable, d, q);
  input clk, reset_n, enable;
  input [1:0] d;
  output reg [1:0] q;

  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      q <= 2'b00;
    else if (enable)
      q <= d;
endmodule
