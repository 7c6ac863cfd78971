// Self-checking testbench of nenreg_seq, run in Icarus, around a behavioural model of the rails.
`timescale 1ns / 1ps

module tb_nenreg_seq;

  localparam real PERIOD = 20.0;
  localparam int SETPOINT = 1000;
  localparam int CHARGER_STEP = 200;  // a charger packet on the shorted pair
  localparam int DIRTY_STEP = 14;  // a dirty packet on the shorted pair
  localparam int PULL_STEP = 9;  // the VREFP pull-down packet
  localparam int BELOWS_TO_CHARGE = 8;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic [3:0] dec = 4'd0;
  logic [2:0] above, below;
  logic run, amp, enc, pull;
  logic [2:0] charge;
  logic [1:0] short_rails;

  int failures = 0;
  int opened[2];
  int unknown_outputs = 0;

  nenreg_seq #(.BELOWS_TO_CHARGE(BELOWS_TO_CHARGE)) dut (
      .clk(clk), .pd(pd), .dec(dec), .above(above), .below(below), .run(run), .amp(amp),
      .enc(enc), .charge(charge), .short_rails(short_rails), .pull(pull)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Rail model, one step a cycle after the amplify phase. The MDAC draws VREFP down and VREFM up
  // by `draw` (0 for a dark input). VREFP's dirty source only raises it, VREFM's only lowers it,
  // VCM's moves either way. Chargers raise every rail, and each packet is also gated by the raw
  // decision, as in the circuit.
  int level[3];
  int draw = 3;
  int charger_packets[3];
  bit comparators_on = 1'b0;

  always @(negedge clk) begin
    if (comparators_on && amp) begin
      level[0] -= draw;
      level[1] += draw;
      if (below[0]) level[0] += DIRTY_STEP;
      if (above[1]) level[1] -= DIRTY_STEP;
      if (below[2]) level[2] += DIRTY_STEP;
      if (above[2]) level[2] -= DIRTY_STEP;
      if (pull && above[0]) level[0] -= PULL_STEP;
      for (int i = 0; i < 3; i++)
        if (charge[i] && below[i]) begin
          level[i] += CHARGER_STEP;
          charger_packets[i]++;
        end
    end
  end

  always @(*) begin
    for (int i = 0; i < 3; i++) begin
      above[i] = comparators_on && (level[i] > SETPOINT);
      below[i] = comparators_on && (level[i] <= SETPOINT);
    end
  end

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  // Icarus misreads $isunknown of a concatenation, so the outputs are gathered first
  task automatic count_unknown(input string when);
    logic [8:0] outputs;
    outputs = {run, amp, enc, charge, short_rails, pull};
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t (%s): outputs %b", $time, when, outputs);
    end
  endtask

  // one power-up from PD, released at an offset into the clock period
  task automatic power_up(input real offset, input int start_level, input int n);
    int cycles_to_run;
    pd = 1'b1;
    comparators_on = 1'b0;
    for (int i = 0; i < 3; i++) begin
      level[i] = start_level;
      charger_packets[i] = 0;
    end
    dec = 4'(n - 1);
    repeat (3) @(posedge clk);
    #(offset);
    count_unknown("in power-down");
    check(!run && !amp && !enc && charge == 3'b000 && short_rails == 2'b11 && !pull,
          "power-down state");
    pd = 1'b0;

    // no clock before two synchroniser stages have passed
    cycles_to_run = 0;
    while (!run && cycles_to_run < 6) begin
      @(posedge clk);
      #1;
      cycles_to_run++;
    end
    check(cycles_to_run >= 3 && cycles_to_run <= 4, $sformatf("run after %0d edges", cycles_to_run));
    check(!amp, "phi2 held off for a cycle after phi1 restarts");
    comparators_on = 1'b1;
    @(posedge clk);
    #1;
    check(amp, "phi2 released one cycle after run");
    check(charge == 3'b000, "no charger before any decision with phi2 running");
    count_unknown("after reset");
  endtask

  // Runs for a number of cycles and checks the start-up rules on every cycle, noting the cycle
  // at which each short opened (-1 if still closed).
  task automatic run_checked(input int cycles);
    int belows_in_row[3];
    bit reached[3];
    bit charger_stopped[3];
    for (int i = 0; i < 3; i++) begin
      belows_in_row[i] = 0;
      reached[i] = 1'b0;
      charger_stopped[i] = 1'b0;
    end
    opened[0] = -1;
    opened[1] = -1;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      #1;
      for (int i = 0; i < 3; i++) begin
        belows_in_row[i] = (level[i] <= SETPOINT) ? belows_in_row[i] + 1 : 0;
        if (charge[i]) begin
          check(belows_in_row[i] >= BELOWS_TO_CHARGE,
                $sformatf("charger %0d on after %0d belows", i, belows_in_row[i]));
          check(!charger_stopped[i], $sformatf("charger %0d restarted", i));
        end
        if (reached[i] && !charge[i]) charger_stopped[i] = 1'b1;
        if (level[i] > SETPOINT) reached[i] = 1'b1;
      end
      for (int i = 0; i < 2; i++) begin
        if (!reached[i]) check(short_rails[i], $sformatf("short %0d opened before an above", i));
        if (!short_rails[i] && opened[i] < 0) opened[i] = cycle;
        if (opened[i] >= 0) check(!short_rails[i], $sformatf("short %0d closed again", i));
      end
      if (pull) check(short_rails[0], "pull-down enabled with the VREFP short open");
    end
  endtask

  // the decimated clean clock enable rises once every n cycles
  task automatic check_enable(input int n);
    int highs = 0;
    repeat (2 * n) @(posedge clk);
    repeat (4 * n) begin
      @(posedge clk);
      #(PERIOD * 0.75);
      highs += enc;
    end
    check(highs == 4, $sformatf("enable high %0d times in %0d cycles at N = %0d", highs, 4 * n, n));
  endtask

  initial begin
    // cold start from ground with codes, released early in the clock's high phase
    draw = 3;
    power_up(2.0, 0, 1);
    run_checked(120);
    for (int i = 0; i < 3; i++)
      check(charger_packets[i] > 0, $sformatf("cold start ran charger %0d", i));
    check(charge == 3'b000, "chargers stopped after a cold start");
    check(opened[0] >= 0 && opened[1] >= 0, "shorts released after a cold start");
    check_enable(1);

    // warm start a little below the setpoint, released in the low phase: no charger packet,
    // and both shorts open within 5 cycles
    power_up(PERIOD * 0.6, SETPOINT - 2, 1);
    run_checked(40);
    check(charger_packets[0] == 0 && charger_packets[1] == 0 && charger_packets[2] == 0,
          "warm start sends no charger packet");
    check(opened[0] >= 0 && opened[0] < 5, $sformatf("VREFP short opened at cycle %0d", opened[0]));
    check(opened[1] >= 0 && opened[1] < 5, $sformatf("VREFM short opened at cycle %0d", opened[1]));

    // warm start a little above
    power_up(PERIOD * 0.3, SETPOINT + 3, 1);
    run_checked(40);
    check(charger_packets[0] == 0 && charger_packets[1] == 0 && charger_packets[2] == 0,
          "warm start above sends no charger packet");
    check(opened[0] >= 0 && opened[0] < 5, $sformatf("VREFP short opened at cycle %0d", opened[0]));
    check(opened[1] >= 0 && opened[1] < 5, $sformatf("VREFM short opened at cycle %0d", opened[1]));

    // dark start from ground: nothing draws, so VREFP comes down only by the pull-down packet
    draw = 0;
    power_up(PERIOD * 0.45, 0, 1);
    run_checked(200);
    check(opened[0] >= 0 && opened[1] >= 0, "shorts released after a dark start");
    check(level[0] <= SETPOINT + DIRTY_STEP, $sformatf("VREFP left at %0d after a dark start", level[0]));
    check(level[1] <= SETPOINT + DIRTY_STEP, $sformatf("VREFM left at %0d after a dark start", level[1]));
    check(!pull, "pull-down off after a dark start");
    draw = 3;

    // decimation over the whole range
    for (int n = 1; n <= 16; n++) begin
      power_up(PERIOD * 0.3, SETPOINT + 3, n);
      check_enable(n);
    end

    // DEC changed while running: the enable follows within one period of the new N
    dec = 4'd3;
    check_enable(4);
    dec = 4'd0;
    check_enable(1);

    // power-down in mid-run clears everything at once
    #(PERIOD * 0.4);
    pd = 1'b1;
    #1;
    check(!run && !amp && charge == 3'b000 && short_rails == 2'b11 && !pull, "asynchronous power-down");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #400000;
    $display("failures = %0d", failures + 1000);
    $display("unknown_outputs = %0d", unknown_outputs);
    $fatal(1, "time-out");
  end

endmodule
