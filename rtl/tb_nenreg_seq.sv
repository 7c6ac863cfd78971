// Self-checking testbench of nenreg_seq, run in Icarus.
// A behavioural model of the three dirty rails answers the sequencer's charger and short
// requests, and the bench checks the start-up order, the warm start, the charger stop, the short
// release, the decimated clean clock enable, and that no output is unknown after reset.
`timescale 1ns / 1ps

module tb_nenreg_seq;

  localparam real PERIOD = 20.0;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic [3:0] dec = 4'd0;
  logic [2:0] above, below;
  logic run, amp, enc;
  logic [2:0] charge;
  logic [1:0] short_rails;

  int failures = 0;
  int unknown_outputs = 0;

  nenreg_seq dut (
      .clk(clk), .pd(pd), .dec(dec), .above(above), .below(below),
      .run(run), .amp(amp), .enc(enc), .charge(charge), .short_rails(short_rails)
  );

  always #(PERIOD / 2) clk = ~clk;

  // rail model: each charger packet raises its rail, the load pulls it down every amplify phase
  int level[3];
  int setpoint[3] = '{100, 100, 100};
  bit comparators_on = 1'b0;
  logic [1:0] reached;

  always @(negedge clk) begin
    if (comparators_on && amp) begin
      for (int i = 0; i < 3; i++) begin
        if (charge[i] && below[i]) level[i] += 40;
        level[i] -= 3;
      end
    end
  end

  always @(*) begin
    for (int i = 0; i < 3; i++) begin
      above[i] = comparators_on && (level[i] > setpoint[i]);
      below[i] = comparators_on && (level[i] <= setpoint[i]);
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
    logic [7:0] outputs;
    outputs = {run, amp, enc, charge, short_rails};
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
    for (int i = 0; i < 3; i++) level[i] = start_level;
    dec = 4'(n - 1);
    repeat (3) @(posedge clk);
    #(offset);
    count_unknown("in power-down");
    check(!run && !amp && !enc && charge == 3'b000 && short_rails == 2'b11, "power-down state");
    pd = 1'b0;

    // no clock before two synchroniser stages have passed
    cycles_to_run = 0;
    while (!run && cycles_to_run < 6) begin
      @(posedge clk);
      #1;
      cycles_to_run++;
    end
    check(cycles_to_run >= 3 && cycles_to_run <= 4, $sformatf("run after %0d edges", cycles_to_run));
    check(!amp, "phi2 held off until the warm-start decision");
    comparators_on = 1'b1;
    @(posedge clk);
    #1;
    check(amp, "phi2 released one cycle after run");
    for (int i = 0; i < 3; i++)
      check(charge[i] == (start_level <= setpoint[i]), $sformatf("warm start of rail %0d", i));
    count_unknown("after reset");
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
    // cold start from 0, released early in the clock's high phase
    power_up(2.0, 0, 1);
    reached = 2'b00;
    repeat (80) begin
      @(posedge clk);
      #1;
      for (int i = 0; i < 3; i++)
        if (charge[i]) check(level[i] <= setpoint[i] + 40, $sformatf("charger %0d still on above the setpoint", i));
      for (int i = 0; i < 2; i++) begin
        if (!reached[i]) check(short_rails[i], $sformatf("short %0d opened before its rail was ever above", i));
        if (level[i] > setpoint[i]) reached[i] = 1'b1;
      end
    end
    check(charge == 3'b000, "chargers stopped");
    check(short_rails == 2'b00, "shorts released after above then below");
    check_enable(1);

    // warm start, released in the low phase: no charger may run
    power_up(PERIOD * 0.6, 120, 1);
    check(charge == 3'b000, "warm start skips every charger");
    repeat (3) @(posedge clk);
    check(short_rails == 2'b11, "short held until a below follows an above");

    // decimation over the whole range
    for (int n = 1; n <= 16; n++) begin
      power_up(PERIOD * 0.3, 120, n);
      check_enable(n);
    end

    // power-down in mid-run clears everything at once
    #(PERIOD * 0.4);
    pd = 1'b1;
    #1;
    check(!run && !amp && charge == 3'b000 && short_rails == 2'b11, "asynchronous power-down");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #200000;
    $display("failures = %0d", failures + 1000);
    $display("unknown_outputs = %0d", unknown_outputs);
    $fatal(1, "time-out");
  end

endmodule
