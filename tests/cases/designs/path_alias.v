// A timed-path design in which one net carries several names. The kept
// inverter output drives two output ports, one of them through the other,
// and an input port feeds an output port straight, so the mapped netlist
// holds assigns and OpenSTA knows each of these nets by more than one name.

module path_alias (clk, rst_n, enable, through, watch, copy, y);
  input clk, rst_n, enable;
  output through, watch, copy, y;

  reg launch, capture;

  (* keep *) wire launch_n = ~launch;
  (* keep *) wire mixed = ~(launch_n & enable);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      launch <= 1'b0;
      capture <= 1'b0;
    end else begin
      launch <= launch_n;
      capture <= mixed;
    end

  assign watch = launch_n;
  assign copy = watch;
  assign through = enable;
  assign y = capture;
endmodule
