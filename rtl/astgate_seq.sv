// phase-shed sequencer in front of astgate_driver
//
// pwm_in comes from the regulator's pulse-width modulator, which launches each rising edge on a
// rising edge of clk (period 2 clocks) and places the falling edge anywhere in the period, with
// at least 1 ns low before the next rise. Pulses are gated by a latch that is transparent while
// pwm_in is low, so the gate only moves between pulses and a pulse passes whole or not at all.
module astgate_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic shed,
  input  logic wake,
  input  logic pwm_in,
  output logic pwm,
  output logic pd
);

  typedef enum logic [1:0] {OFF, WAKING, ON, SHEDDING} state_t;

  // clocks in SHEDDING before pd rises: the gate closes by the next rise of pwm_in (at most
  // 2 clocks after the request) and pwm then stays low for a clock more
  localparam logic [1:0] SHED_CLOCKS = 2'd3;

  state_t state, state_next;
  logic [1:0] shed_count;
  logic pass_request, pass;

  always_comb begin
    state_next = state;
    case (state)
      OFF:      if (wake && !shed) state_next = WAKING;
      WAKING:   if (shed) state_next = OFF;
                else state_next = ON;
      ON:       if (shed) state_next = SHEDDING;
      SHEDDING: if (wake && !shed) state_next = ON;
                else if (shed_count == SHED_CLOCKS - 2'd1) state_next = OFF;
      default:  state_next = OFF;
    endcase
  end

  // state and pd
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      shed_count <= '0;
      pd         <= 1'b1;
    end else begin
      state      <= state_next;
      shed_count <= (state == SHEDDING && state_next == SHEDDING) ? shed_count + 2'd1 : '0;
      pd         <= state_next == OFF;
    end
  end

  // the request moves on the falling edge of clk, half a clock away from every rise of pwm_in
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      pass_request <= 1'b0;
    else
      pass_request <= state == ON;
  end

  // pulse gate
  always_latch begin
    if (!rst_n)
      pass <= 1'b0;
    else if (!pwm_in)
      pass <= pass_request;
  end

  assign pwm = pwm_in & pass;

endmodule
