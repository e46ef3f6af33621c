`timescale 1ns/1ps

// the input stage: S = IN | HOLD after 0.2 ns to 1.5 ns, drawn anew for every edge
module schmitt_standin #(
  parameter int SEED = 1
) (
  input  logic in,
  input  logic hold,
  output logic s
);

  integer seed = SEED;
  logic target = 1'bx;
  realtime last_edge = 0.0;

  // a short delay drawn after a long one would overtake it, so each edge leaves at least 50 ps
  // after the one before, and the edges keep their order
  always @(in or hold) begin : delay
    logic value;
    realtime at;
    value = in | hold;
    if (value !== target) begin
      target = value;
      at = $realtime + $dist_uniform(seed, 200, 1500) / 1000.0;
      if (at < last_edge + 0.05)
        at = last_edge + 0.05;
      last_edge = at;
      s <= #(at - $realtime) value;
    end
  end

endmodule


module logic_tb;

  localparam realtime CLOCK = 5.0;
  localparam int PERIODS = 6000;
  localparam int RELEASES = 400;

  integer seed_pwm = 7;
  integer seed_requests = 8;
  integer seed_pd = 9;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic shed = 1'b0, wake = 1'b0, pwm_in = 1'b0;
  logic checking = 1'b0;
  logic pwm, pd, s, hold, drv, clamp;

  // pdctl with pd of its own, driven at random times against the raw pulses
  logic pd_direct = 1'b1;
  logic s_direct, hold_direct, drv_direct, clamp_direct;

  // as the integrator wires them
  astgate_seq seq (.clk, .rst_n, .shed, .wake, .pwm_in, .pwm, .pd);
  schmitt_standin #(.SEED(11)) schmitt (.in(pwm), .hold, .s);
  astgate_pdctl pdctl (.pd, .s, .hold, .drv, .clamp);

  schmitt_standin #(.SEED(12)) schmitt_direct (.in(pwm_in), .hold(hold_direct), .s(s_direct));
  astgate_pdctl pdctl_direct (.pd(pd_direct), .s(s_direct), .hold(hold_direct), .drv(drv_direct),
                              .clamp(clamp_direct));

  seq_check #(.CLOCK(CLOCK)) seq_check (.checking, .clk, .shed, .wake, .pwm_in, .pwm, .pd);
  pdctl_check #(.DIRECT(0)) pdctl_check (.checking, .pd, .s, .hold, .drv, .clamp);
  pdctl_check #(.DIRECT(1)) pdctl_direct_check (.checking, .pd(pd_direct), .s(s_direct),
                                                .hold(hold_direct), .drv(drv_direct),
                                                .clamp(clamp_direct));

  always #(CLOCK / 2) clk = ~clk;

  // reset, then the modulator: a rise on every second clock, 1 ns to 9 ns high
  initial begin
    #1 rst_n = 1'b0;
    #20 checking = 1'b1;
    #11 rst_n = 1'b1;
    for (int period = 0; period < PERIODS; period++) begin
      @(posedge clk);
      pwm_in <= 1'b1;
      pwm_in <= #($dist_uniform(seed_pwm, 1000, 9000) / 1000.0) 1'b0;
      @(posedge clk);
    end
    repeat (10) @(posedge clk);

    pdctl_check.finish_checks;
    pdctl_direct_check.finish_checks;
    seq_check.finish_checks;
    $display("failures = %0d", seq_check.failures + pdctl_check.failures + pdctl_direct_check.failures);
    $display("checks = %0d", seq_check.checks + pdctl_check.checks + pdctl_direct_check.checks);
    $finish(0);
  end

  // single-clock requests, launched on the falling edge
  initial begin
    wait (rst_n === 1'b1);
    for (int cycle = 0; cycle < 2 * PERIODS; cycle++) begin : requests
      int pick;
      @(negedge clk);
      pick = $dist_uniform(seed_requests, 0, 199);
      shed <= pick < 8 || pick == 199;
      wake <= pick >= 8 && pick < 16 || pick == 199;
    end
    shed <= 1'b0;
    wake <= 1'b0;
  end

  // releases and entries of the direct pdctl at any time, 5 ns to 60 ns in power-down
  initial begin
    wait (rst_n === 1'b1);
    for (int release_count = 0; release_count < RELEASES; release_count++) begin
      #($dist_uniform(seed_pd, 5000, 60000) / 1000.0) pd_direct = 1'b0;
      #($dist_uniform(seed_pd, 5000, 200000) / 1000.0) pd_direct = 1'b1;
    end
  end

endmodule
