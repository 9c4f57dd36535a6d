`timescale 1ns/1ps

// Model testbench: the modulator model behind the wake-up sequencer, clocked and released as on
// the transistor benches, with a DC input plus a sine of a whole number of cycles in the record.
// DOUT is recorded at rising CLK edges from the (skip + 1)th edge after READY.
module dsm_bench;

  logic clk = 1'b0, pd = 1'b0;
  logic rst, pre, ready;
  logic dout;
  real u = 0.0, x1, x2;

  real dc = 0.0, amplitude = 0.0, period_ns;
  int tone_bin = 0, points = 1, clocks = 0, skip = 0;
  string bits_path, summary_path, trace_path;
  int bits_file, trace_file = 0, summary_file;

  longint clock_count = 0;
  int after_ready = 0, recorded = 0;
  real x1_peak = 0.0, x2_peak = 0.0;
  int ones = 0;

  wake_seq sequencer (
      .in ({pd, clk}),
      .out({ready, pre, rst})
  );

  dsm_model model (
      .clk (clk),
      .rst (rst),
      .u   (u),
      .dout(dout),
      .x1  (x1),
      .x2  (x2)
  );

  function automatic real absolute(real x);
    return x < 0.0 ? -x : x;
  endfunction

  initial begin
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("bin=%d", tone_bin));
    void'($value$plusargs("points=%d", points));
    void'($value$plusargs("skip=%d", skip));
    if (!$value$plusargs("clocks=%d", clocks) || clocks < 1) $fatal(1, "dsm_bench: no +clocks=N given");
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "dsm_bench: no +bits=FILE given");
    if (!$value$plusargs("summary=%s", summary_path)) $fatal(1, "dsm_bench: no +summary=FILE given");
    if (points < 1 || tone_bin < 0 || skip < 0) $fatal(1, "dsm_bench: bad +points, +bin or +skip");
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0) $fatal(1, "dsm_bench: can't write %s", bits_path);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "dsm_bench: can't write %s", trace_path);
      $fdisplay(trace_file, "clock dout x1 x2");
    end
  end

  // clock as on the transistor benches: first rising edge a quarter period in, PD released at 1 us
  initial begin
    wait (model.loaded);
    period_ns = model.clock_ns;
    #(period_ns / 4);
    forever begin
      clk = 1'b1;
      #(period_ns / 2);
      clk = 1'b0;
      #(period_ns / 2);
    end
  end

  // PD rises at 1 ns, since the sequencer clears its flops on a PD edge
  initial begin
    #1 pd = 1'b1;
    #999 pd = 1'b0;
  end

  // input for the next decision
  always @(posedge clk) begin
    clock_count++;
    u = dc + amplitude * $sin(2.0 * 3.141592653589793 * tone_bin * (clock_count % points) / points);
  end

  // READY and the outputs are sampled as they stand at the edge, before the sequencer's flops move
  always @(posedge clk) begin
    if (ready) begin
      after_ready++;
      if (after_ready > skip) begin
        $fdisplay(bits_file, "%0d", dout);
        if (trace_file != 0) $fdisplay(trace_file, "%0d %0d %.9f %.9f", recorded, dout, x1, x2);
        ones += dout;
        if (absolute(x1) > x1_peak) x1_peak = absolute(x1);
        if (absolute(x2) > x2_peak) x2_peak = absolute(x2);
        recorded++;
        if (recorded == clocks) finish();
      end
    end else if (clock_count > 1000) begin
      $fatal(1, "dsm_bench: READY is still low after 1000 clocks");
    end
  end

  task automatic finish();
    $fclose(bits_file);
    if (trace_file != 0) $fclose(trace_file);
    summary_file = $fopen(summary_path, "w");
    if (summary_file == 0) $fatal(1, "dsm_bench: can't write %s", summary_path);
    $fdisplay(summary_file, "clocks = %0d", recorded);
    $fdisplay(summary_file, "ones = %0d", ones);
    $fdisplay(summary_file, "x1_peak = %.6f", x1_peak);
    $fdisplay(summary_file, "x2_peak = %.6f", x2_peak);
    $fdisplay(summary_file, "x1_clipped = %0d", model.clipped1);
    $fdisplay(summary_file, "x2_clipped = %0d", model.clipped2);
    $fclose(summary_file);
    $finish;
  endtask

endmodule
