// pl_counter counts the rising edges of FOUT (fin) in a gate of 2^(gate_sel + 10)
// clk cycles. fin passes a two-flop synchroniser, and a rising edge of start always
// aborts an open gate, clears the result and opens a new one. count saturates at
// 16'hFFFF, and overflow also flags a synchronised phase of a single cycle, where
// edges may have been lost. The README's counter section gives the timing in full.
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
