`timescale 1ns/1ps

// Self-checking bench of wake_seq: wake-up counts, PD at every phase, PD pulses of any length
module wake_seq_tb;

  localparam real PERIOD = 390.625;

  // rising CLK edges from PD release to each output change: two synchroniser flops, then the hold
  localparam int PRE_EDGE   = 2 + 16;
  localparam int RST_EDGE   = 2 + 24;
  localparam int READY_EDGE = 2 + 28;

  // past the point where a 5-bit count that failed to saturate would wrap
  localparam int FOLLOW_EDGES = READY_EDGE + 10;

  localparam int WATCHDOG_CLOCKS = 20000;

  logic clk = 1'b0;
  logic pd;
  logic [2:0] out;
  int checks = 0;
  int failures = 0;
  int gated_edges = 0;

  wake_seq dut (
      .in ({pd, clk}),
      .out(out)
  );

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    repeat (WATCHDOG_CLOCKS) @(posedge clk);
    $fatal(1, "sequencer bench did not finish within %0d clocks", WATCHDOG_CLOCKS);
  end

  // {ready, pre, rst} after a number of rising edges since PD release
  function automatic logic [2:0] expected(int edges);
    return {edges >= READY_EDGE, edges < PRE_EDGE, edges < RST_EDGE};
  endfunction

  task automatic check(input logic [2:0] want, input string where);
    checks++;
    if (out !== want) begin
      failures++;
      $display("FAIL at %t: %s: {ready, pre, rst} = %b, expected %b", $realtime, where, out, want);
    end
  endtask

  task automatic check_bit(input logic got, input logic want, input string where);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL at %t: %s is %b, expected %b", $realtime, where, got, want);
    end
  endtask

  // gated clock must stay quiet in power-down
  always @(posedge dut.gated_clk) begin
    gated_edges++;
    check_bit(pd, 1'b0, "PD during a gated clock edge");
  end

  // PD rises at a phase of the clock and must clear the outputs in the same time step. The #0
  // check runs before nonblocking updates, so only the combinational path from PD can pass it.
  task automatic assert_pd(input real phase, input string where);
    @(posedge clk);
    #(phase * PERIOD);
    pd = 1'b1;
    #0 check(3'b011, {"at PD, ", where});
  endtask

  task automatic release_pd(input real phase);
    @(posedge clk);
    #(phase * PERIOD);
    check(3'b011, "before release");
    pd = 1'b0;
    #0 check(3'b011, "at release");
  endtask

  // outputs after each rising edge and after each falling edge, and the synchroniser's two flops
  task automatic follow(input int edges);
    for (int n = 1; n <= edges; n++) begin
      @(posedge clk);
      #1;
      check(expected(n), $sformatf("after rising edge %0d", n));
      check_bit(dut.sync_first, 1'b1, $sformatf("first synchroniser flop at edge %0d", n));
      check_bit(dut.released, n >= 2, $sformatf("second synchroniser flop at edge %0d", n));
      @(negedge clk);
      #1 check(expected(n), $sformatf("after falling edge %0d", n));
    end
  endtask

  // a PD pulse at a phase after the next edge, then the whole count again
  task automatic pulse(input int edges, input real phase, input real width);
    @(posedge clk);
    #(phase * PERIOD);
    check(expected(edges + 1), "before the pulse");
    pd = 1'b1;
    #0 check(3'b011, $sformatf("at a %0.3f ns pulse", width));
    #(width);
    check(3'b011, "at the end of the pulse");
    pd = 1'b0;
    #0 check(3'b011, "at release after the pulse");
    follow(FOLLOW_EDGES);
  endtask

  // power-down under way at every phase, then release at another
  real phases[] = '{0.0001, 0.1, 0.25, 0.4999, 0.5001, 0.75, 0.9999};

  // pulse widths in ns, from far below a clock phase to many clocks
  real widths[] = '{0.001, 0.1, 1.0, 20.0, 150.0, 195.0, 250.0, 390.625, 1000.0, 12000.0};

  // count at which each pulse lands: sync, hold, around each release, saturated
  int positions[] = '{0, 1, 5, 16, 17, 18, 24, 25, 28, 29, 35};

  int edges;

  initial begin
    $timeformat(-9, 3, " ns", 12);

    // PD rises from unknown, as while VDD ramps. A value set in the declaration raises no event,
    // so the flops' asynchronous reset would never fire.
    #1 pd = 1'b1;

    // power-up in PD, then a plain wake-up
    repeat (3) @(posedge clk);
    check(3'b011, "in PD from power-up");
    release_pd(0.3);
    follow(FOLLOW_EDGES);

    // PD at each phase, held for a few clocks, released at each phase
    foreach (phases[i]) begin
      assert_pd(phases[i], $sformatf("phase %0.4f", phases[i]));
      repeat (i % 3 + 1) begin
        @(negedge clk);
        #1 check(3'b011, "held in PD");
      end
      release_pd(phases[(i + 3) % phases.size()]);
      follow(FOLLOW_EDGES);
    end

    // PD pulses, every width at every position (10 by 11) and at changing phases
    assert_pd(0.6, "before the pulses");
    for (int i = 0; i < 110; i++) begin
      edges = positions[i % positions.size()];
      release_pd(phases[(i + 1) % phases.size()]);
      follow(edges);
      pulse(edges, phases[i % phases.size()], widths[i % widths.size()]);
      assert_pd(phases[(i + 2) % phases.size()], "after the restarted count");
    end

    if (gated_edges == 0) begin
      failures++;
      $display("FAIL: the gated clock never rose");
    end

    $display("sequencer bench: %0d checks, %0d gated clock edges", checks, gated_edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
