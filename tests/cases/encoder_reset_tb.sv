// Encoder power-up and reset test

module encoder_reset_tb;

  localparam int RANDOM_STATES = 4096;

  // Slice states an SR latch can hold after power-up and through its first reset
  typedef enum int {LOW, HIGH, UNDECIDED} slice_state;

  logic [15:1] t;
  logic [15:1] tb;
  logic [3:0]  d;
  slice_state  states[15:1];
  int          checked;
  int          unknown;
  int          group_checked;
  int          group_unknown;
  int          seed;

  encoder dut (.t(t), .tb(tb), .d(d));

  // Power up with every rail unknown, then let the slices settle one at a time in a random order.
  // Only D after the last slice has settled is judged, because the encoder holds no state of its own.
  task automatic power_up(input string kind, input int index);
    int order[15];
    int pick;
    int slice;

    t = 'x;
    tb = 'x;
    #1;

    // Shuffle the order in which the slices settle
    for (int k = 0; k < 15; k++) order[k] = k + 1;
    for (int k = 14; k > 0; k--) begin
      pick = $dist_uniform(seed, 0, k);
      slice = order[k];
      order[k] = order[pick];
      order[pick] = slice;
    end

    for (int k = 0; k < 15; k++) begin
      slice = order[k];
      t[slice] = states[slice] != LOW;
      tb[slice] = states[slice] != HIGH;
      #1;
    end

    // Count D bits that are X or Z
    for (int bit_index = 0; bit_index < 4; bit_index++) begin
      checked++;
      group_checked++;
      if ($isunknown(d[bit_index])) begin
        unknown++;
        group_unknown++;
        $display("encoder_reset_tb: UNKNOWN D%0d after %s %0d, T %b TB %b, D %b",
                 bit_index, kind, index, t, tb, d);
      end
    end
  endtask

  task automatic report(input string group);
    $display("encoder_reset_tb: %s done, %0d unknown outputs in %0d checked", group, group_unknown, group_checked);
    group_checked = 0;
    group_unknown = 0;
  endtask

  task automatic set_all(input slice_state state);
    for (int k = 1; k <= 15; k++) states[k] = state;
  endtask

  initial begin
    checked = 0;
    unknown = 0;
    group_checked = 0;
    group_unknown = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    // Every slice in the same state
    for (int state = LOW; state <= UNDECIDED; state++) begin
      set_all(slice_state'(state));
      power_up("uniform state", state);
    end
    report("uniform states");

    // One slice apart from a uniform background
    for (int background = LOW; background <= UNDECIDED; background++) begin
      for (int slice = 1; slice <= 15; slice++) begin
        for (int state = LOW; state <= UNDECIDED; state++) begin
          if (state == background) continue;
          set_all(slice_state'(background));
          states[slice] = slice_state'(state);
          power_up("single slice", 100 * background + slice);
        end
      end
    end
    report("single slices");

    // Thermometer codes after the first decision, alone and with one slice still undecided
    for (int code = 0; code < 16; code++) begin
      for (int slice = 0; slice <= 15; slice++) begin
        for (int k = 1; k <= 15; k++) states[k] = k <= code ? HIGH : LOW;
        if (slice > 0) states[slice] = UNDECIDED;
        power_up("thermometer code", 100 * code + slice);
      end
    end
    report("thermometer codes");

    // Random states, each slice low, high or undecided with equal chance
    for (int n = 0; n < RANDOM_STATES; n++) begin
      for (int k = 1; k <= 15; k++) states[k] = slice_state'($dist_uniform(seed, LOW, UNDECIDED));
      power_up("random state", n);
    end
    report("random states");

    $display("encoder_reset_tb: %0d unknown outputs in %0d checked", unknown, checked);
    $finish;
  end

endmodule
