// Slope-maximising search for the tuning bank code.
// Each falling clock edge ends one step: the slope detector has compared this step's storage rise with the
// previous one, and we keep stepping the same way while the rise grows and reverse when it falls. The code
// holds while the rise is too small to judge (rise_ok low) or the limiter is clamping, and after a hold the
// search measures one step at the held code before it moves again. The 6-bit counter saturates at 0 and 63 by
// reversing there, so it never wraps. Until the first falling edge that finds ready high, the code is start_code:
// that edge loads it into the counter, because the monitor can release before any falling edge and the counter
// holds whatever it powered up with.

module search (
    input  logic       clk,
    input  logic       ready,
    input  logic       grew,
    input  logic       rise_ok,
    input  logic       clamp,
    input  logic [5:0] start_code,
    output logic [5:0] code
);

  typedef enum logic [1:0] {
    MEASURE,  // one step at the present code, no decision yet
    PROBE,    // first move, in the present direction
    TRACK     // every rise compares two codes
  } phase_t;

  phase_t     phase;
  logic       up;
  logic [5:0] count;
  logic       hold;
  logic       go_up;
  logic       at_end;
  logic       loaded;

  assign hold = !rise_ok || clamp;

  // direction for this step
  always_comb begin
    go_up = up;
    if (phase == TRACK && !grew) go_up = !up;
  end

  assign at_end = go_up ? (count == 6'd63) : (count == 6'd0);

  // start code taken over on the first falling edge after release
  always_ff @(negedge clk or negedge ready) begin
    if (!ready) loaded <= 1'b0;
    else loaded <= 1'b1;
  end

  // phase and direction
  // The step that begins on the loading edge already runs at the start code, so the next edge probes.
  always_ff @(negedge clk) begin
    if (!loaded) begin
      phase <= PROBE;
      up    <= 1'b1;
    end else if (hold) begin
      phase <= MEASURE;
    end else begin
      case (phase)
        MEASURE: phase <= PROBE;
        default: begin
          phase <= TRACK;
          up    <= at_end ? !go_up : go_up;
        end
      endcase
    end
  end

  // saturating counter
  always_ff @(negedge clk) begin
    if (!loaded) begin
      count <= start_code;
    end else if (!hold && phase != MEASURE) begin
      if (at_end) count <= go_up ? count - 6'd1 : count + 6'd1;
      else count <= go_up ? count + 6'd1 : count - 6'd1;
    end
  end

  assign code = loaded ? count : start_code;

endmodule
