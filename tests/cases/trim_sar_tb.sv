`timescale 1ns / 1ps

module trim_sar_tb;

  localparam real PERIOD = 1000.0;
  localparam int MAX_CYCLES = 9;

  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       dout = 1'b0;
  logic       cal;
  logic       half;
  logic [5:0] trim;
  logic       ready;
  wire  [8:0] outputs = {cal, half, trim, ready};

  real shift;
  int  passed = 0;
  int  failed = 0;
  int  edges;
  bit  counting = 0;

  trim_sar dut (.clk, .en, .dout, .cal, .half, .trim, .ready);

  always #(PERIOD / 2) clk = ~clk;

  // comparator stand-in: decides on the codes present at the rising edge
  always @(posedge clk) begin
    real error;
    error = ($itor(trim) - 32.0) - 0.5 * (half ? 1.0 : 0.0) - shift;
    #2 dout = error > 0.0;
  end

  always @(posedge clk)
    if (counting && !ready)
      edges++;

  function automatic int expected_code(real x);
    int code;
    code = $rtoi($floor(x + 32.5));
    if (code < 0) code = 0;
    if (code > 63) code = 63;
    return code;
  endfunction

  function automatic bit outputs_known();
    return (^outputs) !== 1'bx;
  endfunction

  function automatic bit outputs_in_reset();
    return outputs_known() && cal === 1'b1 && half === 1'b0 && trim === 6'd32 && ready === 1'b0;
  endfunction

  task automatic report(string name, bit ok, string detail);
    if (ok) passed++;
    else failed++;
    $display("%s %-28s %s", ok ? "PASS" : "FAIL", name, detail);
  endtask

  // drops en, then releases it at a chosen delay after a clock edge
  task automatic search(real x, bit after_fall, output int code, output int cycles, output bit ok);
    bit timed_out;
    ok = 1;
    shift = x;
    en = 1'b0;
    #(3 * PERIOD);
    if (!outputs_in_reset()) ok = 0;
    if (after_fall) @(negedge clk);
    else @(posedge clk);
    #(PERIOD / 10);
    edges = 0;
    counting = 1;
    en = 1'b1;
    timed_out = 1;
    fork
      begin
        @(posedge ready);
        timed_out = 0;
      end
      #(20 * PERIOD);
    join_any
    disable fork;
    counting = 0;
    cycles = edges;
    code = trim;
    if (timed_out || !outputs_known() || cal !== 1'b0 || half !== 1'b0) ok = 0;
    repeat (3) @(negedge clk);
    #1;
    if (trim !== code || ready !== 1'b1 || cal !== 1'b0 || half !== 1'b0) ok = 0;
  endtask

  task automatic check_shift(real x, bit after_fall);
    int code, cycles;
    bit ok;
    search(x, after_fall, code, cycles, ok);
    ok = ok && code == expected_code(x) && cycles <= MAX_CYCLES;
    report($sformatf("shift %+.2f", x), ok,
           $sformatf("code %0d (want %0d), %0d cycles", code, expected_code(x), cycles));
  endtask

  real shifts[] = '{-32.0, -31.6, -31.0, -16.5, -3.51, -3.49, -1.0, -0.51, -0.49, -0.2,
                    0.0, 0.2, 0.49, 0.51, 1.0, 3.49, 3.51, 12.7, 30.49, 30.9, 31.0};

  initial begin
    int unknown;
    int code, cycles;
    bit ok;

    // reset from power-up unknowns
    #(PERIOD / 4);
    en = 1'b0;
    #1;
    unknown = 0;
    for (int i = 0; i < 9; i++)
      if ($isunknown(outputs[i])) unknown++;
    report("reset", outputs_in_reset(), $sformatf("unknown_outputs %0d", unknown));

    foreach (shifts[i])
      check_shift(shifts[i], i % 2 == 0);

    // en falling mid-search
    shift = 7.3;
    en = 1'b0;
    #(3 * PERIOD);
    @(negedge clk);
    #(PERIOD / 10);
    en = 1'b1;
    repeat (5) @(negedge clk);
    #(PERIOD / 4);
    ok = half === 1'b1 && ready === 1'b0;
    en = 1'b0;
    #1;
    ok = ok && outputs_in_reset();
    repeat (2) @(negedge clk);
    #1;
    ok = ok && outputs_in_reset();
    report("reset mid-search", ok, $sformatf("trim %0d half %b cal %b ready %b", trim, half, cal, ready));

    search(7.3, 1'b1, code, cycles, ok);
    ok = ok && code == expected_code(7.3) && cycles <= MAX_CYCLES;
    report("search after reset", ok, $sformatf("code %0d (want %0d), %0d cycles", code, expected_code(7.3), cycles));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "trim_sar_tb: %0d failed", failed);
    $finish;
  end

endmodule
