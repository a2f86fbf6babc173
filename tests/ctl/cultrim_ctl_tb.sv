// Start-up controller testbench

`timescale 1ns / 1ps

module cultrim_ctl_tb;

  // Envelope and comparator
  localparam real STEP_NS = 0.1;
  localparam real PRESET_MV = 1.0;
  localparam real FINAL_MV = 400.0;
  localparam real BOOST_FINAL_MV = 1000.0;
  localparam real BOOST_TAU_NS = 20.0;
  localparam real DECAY_TAU_NS = 199.0;
  localparam real HOLD_TAU_NS = 14.0;
  localparam real THRESHOLD_MV = 0.7 * FINAL_MV;
  localparam real HYSTERESIS_MV = 10.0;
  localparam real COMPARATOR_NS = 5.0;

  // Checks
  localparam real ASYNC_NS = 1.0;
  localparam int  SEED = 20261224;

  logic       clk = 1'b0;
  logic       en;
  logic       fast = 1'b0;
  logic [3:0] code = 4'd7;
  logic       cmp;
  logic [3:0] dcode;
  logic       boost;
  logic       ready;

  real clk_period_ns = 15.625;
  bit  clk_running = 1'b1;
  real run_tau_ns = 40.0;
  bit  dead = 1'b0;
  real amplitude_mv = PRESET_MV;
  real reading_mv = 0.0;
  real peak_mv = 0.0;
  bit  above = 1'b0;
  int  failures = 0;
  int  seed = SEED;

  cultrim_ctl dut (.*);

  // Drive the clock
  always begin
    if (clk_running) begin
      #(clk_period_ns / 2.0) clk = 1'b1;
      #(clk_period_ns / 2.0) clk = 1'b0;
    end else begin
      #1.0;
    end
  end

  // Integrate the envelope and the detector
  always #(STEP_NS) begin
    real growth;
    if (!en) begin
      amplitude_mv = amplitude_mv - amplitude_mv / DECAY_TAU_NS * STEP_NS;
      if (amplitude_mv < PRESET_MV) amplitude_mv = PRESET_MV;
    end else if (!dead) begin
      if (boost) growth = amplitude_mv / BOOST_TAU_NS * (1.0 - amplitude_mv / BOOST_FINAL_MV);
      else       growth = amplitude_mv / run_tau_ns * (1.0 - amplitude_mv / FINAL_MV);
      amplitude_mv = amplitude_mv + growth * STEP_NS;
    end
    reading_mv = reading_mv + (amplitude_mv - reading_mv) / HOLD_TAU_NS * STEP_NS;
    if (amplitude_mv > peak_mv) peak_mv = amplitude_mv;
    if (!above && reading_mv > THRESHOLD_MV) above = 1'b1;
    if (above && reading_mv < THRESHOLD_MV - HYSTERESIS_MV) above = 1'b0;
  end

  assign #(COMPARATOR_NS) cmp = above;

  // Flag an x or z on any output, since $isunknown of a concatenation is wrong in Icarus 13
  function automatic bit outputs_unknown();
    return (^{dcode, boost, ready}) === 1'bx;
  endfunction

  // Report each failure
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  task automatic expect_outputs(input bit boost_wanted, input bit ready_wanted,
                                input logic [3:0] dcode_wanted, input string where);
    if (outputs_unknown())
      fail($sformatf("%s: unknown output dcode=%b boost=%b ready=%b", where, dcode, boost, ready));
    else if (boost !== boost_wanted || ready !== ready_wanted || dcode !== dcode_wanted)
      fail($sformatf("%s: dcode=%0d boost=%b ready=%b, wanted %0d %b %b", where, dcode, boost,
                     ready, dcode_wanted, boost_wanted, ready_wanted));
  endtask

  // Power the part down and let the resonator ring out
  task automatic power_down();
    en = 1'b0;
    #(ASYNC_NS);
    expect_outputs(1'b0, 1'b0, code, "power-down");
    #2000;
    amplitude_mv = PRESET_MV;
    reading_mv = 0.0;
    peak_mv = 0.0;
    above = 1'b0;
    #(COMPARATOR_NS + 1.0);
  endtask

  // Raise EN at a seeded phase of the clock
  // EN is kept 5% of a period away from each clock edge, because the kit's
  // clock-gate model turns a coincident change into x, as a metastable latch
  task automatic power_up(input bit boost_mode);
    real phase;
    phase = 0.05 + 0.4 * ($unsigned($random(seed)) % 1000) / 1000.0;
    if ($unsigned($random(seed)) % 2) phase = phase + 0.5;
    if (clk_running) @(posedge clk);
    #(phase * clk_period_ns);
    fast = boost_mode;
    en = 1'b1;
  endtask

  // Time a start with FAST high through its handover
  task automatic check_boost_start(input string name);
    realtime start, entered, handed, crossed, readied;
    power_up(1'b1);
    start = $realtime;
    fork
      begin
        wait (boost === 1'b1);
      end
      begin
        #(4 * clk_period_ns);
      end
    join_any
    disable fork;
    entered = $realtime;
    #0.1;
    if (boost !== 1'b1) fail($sformatf("%s: no BOOST within 4 clock periods of EN", name));
    else if (dcode !== 4'd15) fail($sformatf("%s: dcode %0d in BOOST", name, dcode));
    wait (cmp === 1'b1);
    crossed = $realtime;
    #(ASYNC_NS);
    if (boost !== 1'b0) fail($sformatf("%s: BOOST still on %0.1f ns after the crossing", name, ASYNC_NS));
    if (dcode !== code) fail($sformatf("%s: dcode %0d after handover, code %0d", name, dcode, code));
    #(2 * clk_period_ns - ASYNC_NS + 0.01);
    if (ready !== 1'b1) fail($sformatf("%s: no READY within 2 clock periods of the crossing", name));
    #3000;
    expect_outputs(1'b0, 1'b1, code, {name, " after settling"});
    $display("%s: BOOST %0.1f ns after EN, crossing %0.1f ns after EN, peak %0.0f mV", name,
             entered - start, crossed - start, peak_mv);
  endtask

  // Cases
  initial begin
    $display("case reset");
    clk_period_ns = 15.625;
    // Start every register unknown, then lower EN
    #0.2 en = 1'b0;
    #0.8;
    for (int i = 0; i < 20; i++) begin
      expect_outputs(1'b0, 1'b0, code, "reset");
      #37;
    end
    fast = 1'b1;
    for (int i = 0; i < 20; i++) begin
      expect_outputs(1'b0, 1'b0, code, "reset, FAST high");
      #41;
    end
    power_down();

    $display("case boost at 64 MHz");
    check_boost_start("64 MHz");
    power_down();

    $display("case boost at 16 MHz");
    clk_period_ns = 62.5;
    check_boost_start("16 MHz");
    power_down();
    clk_period_ns = 15.625;

    $display("case EN toggled during BOOST");
    power_up(1'b1);
    wait (boost === 1'b1);
    #40;
    en = 1'b0;
    #(ASYNC_NS);
    expect_outputs(1'b0, 1'b0, code, "EN low during BOOST");
    #(3 * clk_period_ns);
    expect_outputs(1'b0, 1'b0, code, "EN low after BOOST");
    check_boost_start("EN raised again");
    power_down();

    $display("case dead resonator");
    dead = 1'b1;
    begin
      realtime entered, left;
      power_up(1'b1);
      wait (boost === 1'b1);
      entered = $realtime;
      fork
        wait (boost === 1'b0);
        #(300 * clk_period_ns);
      join_any
      disable fork;
      left = $realtime;
      if (boost !== 1'b0) fail("dead resonator: BOOST not ended by the timeout");
      else if (left - entered < 255.5 * clk_period_ns || left - entered > 256.5 * clk_period_ns)
        fail($sformatf("dead resonator: BOOST lasted %0.2f clock periods, not 256",
                       (left - entered) / clk_period_ns));
      #1000;
      expect_outputs(1'b0, 1'b0, code, "dead resonator after the timeout");
      $display("dead resonator: BOOST lasted %0.2f clock periods", (left - entered) / clk_period_ns);
    end
    dead = 1'b0;
    power_down();

    $display("case FAST low");
    power_up(1'b0);
    #(ASYNC_NS);
    expect_outputs(1'b0, 1'b0, code, "FAST low at EN");
    begin
      realtime start, crossed;
      start = $realtime;
      fork
        forever begin
          #1;
          if (boost !== 1'b0) fail("FAST low: BOOST raised");
        end
        wait (cmp === 1'b1);
      join_any
      disable fork;
      crossed = $realtime;
      #(2 * clk_period_ns + 0.01);
      if (ready !== 1'b1) fail("FAST low: no READY within 2 clock periods of the crossing");
      $display("FAST low: crossing %0.1f ns after EN, peak %0.0f mV", crossed - start, peak_mv);
    end
    expect_outputs(1'b0, 1'b1, code, "FAST low in RUN");

    $display("case code stepped in RUN");
    for (int step = 0; step < 16; step++) begin
      #(clk_period_ns * 0.3);
      code = 4'(step * 7 + 3);
      #(ASYNC_NS);
      expect_outputs(1'b0, 1'b1, code, $sformatf("code step %0d", step));
      #500;
    end
    power_down();

    $display("case clock stopped, FAST low");
    clk_running = 1'b0;
    #100;
    power_up(1'b0);
    for (int step = 0; step < 16; step++) begin
      code = 4'(step);
      #(ASYNC_NS);
      expect_outputs(1'b0, 1'b0, code, $sformatf("stopped clock, code %0d", step));
      #1000;
    end
    power_down();

    $display("case clock stopped during BOOST");
    clk_running = 1'b1;
    power_up(1'b1);
    wait (boost === 1'b1);
    clk_running = 1'b0;
    wait (cmp === 1'b1);
    #(ASYNC_NS);
    expect_outputs(1'b0, 1'b0, code, "crossing with the clock stopped");
    clk_running = 1'b1;
    #(3 * clk_period_ns);
    expect_outputs(1'b0, 1'b1, code, "clock restarted after the crossing");
    power_down();

    $display("failures = %0d", failures);
    $finish;
  end

  // Watch the outputs for unknowns once EN has been low for one clock
  initial begin
    #1;
    forever begin
      #0.5;
      if (outputs_unknown()) begin
        fail($sformatf("unknown output dcode=%b boost=%b ready=%b", dcode, boost, ready));
        #100;
      end
    end
  end

  // Stop a hung run
  initial begin
    #200000;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
