// ----------------------------------------------------------------------------
// gain_code_cosim.sv  Gain-code logic in one vector each way
// ----------------------------------------------------------------------------
// The time unit sets the tick of ngspice's Icarus shim. Icarus's own default
// is 1 s, which would hold every output until the next whole second, so this
// file must be compiled ahead of rtl/gain_code.sv, which inherits it.
`timescale 1ns / 1ps

// The shim puts the first node of the d_cosim instance on the top bit of a
// vector, so the pins below are in the order of the instance line. It also
// carries each port as one 32-bit VPI word, so the 64 output pins are split
// over two ports, which it joins in their order here. The instance line
// reads them as one vector {therm[62:0], dsel}.
module gain_code_cosim (
  input  wire [12:0] pins_in,
  output wire [31:0] pins_high,
  output wire [31:0] pins_low
);

  // input pins
  wire       clk   = pins_in[12];
  wire       rstn  = pins_in[11];
  wire [5:0] code  = pins_in[10:5];
  wire       load  = pins_in[4];
  wire [2:0] ramp  = pins_in[3:1];
  wire       dmode = pins_in[0];

  // output pins
  wire [62:0] therm;
  wire        dsel;

  assign {pins_high, pins_low} = {therm, dsel};

  gain_code core (
    .clk   (clk),
    .rstn  (rstn),
    .code  (code),
    .load  (load),
    .ramp  (ramp),
    .dmode (dmode),
    .therm (therm),
    .dsel  (dsel)
  );

endmodule
