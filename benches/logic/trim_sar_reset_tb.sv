`timescale 1ns / 1ps

module trim_sar_reset_tb;

  localparam real PERIOD = 1000.0;
  localparam real SHIFT = 7.3;
  localparam int MAX_CYCLES = 10;

  logic       clk = 1'b0;
  logic       en;
  logic       dout = 1'b0;
  logic       cal;
  logic       half;
  logic [5:0] trim;
  logic       ready;
  wire  [8:0] outputs = {cal, half, trim, ready};

  bit clock_on = 0;
  bit watching = 0;
  int unknown_outputs = 0;
  int reset_value_errors = 0;
  int search_errors = 0;
  int checks = 0;
  int watched_changes = 0;

  trim_sar dut (.clk, .en, .dout, .cal, .half, .trim, .ready);

  // edges stay on a 500 ns grid, so a time next to an edge is easy to reach
  always begin
    #(PERIOD / 2);
    if (clock_on) clk = ~clk;
  end

  // ideal comparator, decides on the code present at the rising edge
  always @(posedge clk) begin
    real error;
    error = ($itor(trim) - 32.0) - 0.5 * (half ? 1.0 : 0.0) - SHIFT;
    #2 dout = error > 0.0;
  end

  // any unknown output between the check points counts too, read 1 ps after
  // each event so that the reset's nonblocking updates have landed
  always @(outputs or en or clk)
    if (watching) begin
      watched_changes++;
      #0.001;
      for (int i = 0; i < 9; i++)
        if ($isunknown(outputs[i])) begin
          unknown_outputs++;
          $display("UNKNOWN %t output bit %0d of {cal, half, trim, ready} is %b", $realtime, i, outputs[i]);
        end
    end

  function automatic int unknown_bits();
    int count = 0;
    for (int i = 0; i < 9; i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  // icarus pads a string picked by ?: to the longer one, so it is picked here
  function automatic string edge_name(bit falling_clock);
    if (falling_clock) return "falling";
    return "rising";
  endfunction

  task automatic check(string name, bit in_reset);
    int unknown;
    bit wrong;
    unknown = unknown_bits();
    wrong = in_reset && !(cal === 1'b1 && half === 1'b0 && trim === 6'd32 && ready === 1'b0);
    unknown_outputs += unknown;
    if (wrong) reset_value_errors++;
    checks++;
    $display("%s %-44s cal %b half %b trim %b ready %b", (unknown == 0 && !wrong) ? "PASS" : "FAIL", name,
             cal, half, trim, ready);
  endtask

  task automatic hold_low(string name, int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #1 check({name, ", rising edge"}, 1'b1);
      @(negedge clk);
      #1 check({name, ", falling edge"}, 1'b1);
    end
  endtask

  // releases en and waits for ready, counting rising edges
  task automatic full_search(string name);
    int edges = 0;
    bit done = 0;
    @(negedge clk);
    #(PERIOD / 10) en = 1'b1;
    fork
      begin
        @(posedge ready);
        done = 1;
      end
      forever @(posedge clk) edges++;
      #((MAX_CYCLES + 2) * PERIOD);
    join_any
    disable fork;
    #1;
    if (!done || edges > MAX_CYCLES || cal !== 1'b0 || half !== 1'b0 || trim !== 6'd39) search_errors++;
    check({name, ", search ended"}, 1'b0);
  endtask

  // en edge at an offset from the next clock edge (negative is before it)
  task automatic en_near_edge(bit level, bit falling_clock, real offset);
    if (falling_clock) @(posedge clk);
    else @(negedge clk);
    #(PERIOD / 2 + offset) en = level;
  endtask

  real offsets[] = '{-2.0, -0.5, -0.01, 0.0, 0.01, 0.5, 2.0};

  initial begin
    // power-up, en leaves x low with the clock stopped
    #10 en = 1'b0;
    watching = 1;
    #1 check("power-up, clock stopped", 1'b1);
    clock_on = 1;
    hold_low("power-up, clock running", 3);

    // en falls in the middle of a search, at each step of it
    for (int step = 1; step <= 9; step++) begin
      @(negedge clk);
      #(PERIOD / 10) en = 1'b1;
      repeat (step) @(negedge clk);
      #(PERIOD / 4) en = 1'b0;
      #1 check($sformatf("en fell %0d falling edges into a search", step), 1'b1);
      hold_low($sformatf("en low after %0d steps", step), 2);
    end

    // en falls after ready
    full_search("first search");
    repeat (2) @(negedge clk);
    #(PERIOD / 4) en = 1'b0;
    #1 check("en fell after ready", 1'b1);
    hold_low("en low after ready", 2);
    full_search("search after ready reset");

    // en toggled near each clock edge
    foreach (offsets[i]) begin
      for (int edge_kind = 0; edge_kind < 2; edge_kind++) begin
        string where;
        where = $sformatf("%+.2f ns from the %s clock edge", offsets[i], edge_name(edge_kind));
        en = 1'b0;
        hold_low({"en low before rising ", where}, 1);
        en_near_edge(1'b1, edge_kind, offsets[i]);
        #1 check({"en rose ", where}, 1'b0);
        repeat (4) @(negedge clk);
        en_near_edge(1'b0, edge_kind, offsets[i]);
        #1 check({"en fell ", where}, 1'b1);
        hold_low({"en low after falling ", where}, 1);
      end
    end

    // one-picosecond glitches on en at each clock edge
    en = 1'b0;
    hold_low("en low before glitches", 1);
    full_search("search before glitches");
    for (int edge_kind = 0; edge_kind < 2; edge_kind++) begin
      en_near_edge(1'b0, edge_kind, 0.0);
      #0.001 en = 1'b1;
      #1 check($sformatf("1 ps low pulse at the %s clock edge", edge_name(edge_kind)), 1'b0);
      repeat (2) @(negedge clk);
      #1 check("after the glitch", 1'b0);
    end
    en = 1'b0;
    #1 check("en low at the end", 1'b1);
    full_search("last search");

    watching = 0;
    $display("checks = %0d", checks);
    $display("watched_changes = %0d", watched_changes);
    $display("reset_value_errors = %0d", reset_value_errors);
    $display("search_errors = %0d", search_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
