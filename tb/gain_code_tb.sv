// ----------------------------------------------------------------------------
// gain_code_tb.sv  Self-checking testbench of the gain-code logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gain_code_tb;

  // --------------------------------------------------------------------------
  // Run settings
  // --------------------------------------------------------------------------
  localparam int EPISODES   = 1000;
  localparam int SEED       = 4099;
  localparam int PERIOD     = 20;
  localparam int DRIVE_AT   = 4;
  localparam int SAMPLE_AT  = 15;
  localparam int WAIT_LIMIT = 20000;
  localparam int REPORTS    = 12;
  localparam int STDERR     = 32'h8000_0002;

  // coverage bins
  localparam int STEP       = 0;
  localparam int ARRIVE     = 8;
  localparam int RAMP_MID   = 16;
  localparam int OVERDUE    = 17;
  localparam int RETARGET   = 18;
  localparam int REVERSAL   = 19;
  localparam int SAME_REST  = 20;
  localparam int SAME_MID   = 21;
  localparam int DMODE_REST = 22;
  localparam int DMODE_MID  = 23;
  localparam int RESET_REST = 24;
  localparam int RESET_MID  = 25;
  localparam int TOP        = 26;
  localparam int BOTTOM     = 27;
  localparam int LOAD_HELD  = 28;
  localparam int BINS       = 29;

  // --------------------------------------------------------------------------
  // Design under test
  // --------------------------------------------------------------------------
  logic        clk   = 1'b0;
  logic        rstn;
  logic [5:0]  code  = '0;
  logic        load  = 1'b0;
  logic [2:0]  ramp  = '0;
  logic        dmode = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

  // check tallies
  int          failures   = 0;
  int          checks     = 0;
  int          reports    = 0;
  int          cycles     = 0;
  logic        checking   = 1'b0;
  logic        reset_seen = 1'b1;
  logic [62:0] last_therm = '0;

  // --------------------------------------------------------------------------
  // Reference model
  // --------------------------------------------------------------------------
  // The model counts the clocks spent waiting for the next step, so a step
  // falls on the 2^RAMP-th edge after the last step or the last edge at rest.
  logic [5:0] model_target  = '0;
  logic [5:0] model_applied = '0;
  logic       model_dsel    = 1'b0;
  int         model_waited  = 0;
  logic [2:0] last_ramp     = '0;
  logic       last_load     = 1'b0;
  int         coverage [BINS];

  function automatic logic [62:0] therm_of(input logic [5:0] value);
    logic [62:0] lines;

    for (int line = 0; line < 63; line++)
      lines[line] = value > line;
    return lines;
  endfunction

  function automatic logic at_rest();
    return model_applied == model_target;
  endfunction

  always @(negedge rstn) begin
    model_target  = '0;
    model_applied = '0;
    model_dsel    = 1'b0;
    model_waited  = 0;
    reset_seen    = 1'b1;
  end

  always @(posedge clk)
    if (rstn === 1'b1)
      model_edge();

  task automatic model_edge();
    logic rest;
    logic rising;

    rest   = at_rest();
    rising = model_target > model_applied;

    // what this edge exercises
    if (!rest && ramp != last_ramp)
      coverage[RAMP_MID]++;
    if (!rest && load && code != model_target)
      coverage[RETARGET]++;
    if (!rest && load && (rising ? code < model_applied : code > model_applied))
      coverage[REVERSAL]++;
    if (load && code == model_target)
      coverage[rest ? SAME_REST : SAME_MID]++;
    if (dmode != model_dsel)
      coverage[rest ? DMODE_REST : DMODE_MID]++;
    if (load && last_load && code != model_target)
      coverage[LOAD_HELD]++;

    // ramp
    if (rest) begin
      model_waited = 0;
      model_dsel   = dmode;
    end else begin
      model_waited++;
      if (model_waited >= (1 << ramp)) begin
        if (model_waited > (1 << ramp))
          coverage[OVERDUE]++;
        model_waited  = 0;
        model_applied = rising ? model_applied + 6'd1 : model_applied - 6'd1;
        coverage[STEP + ramp]++;
        if (model_applied == model_target)
          coverage[ARRIVE + ramp]++;
        if (model_applied == 6'd63)
          coverage[TOP]++;
        if (model_applied == 6'd0)
          coverage[BOTTOM]++;
      end
    end

    if (load)
      model_target = code;
    last_ramp = ramp;
    last_load = load;
  endtask

  // --------------------------------------------------------------------------
  // Output checks
  // --------------------------------------------------------------------------
  task automatic failure(input string text);
    failures++;
    if (reports < REPORTS) begin
      reports++;
      $fdisplay(STDERR, "%0d ns: %s", $time, text);
    end
  endtask

  task automatic compare(input string name, input logic [62:0] got, input logic [62:0] want);
    checks++;
    if (got !== want)
      failure($sformatf("%s is %h, model %h", name, got, want));
  endtask

  // no high line above a low one
  task automatic check_shape();
    checks++;
    if ($isunknown(therm) || ((therm >> 1) & ~therm) != '0)
      failure($sformatf("therm %h is not a thermometer", therm));
  endtask

  task automatic check_outputs();
    logic [62:0] moved;

    compare("therm", therm, therm_of(model_applied));
    compare("dsel", 63'(dsel), 63'(model_dsel));
    check_shape();

    // one line per step, except across a reset
    if (!reset_seen) begin
      checks++;
      moved = therm ^ last_therm;
      if ($isunknown(moved) || $countones(moved) > 1)
        failure($sformatf("therm moved from %h to %h in one clock", last_therm, therm));
    end
    last_therm = therm;
    reset_seen = 1'b0;
  endtask

  always @(posedge clk) begin
    #(SAMPLE_AT);
    if (checking) begin
      cycles++;
      check_outputs();
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus helpers
  // --------------------------------------------------------------------------
  int seed  = SEED;
  int churn = 0;

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic logic chance(input int one_in);
    return one_in > 0 && pick(1, one_in) == 1;
  endfunction

  // codes within reach keep a ramp under about 512 clocks
  function automatic int reach_of(input logic [2:0] setting);
    return (512 >> setting) < 63 ? (512 >> setting) : 63;
  endfunction

  function automatic logic [5:0] code_near(input logic [5:0] from, input int reach);
    int distance;
    int value;

    distance = pick(1, reach);
    value    = pick(0, 1) ? from + distance : from - distance;
    if (value > 63 || value < 0)
      value = (value > 63) ? from - distance : from + distance;
    if (value > 63)
      value = 63;
    if (value < 0)
      value = 0;
    return value[5:0];
  endfunction

  // code on the far side of the applied code from the present target
  function automatic logic [5:0] code_behind(input int reach);
    int value;

    if (model_target > model_applied)
      value = model_applied - pick(0, reach);
    else
      value = model_applied + pick(0, reach);
    if (value > 63)
      value = 63;
    if (value < 0)
      value = 0;
    return value[5:0];
  endfunction

  // one clock: inputs move DRIVE_AT after the edge, and LOAD drops
  task automatic tick(input int count = 1);
    repeat (count) begin
      @(posedge clk);
      #(DRIVE_AT);
      load = 1'b0;
      code = pick(0, 63);
      if (chance(churn))
        dmode = ~dmode;
    end
  endtask

  task automatic load_code(input logic [5:0] value);
    code = value;
    load = 1'b1;
  endtask

  task automatic settle(input int extra);
    int waited;

    tick();
    waited = 0;
    while (!at_rest() && waited < WAIT_LIMIT) begin
      tick();
      waited++;
    end
    if (!at_rest())
      failure("model still ramping at the wait limit");
    tick(extra);
  endtask

  // part of the way through a ramp, never past it
  task automatic ramp_partway(input int most);
    int count;

    count = pick(1, most);
    tick();
    while (count > 0 && !at_rest()) begin
      tick();
      count--;
    end
  endtask

  task automatic start_ramp(input logic [2:0] setting);
    ramp = setting;
    load_code(code_near(model_applied, reach_of(setting)));
  endtask

  // Reset is asserted and released between edges, well clear of the
  // clock, and the outputs are read 1 ns after assertion.
  task automatic reset_pulse();
    int held;

    coverage[at_rest() ? RESET_REST : RESET_MID]++;
    #(pick(1, 6));
    rstn = 1'b0;
    #1;
    compare("therm in reset", therm, '0);
    compare("dsel in reset", 63'(dsel), '0);
    load  = pick(0, 1);
    dmode = pick(0, 1);
    ramp  = pick(0, 7);

    held = pick(0, 3);
    if (held == 0)
      #(pick(1, 3));
    else begin
      tick(held);
      #(pick(2, 8));
    end
    rstn = 1'b1;
  endtask

  // --------------------------------------------------------------------------
  // Episodes
  // --------------------------------------------------------------------------
  initial begin
    int setting;

    foreach (coverage[bin])
      coverage[bin] = 0;

    #1 rstn = 1'b0;
    tick(2);
    #(3) rstn = 1'b1;
    checking = 1'b1;
    tick(2);

    for (int episode = 0; episode < EPISODES; episode++) begin
      case (pick(0, 2))
        0: churn = 0;
        1: churn = 4;
        2: churn = 16;
      endcase
      setting = pick(0, 7);

      case (pick(0, 9))
        // plain ramp, sometimes to an end code
        0, 1: begin
          ramp = setting;
          if (setting < 3 && chance(4))
            load_code(pick(0, 1) ? 6'd63 : 6'd0);
          else
            start_ramp(setting);
          settle(pick(0, 6));
        end

        // new target while ramping, often behind the applied code
        2, 3: begin
          start_ramp(setting);
          ramp_partway((1 << setting) * 6);
          case (pick(0, 3))
            0, 1: load_code(code_behind(reach_of(setting)));
            2:    load_code(code_near(model_target, reach_of(setting)));
            3:    load_code(model_applied);
          endcase
          settle(pick(0, 4));
        end

        // RAMP changed while ramping
        4, 5: begin
          start_ramp(setting);
          ramp_partway((1 << setting) * 3);
          ramp = pick(0, 7);
          if (chance(2)) begin
            ramp_partway((1 << ramp) * 2);
            ramp = pick(0, 7);
          end
          settle(pick(0, 4));
        end

        // load of the code already targeted
        6: begin
          if (chance(2)) begin
            load_code(model_target);
          end else begin
            start_ramp(setting);
            ramp_partway((1 << setting) * 4);
            load_code(model_target);
          end
          settle(pick(0, 4));
        end

        // asynchronous reset at rest or while ramping
        7: begin
          if (chance(2)) begin
            start_ramp(setting);
            ramp_partway((1 << setting) * 8);
          end
          reset_pulse();
          tick(pick(1, 3));
        end

        // LOAD held over several edges with a moving code
        8: begin
          ramp = pick(0, 2);
          repeat (pick(2, 6)) begin
            load_code(code_near(model_applied, 8));
            tick();
          end
          settle(pick(0, 4));
        end

        // at rest with DMODE moving
        9: begin
          churn = 2;
          tick(pick(4, 24));
        end
      endcase
    end

    // coverage holes count as failures
    for (int bin = 0; bin < BINS; bin++)
      if (coverage[bin] == 0)
        failure($sformatf("coverage bin %0d never hit", bin));
    if (checks == 0)
      failure("no output was checked");

    $fdisplay(STDERR, "gain_code_tb: %0d clocks, %0d checks", cycles, checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
