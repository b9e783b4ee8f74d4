// Transition servo controller

module servo_controller #(
  parameter int STEPS         = 8,
  parameter int HALF_WINDOW   = 2560,
  parameter int UNITS_PER_LSB = 4096,
  parameter int WARMUP        = 2,
  parameter int FIRST         = 1,
  parameter int LAST          = 15
) (
  input  logic [4:0]  tin,
  output logic [15:0] level
);

  localparam int MIDSCALE = 8;

  int transition, step, settle, low, high, mid;

  function automatic int center(int k);
    return (k - MIDSCALE) * UNITS_PER_LSB;
  endfunction

  // Hold the first window's center through the warm-up cycles and the first settling cycle
  initial begin
    transition = FIRST;
    step = 0;
    settle = WARMUP + 1;
    low = center(FIRST) - HALF_WINDOW;
    high = center(FIRST) + HALF_WINDOW;
    mid = center(FIRST);
    level = 16'(mid);
  end

  // Read D (tin[3:0]) on the DAC's edge (tin[4]), which gives the code of the cycle at the present level.
  // Level and state change only on this edge, because d_cosim can drop an output's change when
  // another output changes later in the same call.
  always @(posedge tin[4]) begin
    if (settle > 0) begin
      settle = settle - 1;
    end else if (transition <= LAST) begin
      if (int'(tin[3:0]) >= transition) high = mid;
      else low = mid;
      step = step + 1;
      if (step < STEPS) begin
        mid = (low + high) >>> 1;
      end else begin
        transition = transition + 1;
        step = 0;
        settle = 1;
        low = center(transition) - HALF_WINDOW;
        high = center(transition) + HALF_WINDOW;
        mid = transition <= LAST ? center(transition) : mid;
      end
      level <= 16'(mid);
    end
  end

endmodule
