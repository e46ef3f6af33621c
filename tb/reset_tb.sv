`timescale 1ns/1ps

module reset_tb;

  logic clk = 1'bx, rst_n = 1'bx;
  logic shed = 1'bx, wake = 1'bx, pwm_in = 1'bx, s = 1'bx;
  logic pwm, pd, hold, drv, clamp;
  int unknown = 0;
  int samples = 0;

  astgate_seq seq (.clk, .rst_n, .shed, .wake, .pwm_in, .pwm, .pd);
  astgate_pdctl pdctl (.pd, .s, .hold, .drv, .clamp);

  task automatic sample;
    samples++;
    unknown += (pwm !== 1'b0 && pwm !== 1'b1) + (pd !== 1'b0 && pd !== 1'b1)
             + (hold !== 1'b0 && hold !== 1'b1) + (drv !== 1'b0 && drv !== 1'b1)
             + (clamp !== 1'b0 && clamp !== 1'b1);
  endtask

  // reset held, first with the clock unknown, then with it running
  initial begin
    #1 rst_n = 1'b0;
    repeat (20) #2.5 sample;
    clk = 1'b0;
    repeat (40) begin
      #1.25 sample;
      #1.25 clk = ~clk;
    end
    $display("unknown_outputs = %0d", unknown);
    $display("samples = %0d", samples);
    $finish(0);
  end

endmodule
