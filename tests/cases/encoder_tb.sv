// Encoder testbench against a reference model

module encoder_tb;

  localparam int RANDOM_VECTORS = 20000;

  // Random draw in thousandths of an LSB
  localparam int THRESHOLD_SIGMA = 500;
  localparam int UNDECIDED_WINDOW = 150;

  logic [15:1] t;
  logic [15:1] tb;
  logic [3:0]  d;
  int          cases;
  int          failures;
  int          group_cases;
  int          group_failures;
  int          unpromised;
  int          with_undecided;
  int          with_bubble;
  int          seed;

  encoder dut (.t(t), .tb(tb), .d(d));

  function automatic logic [15:1] thermometer(input int code);
    return 15'((1 << code) - 1);
  endfunction

  // Apply maj3 with the fixed ends (T0 = 1, T16 = 0), then count the ones.
  // The count is the code only if the corrected word is a thermometer code.
  task automatic corrected_code(input logic [15:1] slices, output int count, output bit clean);
    logic [16:0] level;
    logic [15:1] majority;

    level = {1'b0, slices, 1'b1};
    count = 0;
    for (int k = 1; k <= 15; k++) begin
      majority[k] = (level[k-1] & level[k]) | (level[k-1] & level[k+1]) | (level[k] & level[k+1]);
      count += majority[k];
    end
    clean = (majority == thermometer(count));
  endtask

  // Reference model.
  // A decided slice has T = ~TB. An undecided one has T = TB and can be read as either value. The encoder
  // may give any code from the lowest to the highest that the readings of its undecided slices give. With
  // one undecided slice in a thermometer code the two readings give the same code or two adjacent codes, so
  // the accepted set is exactly those readings' codes. A vector that maj3 leaves with a bubble under some
  // reading has no promised code, and only a known D is required of it.
  task automatic reference(input logic [15:1] t_in, input logic [15:1] tb_in,
                          output int lowest, output int highest, output bit promised);
    logic [15:1] undecided;
    logic [15:1] reading;
    int          code;
    bit          clean;

    undecided = ~(t_in ^ tb_in);
    lowest = 16;
    highest = -1;
    promised = 1;

    // Walk every subset of the undecided slices
    reading = '0;
    do begin
      corrected_code((t_in & ~undecided) | reading, code, clean);
      if (!clean) promised = 0;
      if (code < lowest) lowest = code;
      if (code > highest) highest = code;
      reading = (reading - undecided) & undecided;
    end while (reading != '0);
  endtask

  // Settle, then compare D with the reference
  task automatic check(input string kind, input int code, input int slice);
    int lowest;
    int highest;
    bit promised;

    #1;
    reference(t, tb, lowest, highest, promised);
    cases++;
    group_cases++;
    if (!promised) unpromised++;
    if ($isunknown(d) || (promised && (d < lowest || d > highest))) begin
      failures++;
      group_failures++;
      if (promised)
        $display("encoder_tb: FAIL %s code %0d slice %0d, T %b TB %b, D is %0d, accepted %0d to %0d",
                 kind, code, slice, t, tb, d, lowest, highest);
      else
        $display("encoder_tb: FAIL %s code %0d slice %0d, T %b TB %b, D is %b, no promised code",
                 kind, code, slice, t, tb, d);
    end
  endtask

  task automatic report(input string group);
    $display("encoder_tb: %s done, %0d failures in %0d cases", group, group_failures, group_cases);
    group_cases = 0;
    group_failures = 0;
  endtask

  // Draw one array output for an input at code_milli thousandths of an LSB.
  // Slice k trips at k LSB plus a normal error (offset, noise and aperture together), and stays
  // undecided, with both rails high or both low, when the input lies within the window of its threshold.
  task automatic draw(input int code_milli);
    int error;
    int distance;

    for (int k = 1; k <= 15; k++) begin
      error = $dist_normal(seed, 0, THRESHOLD_SIGMA);
      distance = code_milli - (1000 * k + error);
      if (distance > -UNDECIDED_WINDOW && distance < UNDECIDED_WINDOW) begin
        t[k] = $dist_uniform(seed, 0, 1);
        tb[k] = t[k];
      end else begin
        t[k] = distance > 0;
        tb[k] = ~t[k];
      end
    end
  endtask

  initial begin
    int code_milli;
    int ones;

    cases = 0;
    failures = 0;
    group_cases = 0;
    group_failures = 0;
    unpromised = 0;
    with_undecided = 0;
    with_bubble = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    // Thermometer codes
    for (int code = 0; code < 16; code++) begin
      t = thermometer(code);
      tb = ~t;
      check("thermometer", code, 0);
    end
    report("thermometer codes");

    // One slice undecided with both rails high, then both low
    for (int code = 0; code < 16; code++) begin
      for (int slice = 1; slice < 16; slice++) begin
        t = thermometer(code);
        tb = ~t;
        t[slice] = 1'b1;
        tb[slice] = 1'b1;
        check("undecided high", code, slice);
        t[slice] = 1'b0;
        tb[slice] = 1'b0;
        check("undecided low", code, slice);
      end
    end
    report("undecided slices");

    // One slice flipped with consistent rails
    for (int code = 0; code < 16; code++) begin
      for (int slice = 1; slice < 16; slice++) begin
        t = thermometer(code);
        t[slice] = ~t[slice];
        tb = ~t;
        check("bubble", code, slice);
      end
    end
    report("single bubbles");

    // Random array outputs
    $display("encoder_tb: %0d random vectors, seed %0d, threshold sigma %0d mLSB, undecided within %0d mLSB",
             RANDOM_VECTORS, seed, THRESHOLD_SIGMA, UNDECIDED_WINDOW);
    for (int n = 0; n < RANDOM_VECTORS; n++) begin
      code_milli = $dist_uniform(seed, 0, 15999);
      draw(code_milli);
      ones = $countones(t);
      if (~(t ^ tb)) with_undecided++;
      else if (t != thermometer(ones)) with_bubble++;
      check($sformatf("random %0d", n), code_milli / 1000, 0);
    end
    report("random vectors");
    $display("encoder_tb: %0d random vectors with an undecided slice, %0d more with a bubble",
             with_undecided, with_bubble);
    $display("encoder_tb: %0d vectors with no promised code, checked for a known D only", unpromised);

    $display("encoder_tb: %0d failures in %0d cases", failures, cases);
    $finish;
  end

endmodule
