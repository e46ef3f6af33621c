`timescale 1ns/1ps

// checks wait 1 ps after an edge, so that every process of its time step has run
`define SETTLE 0.001

// the sequencer against its requirements, from its ports alone
module seq_check #(
  parameter realtime CLOCK = 5.0,
  parameter int WAKE_CLOCKS = 2,    // pd low this many clocks after a wake
  parameter int SHED_CLOCKS = 4,    // pd high this many clocks after a shed
  parameter int PASS_CLOCKS = 3,    // every pulse passes once a wake is this old
  parameter int BLOCK_CLOCKS = 2    // no pulse passes once a shed is this old
) (
  input logic checking,
  input logic clk,
  input logic shed,
  input logic wake,
  input logic pwm_in,
  input logic pwm,
  input logic pd
);

  typedef enum {NONE, SHED, WAKE} request_t;

  int failures = 0;
  int checks = 0;
  int passed = 0;
  int blocked = 0;
  int sheds = 0;
  int wakes = 0;

  string scope;
  initial scope = $sformatf("%m");

  request_t request = NONE;
  int clock = 0;
  int request_clock = 0;
  realtime in_rise = -1.0, in_fall = -1.0;
  realtime pwm_rise = -1.0, pwm_fall = -1.0;
  realtime pd_fall = -1.0e6;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("failure at %0.3f ns: %s: %s", $realtime, scope, what);
    end
  endtask

  // edge times
  always @(posedge pwm_in) in_rise = $realtime;
  always @(negedge pwm_in) in_fall = $realtime;
  always @(posedge pwm) pwm_rise = $realtime;
  always @(negedge pwm) pwm_fall = $realtime;
  always @(negedge pd) pd_fall = $realtime;

  // requests as sampled by the sequencer; a shed wins over a wake in the same clock
  always @(posedge clk) begin
    clock++;
    if (shed === 1'b1) begin
      request = SHED;
      request_clock = clock;
      sheds++;
    end else if (wake === 1'b1) begin
      request = WAKE;
      request_clock = clock;
      wakes++;
    end
    if (checking) begin
      #(`SETTLE);
      if (request == WAKE && clock - request_clock == WAKE_CLOCKS)
        check(pd === 1'b0, $sformatf("pd not low %0d clocks after a wake", WAKE_CLOCKS));
      if (request == SHED && clock - request_clock == SHED_CLOCKS)
        check(pd === 1'b1, $sformatf("pd not high %0d clocks after a shed", SHED_CLOCKS));
    end
  end

  always @(pwm or pd)
    if (checking && (^{pwm, pd} === 1'bx))
      check(0, $sformatf("unknown output: pwm %b, pd %b", pwm, pd));

  // pulses pass whole
  always @(posedge pwm) if (checking) begin : pulse_start
    realtime now;
    now = $realtime;
    #(`SETTLE);
    check(in_rise == now && pwm === 1'b1, "pwm rose away from a rise of pwm_in");
    check(pd === 1'b0, "pwm pulse began while pd was high");
    check(now - pd_fall >= CLOCK,
          $sformatf("pwm pulse began %0.3f ns after pd fell", now - pd_fall));
  end

  always @(negedge pwm) if (checking) begin : pulse_end
    realtime now;
    now = $realtime;
    #(`SETTLE);
    check(in_fall == now, "pwm fell while pwm_in was high");
  end

  // pulses follow the requests
  always @(posedge pwm_in) if (checking) begin : gate
    realtime now;
    bit through;
    now = $realtime;
    #(`SETTLE);
    through = pwm === 1'b1 && pwm_rise == now;
    if (through)
      passed++;
    else
      blocked++;
    if (request == WAKE && clock - request_clock >= PASS_CLOCKS)
      check(through, $sformatf("pulse held back %0d clocks after a wake", clock - request_clock));
    if (request == SHED && clock - request_clock >= BLOCK_CLOCKS)
      check(!through, $sformatf("pulse passed %0d clocks after a shed", clock - request_clock));
  end

  // power-down moves only on a request, and never under a pulse
  always @(posedge pd) if (checking) begin : entry
    realtime now;
    now = $realtime;
    #(`SETTLE);
    check(pwm === 1'b0 && pwm_fall < now && pwm_rise <= pwm_fall, "pd rose while pwm was high");
    check(request == SHED, "pd rose with no shed pending");
  end

  always @(negedge pd) if (checking) begin
    #(`SETTLE);
    check(request == WAKE, "pd fell with no wake pending");
  end

  task automatic finish_checks;
    check(passed > 0 && blocked > 0 && sheds > 0 && wakes > 0,
          $sformatf("too little exercised: %0d passed, %0d blocked, %0d sheds, %0d wakes",
                    passed, blocked, sheds, wakes));
  endtask

endmodule


// the power-down control against its function, from its ports alone
module pdctl_check #(
  parameter bit DIRECT = 0    // pd driven directly, so it may rise under a pulse of s and cut drv
) (
  input logic checking,
  input logic pd,
  input logic s,
  input logic hold,
  input logic drv,
  input logic clamp
);

  int failures = 0;
  int checks = 0;
  int pulses = 0;
  int armed_soon = 0;
  int armed_late = 0;

  // reference state: s was seen low while pd was low, since pd last fell
  bit armed = 0;
  realtime s_rise = -1.0, s_fall = -1.0, pd_rise = -1.0, pd_fall = -1.0;

  string scope;
  initial scope = $sformatf("%m");

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("failure at %0.3f ns: %s: %s", $realtime, scope, what);
    end
  endtask

  always @(posedge pd) begin
    armed = 0;
    pd_rise = $realtime;
  end

  always @(negedge pd) begin
    pd_fall = $realtime;
    if (s === 1'b0)
      armed = 1;
  end

  // coverage counts the releases by the time that s took to fall after them
  always @(negedge s) begin
    s_fall = $realtime;
    if (pd === 1'b0 && !armed) begin
      armed = 1;
      if (checking && s_fall - pd_fall < 2.0)
        armed_soon++;
      else if (checking)
        armed_late++;
    end
  end

  always @(posedge s) s_rise = $realtime;

  // outputs against the reference state
  always @(pd or s or hold or drv or clamp) if (checking) begin
    #(`SETTLE);
    if (^{pd, s, hold, drv, clamp} === 1'bx)
      check(0, $sformatf("unknown level: pd %b, s %b, hold %b, drv %b, clamp %b",
                         pd, s, hold, drv, clamp));
    else begin
      check(!(pd && drv), "drv high while pd high");
      check(drv == (s && armed), $sformatf("drv %b with s %b and the latch %s", drv, s,
                                          armed ? "armed" : "clear"));
      check(clamp == !armed, $sformatf("clamp %b with the latch %s", clamp, armed ? "armed" : "clear"));
      check(hold == (pd && !armed), $sformatf("hold %b with pd %b and the latch %s", hold, pd,
                                             armed ? "armed" : "clear"));
    end
  end

  // every drv pulse is a whole pulse of s
  always @(posedge drv) if (checking) begin : pulse_start
    realtime now;
    now = $realtime;
    pulses++;
    #(`SETTLE);
    check(s_rise == now && drv === 1'b1, "drv rose away from a rise of s");
  end

  always @(negedge drv) if (checking) begin : pulse_end
    realtime now;
    now = $realtime;
    #(`SETTLE);
    check(s_fall == now || (DIRECT && pd_rise == now), "drv fell while s was high");
  end

  task automatic finish_checks;
    check(pulses > 0 && armed_soon > 0 && (armed_late > 0 || !DIRECT),
          $sformatf("too little exercised: %0d drv pulses, %0d releases with s soon low, %0d late",
                    pulses, armed_soon, armed_late));
  endtask

endmodule
