// logic view of the transistor cell astgate_pdctl, for the integrator's simulations
module astgate_pdctl (
  input  logic pd,
  input  logic s,
  output logic hold,
  output logic drv,
  output logic clamp
);

  logic armed;

  // reset-dominant arming latch: pd clears it, and only a real low of s sets it
  always_latch begin
    if (pd)
      armed <= 1'b0;
    else if (!s)
      armed <= 1'b1;
  end

  assign drv   = s & armed;
  assign clamp = ~armed;
  assign hold  = pd & ~armed;

endmodule
