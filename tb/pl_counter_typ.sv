// pl_counter_typ: pl_counter as the typ bench (benches/typ.sp) co-simulates it
// under ngspice d_cosim with Icarus (simulation="ivlng").
//
// The counter clock is made here by Verilog delays, so its edges never reach the
// analog side: d_cosim runs Icarus up to each accepted SPICE time point, and only a
// change of an output port of this module would cut a SPICE time step. This module
// has inputs only.
// The read-out stays on the digital side as well: READ_CLOCKS clocks after each gate
// closes, one line a figure for lumen.typ post:
//   count_K = N   ovf_K = 0|1   valid_K = 0|1   gate_sel_K = G   read_ns_K = T
// K counts the start edges (0 for the first), by the rule pl_counter uses: start
// sampled on clk, 1 after a 0. A start edge before the read-out of the step before
// drops that read-out (the post then finds the step missing).
// The timing must match the plan in lumen/typ.py (CLK_DELAY, F_CLK, READ_CLOCKS);
// tests/test_typ_plan.py checks it.
`timescale 1ns / 1ps
module pl_counter_typ (
    input logic       rst_n,
    input logic       fin,
    input logic       start,
    input logic [3:0] gate_sel
);
  localparam realtime CLK_DELAY_NS = 10.0;  // first rising clk edge (CLK_DELAY)
  localparam realtime CLK_HALF_NS = 15.625; // 32 MHz (F_CLK)
  localparam int READ_CLOCKS = 8;           // read-out after the gate closes

  logic        clk = 1'b0;
  logic [15:0] count;
  logic        overflow;
  logic        valid;

  initial begin
    #(CLK_DELAY_NS) clk = 1'b1;
    forever #(CLK_HALF_NS) clk = ~clk;
  end

  pl_counter dut (
      .clk(clk), .rst_n(rst_n), .fin(fin), .start(start), .gate_sel(gate_sel),
      .count(count), .overflow(overflow), .valid(valid)
  );

  logic       start_q = 1'b0;
  integer     step = -1;   // index of the last start edge
  integer     left = 0;    // clocks to the read-out; 0: none pending
  logic [3:0] sel = 4'd0;  // gate_sel taken with the last start edge

  // Reads the values before this edge's updates (pl_counter assigns them with <=).
  always @(posedge clk) begin
    if (!rst_n) begin
      start_q = 1'b0;
      left = 0;
    end else begin
      if (left > 0) begin
        left = left - 1;
        if (left == 0) begin
          $display("count_%0d = %0d", step, count);
          $display("ovf_%0d = %0d", step, overflow);
          $display("valid_%0d = %0d", step, valid);
          $display("gate_sel_%0d = %0d", step, sel);
          $display("read_ns_%0d = %0.3f", step, $realtime);
        end
      end
      if (start && !start_q) begin
        step = step + 1;
        sel = gate_sel;
        left = (1 << (gate_sel + 10)) + READ_CLOCKS;
      end
      start_q = start;
    end
  end
endmodule
