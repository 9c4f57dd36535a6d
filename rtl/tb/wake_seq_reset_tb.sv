`timescale 1ns/1ps

// Reset test of wake_seq: inputs unknown from power-up, no unknown output once PD has been asserted
module wake_seq_reset_tb;

  localparam real PERIOD = 390.625;
  localparam int RUN_CLOCKS = 40;

  // one copy for each way of powering up
  //   floating: PD and CLK unknown, then CLK runs with PD low, then PD
  //   ramping:  PD unknown, then high while CLK is still unknown, as while VDD ramps
  //   glitch:   CLK runs, PD unknown for a while, then a PD pulse shorter than a clock phase
  logic [1:0] floating_in, ramping_in, glitch_in;
  logic [2:0] floating_out, ramping_out, glitch_out;
  logic floating_armed = 1'b0, ramping_armed = 1'b0, glitch_armed = 1'b0;
  logic clk = 1'b0;
  logic clk_known = 1'b0;
  int samples = 0;
  int unknowns = 0;

  wake_seq floating (.in(floating_in), .out(floating_out));
  wake_seq ramping (.in(ramping_in), .out(ramping_out));
  wake_seq glitch (.in(glitch_in), .out(glitch_out));

  always #(PERIOD / 2) clk = ~clk;

  task automatic sample(input logic armed, input logic [2:0] out, input string name);
    if (armed) begin
      samples++;
      if ($isunknown(out)) begin
        unknowns++;
        $display("UNKNOWN at %t: %s {ready, pre, rst} = %b", $realtime, name, out);
      end
    end
  endtask

  // every output change and both clock edges
  always @(floating_out or clk) #0 sample(floating_armed, floating_out, "floating");
  always @(ramping_out or clk) #0 sample(ramping_armed, ramping_out, "ramping");
  always @(glitch_out or clk) #0 sample(glitch_armed, glitch_out, "glitch");

  // CLK into the copies once it is known
  always @(clk) begin
    if (clk_known) begin
      floating_in[0] = clk;
      ramping_in[0] = clk;
      glitch_in[0] = clk;
    end
  end

  initial begin
    $timeformat(-9, 3, " ns", 12);
    floating_in = 2'bxx;
    ramping_in = 2'bxx;
    glitch_in = 2'bxx;

    // PD of the ramping copy rises while CLK is unknown
    #100 ramping_in[1] = 1'b1;
    #0 ramping_armed = 1'b1;
    sample(ramping_armed, ramping_out, "ramping at PD");

    // CLK starts; the floating copy runs unreset with PD low
    #900;
    @(negedge clk);
    clk_known = 1'b1;
    floating_in[1] = 1'b0;
    repeat (5) @(posedge clk);

    // first PD of the floating copy, mid-phase
    #(0.3 * PERIOD) floating_in[1] = 1'b1;
    #0 floating_armed = 1'b1;
    sample(floating_armed, floating_out, "floating at PD");

    // a PD pulse of 1 ns is the glitch copy's first PD
    #(0.1 * PERIOD) glitch_in[1] = 1'b1;
    #0 glitch_armed = 1'b1;
    sample(glitch_armed, glitch_out, "glitch at PD");
    #1 glitch_in[1] = 1'b0;

    // release the others after a few clocks, at other phases
    repeat (3) @(posedge clk);
    #(0.7 * PERIOD) floating_in[1] = 1'b0;
    #(0.2 * PERIOD) ramping_in[1] = 1'b0;
    repeat (RUN_CLOCKS) @(posedge clk);

    // a short pulse on every copy, then the whole count again
    #(0.55 * PERIOD);
    floating_in[1] = 1'b1;
    ramping_in[1] = 1'b1;
    glitch_in[1] = 1'b1;
    #0.5;
    floating_in[1] = 1'b0;
    ramping_in[1] = 1'b0;
    glitch_in[1] = 1'b0;
    repeat (RUN_CLOCKS) @(posedge clk);

    // the outputs must have reached READY, or the test did not run the sequence
    if (floating_out !== 3'b100 || ramping_out !== 3'b100 || glitch_out !== 3'b100) begin
      unknowns++;
      $display("UNKNOWN: wake-up did not end in READY: %b %b %b", floating_out, ramping_out, glitch_out);
    end

    $display("reset test: %0d samples", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
