`timescale 1ns/1ps

// Wake-up sequencer of the modulator. PD clears everything at once: RST and PRE go high,
// READY goes low and the hold counter is cleared. Once PD is released and the release has
// passed a two-flop synchroniser, the counter releases PRE after 16 clocks, RST after 24 and
// raises READY after 28. The clock is gated off while PD is high.
//
// One input and one output vector, because Verilator's d_cosim wrapper reorders ports:
//   in  = {pd, clk}
//   out = {ready, pre, rst}

module wake_seq #(
    parameter int PRE_CLOCKS   = 16,
    parameter int RST_CLOCKS   = 24,
    parameter int READY_CLOCKS = 28
) (
    input  logic [1:0] in,
    output logic [2:0] out
);

  logic clk, pd;
  logic gated_clk;
  logic sync_first, released;
  logic [4:0] count, count_next;
  logic rst, pre, ready;

  assign {pd, clk} = in;

  // PD also acts on the outputs directly, so they are known from the first instant of PD
  // even before any flop has seen a reset edge
  assign out = {ready & ~pd, pre | pd, rst | pd};

  clock_gate gate (
      .clk      (clk),
      .enable   (~pd),
      .gated_clk(gated_clk)
  );

  // release synchroniser
  always_ff @(posedge gated_clk or posedge pd)
    if (pd) begin
      sync_first <= 1'b0;
      released   <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      released   <= sync_first;
    end

  // hold counter, saturating at READY
  assign count_next = (released && count != READY_CLOCKS[4:0]) ? count + 5'd1 : count;

  // outputs straight from flops, so no decode glitch reaches the switches
  always_ff @(posedge gated_clk or posedge pd)
    if (pd) begin
      count <= '0;
      pre   <= 1'b1;
      rst   <= 1'b1;
      ready <= 1'b0;
    end else begin
      count <= count_next;
      pre   <= count_next < PRE_CLOCKS[4:0];
      rst   <= count_next < RST_CLOCKS[4:0];
      ready <= count_next == READY_CLOCKS[4:0];
    end

endmodule

// Clock gate: the kit's latch-based cell in synthesis, so that placement can't split the latch
// from its AND gate, and the same behaviour for Icarus and co-simulation. The enable passes while
// the clock is low, so the gated clock never glitches.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 cell (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
