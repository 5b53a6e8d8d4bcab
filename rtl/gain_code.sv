// ----------------------------------------------------------------------------
// gain_code.sv  Ramped gain code and mode select
// ----------------------------------------------------------------------------
module gain_code (
  input  logic        clk,
  input  logic        rstn,
  input  logic [5:0]  code,
  input  logic        load,
  input  logic [2:0]  ramp,
  input  logic        dmode,
  output logic [62:0] therm,
  output logic        dsel
);

  logic [5:0]  target;
  logic [5:0]  applied;
  logic [6:0]  count;
  logic [6:0]  interval;
  logic [5:0]  next;
  logic [62:0] next_therm;
  logic        arrived;

  // one step every 2^ramp clocks
  assign interval = 7'((8'd1 << ramp) - 8'd1);
  assign arrived  = (applied == target);
  assign next     = (target > applied) ? applied + 6'd1 : applied - 6'd1;

  // thermometer of the next code
  always_comb
    for (int line = 0; line < 63; line++)
      next_therm[line] = (next > line);

  // target, ramp and mode
  // The DAC reads the thermometer lines straight from flops, so every step
  // changes one line and no line glitches.
  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      target  <= '0;
      applied <= '0;
      count   <= '0;
      therm   <= '0;
      dsel    <= 1'b0;
    end else begin
      if (load)
        target <= code;

      if (arrived)
        count <= '0;
      else if (count >= interval) begin
        count   <= '0;
        applied <= next;
        therm   <= next_therm;
      end else
        count <= count + 7'd1;

      if (arrived)
        dsel <= dmode;
    end

endmodule
