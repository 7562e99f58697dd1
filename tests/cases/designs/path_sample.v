// Register-to-register paths for the timed-path check. Every register but
// the capture one feeds back its own inverse, so every path switches both
// ways from one clock cycle to the next.

module path_sample (clk, rst_n, probe, y);
  input clk, rst_n;
  output probe, y;

  reg toggle, gate, pick, spare, capture;

  // keep holds each of these as a net and a cell of its own through the mapping
  (* keep *) wire toggle_n = ~toggle;
  (* keep *) wire gate_n = ~gate;
  (* keep *) wire pick_n = ~pick;
  (* keep *) wire spare_n = ~spare;
  (* keep *) wire gated = ~(toggle_n & gate);

  wire chosen = pick ? spare : gated;
  wire delayed;

  delay_stage delay (.in(chosen), .out(delayed));

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      toggle <= 1'b0;
      gate <= 1'b0;
      pick <= 1'b0;
      spare <= 1'b0;
      capture <= 1'b0;
    end else begin
      toggle <= toggle_n;
      gate <= gate_n;
      pick <= pick_n;
      spare <= spare_n;
      capture <= delayed;
    end

  assign probe = chosen;
  assign y = capture;
endmodule

// a buffer that logic optimisation must not remove; the mapping script
// places one library buffer between its ports
module delay_stage (in, out);
  input in;
  output out;

  assign out = in;
endmodule
