// Encoder testbench for undecided slices and bubbles

module encoder_tb;

  logic [15:1] t;
  logic [15:1] tb;
  logic [3:0]  d;
  int          cases;
  int          failures;

  encoder dut (.t(t), .tb(tb), .d(d));

  // Settle, then compare D with the clean code
  task automatic check(input string kind, input int code, input int slice, input int tolerance);
    #1;
    cases++;
    if ($isunknown(d) || d > code + tolerance || d + tolerance < code) begin
      failures++;
      $display("encoder_tb: FAIL %s code %0d slice %0d: d = %0d", kind, code, slice, d);
    end
  endtask

  function automatic logic [15:1] thermometer(input int code);
    return 15'((1 << code) - 1);
  endfunction

  initial begin
    cases = 0;
    failures = 0;

    // Clean codes must be exact
    for (int code = 0; code < 16; code++) begin
      t = thermometer(code);
      tb = ~t;
      check("clean", code, 0, 0);
    end
    $display("encoder_tb: clean codes done, %0d failures", failures);

    // One slice undecided with both rails high, then both low
    for (int code = 0; code < 16; code++) begin
      for (int slice = 1; slice < 16; slice++) begin
        t = thermometer(code);
        tb = ~t;
        t[slice] = 1'b1;
        tb[slice] = 1'b1;
        check("undecided high", code, slice, 1);
        t[slice] = 1'b0;
        tb[slice] = 1'b0;
        check("undecided low", code, slice, 1);
      end
    end
    $display("encoder_tb: undecided slices done, %0d failures", failures);

    // One slice flipped with consistent rails
    for (int code = 0; code < 16; code++) begin
      for (int slice = 1; slice < 16; slice++) begin
        t = thermometer(code);
        t[slice] = ~t[slice];
        tb = ~t;
        check("bubble", code, slice, 1);
      end
    end
    $display("encoder_tb: single bubbles done, %0d failures", failures);

    $display("encoder_tb: %0d failures in %0d cases", failures, cases);
    $finish;
  end

endmodule
