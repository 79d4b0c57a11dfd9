// pl_counter: gated edge counter for pace-lumen's pulse train.
//
// One clock domain (clk, 8..32 MHz). FOUT (fin) is asynchronous to clk: it passes a
// two-flop synchroniser and a rising-edge detector, and the rising edges of the
// synchronised signal are counted inside a gate of 2^(gate_sel + 10) clk cycles.
//
// start: a rising edge of start (start is synchronous to clk; the edge is the
//   cycle in which start is 1 after a cycle at 0) always aborts any open gate,
//   clears count, overflow and valid, latches gate_sel and opens a new gate.
//   A start held high opens one gate only: the gate closes on its own and no
//   further gate opens until start has been low for a cycle.
// gate: the N = 2^(gate_sel + 10) clk cycles that follow the start edge. A rising
//   edge of the synchronised fin seen in one of those cycles counts.
// count: saturates at 16'hFFFF, which also sets overflow.
// overflow: also set when a phase (high or low) of the synchronised fin lasts
//   a single clk cycle while the gate is open: fin is then too fast for two
//   samples a phase, so edges may have been lost (aliasing).
// valid: rises when the gate closes, also with no edges at all (dark input).
// After reset the synchroniser holds no samples of fin yet: a step seen through
// reset values is no edge and no phase, so a start right after reset counts only
// what fin really did.
// count, overflow and valid hold until the next start edge or reset.
`timescale 1ns / 1ps
module pl_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fin,
    input  logic        start,
    input  logic [3:0]  gate_sel,
    output logic [15:0] count,
    output logic        overflow,
    output logic        valid
);
  // Synchroniser: sync1 may go metastable, sync2 is the synchronised fin.
  // prev holds sync2 one cycle later, for the edge and phase detectors.
  logic sync1, sync2, prev;
  // Set when sync2 changed in the previous cycle: a change now as well means
  // that the phase between the two changes lasted one cycle only.
  logic changed_q;
  logic start_q;
  // Edges seen since reset, up to 4: the flops above hold reset values, not samples
  // of fin, until the third (edge detector) and the fourth (phase check) edge.
  logic [2:0] age;
  logic busy;
  logic [24:0] timer;   // cycles left in the gate, minus one; 25 bits hold 2^25 - 1

  // Gate length minus one, 2^(gate_sel + 10) - 1, for the timer's load.
  logic [25:0] gate_last;
  assign gate_last = (26'd1 << ({1'b0, gate_sel} + 5'd10)) - 26'd1;

  logic fin_rise, fin_change, start_edge;
  assign fin_rise   = sync2 & ~prev & (age >= 3'd3);
  assign fin_change = sync2 ^ prev;
  assign start_edge = start & ~start_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync1     <= 1'b0;
      sync2     <= 1'b0;
      prev      <= 1'b0;
      changed_q <= 1'b0;
      start_q   <= 1'b0;
      age       <= 3'd0;
    end else begin
      sync1     <= fin;
      sync2     <= sync1;
      prev      <= sync2;
      changed_q <= fin_change;
      start_q   <= start;
      if (age != 3'd4) age <= age + 3'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      timer    <= '0;
      count    <= '0;
      overflow <= 1'b0;
      valid    <= 1'b0;
    end else if (start_edge) begin
      busy     <= 1'b1;
      // 2^(gate_sel + 10) cycles: the timer runs from N - 1 down to 0.
      timer    <= gate_last[24:0];
      count    <= '0;
      overflow <= 1'b0;
      valid    <= 1'b0;
    end else if (busy) begin
      if (fin_rise) begin
        if (count == 16'hFFFF) overflow <= 1'b1;
        else                   count    <= count + 16'd1;
      end
      if (fin_change && changed_q && age == 3'd4) overflow <= 1'b1;
      if (timer == '0) begin
        busy  <= 1'b0;
        valid <= 1'b1;
      end else begin
        timer <= timer - 25'd1;
      end
    end
  end
endmodule
