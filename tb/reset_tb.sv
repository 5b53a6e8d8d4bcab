// ----------------------------------------------------------------------------
// reset_tb.sv  Reset test of the gain-code logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------
  localparam int ROUNDS      = 4;
  localparam int HELD_CYCLES = 3;
  localparam int CYCLES      = 2000;
  localparam int SEED        = 7211;
  localparam int PERIOD      = 20;
  localparam int DRIVE_AT    = 4;
  localparam int SAMPLE_AT   = 15;
  localparam int STDERR      = 32'h8000_0002;

  // --------------------------------------------------------------------------
  // Design under test
  // --------------------------------------------------------------------------
  // Every input starts unknown, the clock included.
  logic        clk;
  logic        rstn;
  logic [5:0]  code;
  logic        load;
  logic [2:0]  ramp;
  logic        dmode;
  logic [62:0] therm;
  logic        dsel;

  gain_code dut (
    .clk   (clk),
    .rstn  (rstn),
    .code  (code),
    .load  (load),
    .ramp  (ramp),
    .dmode (dmode),
    .therm (therm),
    .dsel  (dsel)
  );

  // --------------------------------------------------------------------------
  // Sampling
  // --------------------------------------------------------------------------
  int   seed     = SEED;
  int   unknown  = 0;
  int   samples  = 0;
  logic sampling = 1'b0;

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic sample();
    logic [63:0] outputs;

    outputs = {therm, dsel};
    samples++;
    for (int bit_index = 0; bit_index < 64; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        unknown++;
  endtask

  always @(posedge clk) begin
    #(SAMPLE_AT);
    if (sampling)
      sample();
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  task automatic drive_random();
    code  = pick(0, 63);
    load  = pick(0, 7) == 0;
    ramp  = pick(0, 3) == 0 ? pick(0, 7) : pick(0, 2);
    dmode = pick(0, 15) == 0 ? ~dmode : dmode;
    if (dmode === 1'bx)
      dmode = pick(0, 1);
  endtask

  initial begin
    // power-up: reset asserted while the clock is still unknown
    #7 rstn = 1'b0;
    #1 sample();
    #5 clk = 1'b0;
    sampling = 1'b1;

    for (int round = 0; round < ROUNDS; round++) begin
      // inputs unknown through reset
      if (round > 0) begin
        @(posedge clk);
        #(DRIVE_AT + pick(1, 6));
        {code, load, ramp, dmode} = 'x;
        rstn = 1'b0;
        #1 sample();
      end
      repeat (HELD_CYCLES)
        @(posedge clk);

      // pins defined, reset released between edges
      #(DRIVE_AT);
      drive_random();
      #(pick(2, 8)) rstn = 1'b1;

      repeat (CYCLES) begin
        @(posedge clk);
        #(DRIVE_AT);
        drive_random();
      end
    end

    if (samples == 0)
      unknown++;
    $fdisplay(STDERR, "reset_tb: %0d samples", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

  always #(PERIOD / 2) if (clk !== 1'bx) clk = ~clk;

endmodule
