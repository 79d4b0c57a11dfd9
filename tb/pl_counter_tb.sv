// Self-checking bench for pl_counter (Verilator, --timing).
//
// The bench drives fin as a square wave of a chosen period and start phase,
// asynchronous to clk, and keeps its own record of fin as sampled at each
// rising clk edge, s[i] being fin at edge i. For a gate opened by the start
// edge taken at clk edge a (the first edge at which start is 1 after a 0),
// N = 2^(gate_sel + 10) cycles long, its reference is:
//   count    = rising steps s[i-1] = 0, s[i] = 1 for i in [a - 1, a + N - 2],
//              saturated at 65535 (two synchroniser flops and the edge detector
//              put the RTL's view of s[i] two edges later)
//   overflow = more than 65535 such steps, or a phase of one sample: s[i] != s[i-1]
//              and s[i-1] != s[i-2] for some i in that window
//   valid    = 0 after the edges a .. a + N - 1 and 1 after the edge a + N
// Samples taken while rst_n was low count as none: a step needs both its samples
// after reset, a one-sample phase all three.
// Each case also compares the count with f_fin * N / f_clk, within two edges,
// where overflow is not expected.
//
// Prints one line a failed check, then `checks = N` and `failures = M`.
// Randomised cases draw from $urandom, seeded by +seed=<n> (default 1).
`timescale 1ns / 1ps
module pl_counter_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fin = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  gate_sel = 4'd0;
  logic [15:0] count;
  logic        overflow;
  logic        valid;

  pl_counter dut (
      .clk(clk), .rst_n(rst_n), .fin(fin), .start(start), .gate_sel(gate_sel),
      .count(count), .overflow(overflow), .valid(valid)
  );

  // ---- clock ---------------------------------------------------------------
  realtime clk_half = 62.5;  // 8 MHz unless a case sets another clock
  always #(clk_half) clk = ~clk;

  // ---- fin: a square wave, or dark -------------------------------------------
  realtime fin_half = 0.0;   // 0: dark (fin held low)
  int unsigned fin_gen = 0;  // bumped to restart the generator with new settings
  initial begin : fin_driver
    int unsigned gen;
    forever begin
      gen = fin_gen;
      if (fin_half <= 0.0) begin
        fin = 1'b0;
        wait (fin_gen != gen);
      end else begin
        // A new setting cuts the running half period short.
        fork
          #(fin_half);
          wait (fin_gen != gen);
        join_any
        disable fork;
        if (fin_gen == gen) fin = ~fin;
      end
    end
  end

  // ---- the bench's record of fin at each clk edge -------------------------------
  localparam int HIST = 1 << 22;          // long enough for the longest window checked
  bit          samp [HIST];
  int unsigned edge_no = 0;               // index of the last rising clk edge
  int unsigned start_edge_at = 0;         // edge at which the last start edge was taken
  bit          start_seen_low = 1'b1;
  int unsigned first_sample = 0;          // first edge after the last reset
  always @(posedge clk) begin
    edge_no = edge_no + 1;
    samp[edge_no % HIST] = fin;
    if (!rst_n) first_sample = edge_no + 1;
    if (rst_n && start && start_seen_low) start_edge_at = edge_no;
    start_seen_low = !start;
  end

  // ---- bookkeeping ---------------------------------------------------------------
  int unsigned checks = 0;
  int unsigned failures = 0;
  string       case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic cycles(input int unsigned n);
    repeat (n) @(posedge clk);
  endtask

  // Sets the fin period in clk periods (0: dark). fin goes low at once and the new
  // wave starts after phase (0..1) of its period.
  task automatic set_fin(input real period_clk, input real phase);
    fin_gen++;
    fin_half = 0.0;
    fin = 1'b0;
    if (period_clk > 0.0) begin
      #(phase * period_clk * 2.0 * clk_half);
      fin_half = period_clk * clk_half;
      fin_gen++;
    end
  endtask

  // Reference for the gate that opened at edge a, n cycles long.
  task automatic expect_gate(input int unsigned a, input int unsigned n,
                             output int unsigned exp_count, output bit exp_ovf);
    int unsigned rises = 0;
    bit short_phase = 0;
    for (int unsigned i = a - 1; i <= a + n - 2; i++) begin
      bit s0 = samp[i % HIST];
      bit s1 = samp[(i - 1) % HIST];
      bit s2 = samp[(i - 2) % HIST];
      // samples taken during reset are none: no step into or out of them
      if (s0 && !s1 && i >= first_sample + 1) rises++;
      if ((s0 != s1) && (s1 != s2) && i >= first_sample + 2) short_phase = 1;
    end
    exp_count = (rises > 65535) ? 65535 : rises;
    exp_ovf   = (rises > 65535) || short_phase;
  endtask

  // Pulses start for one cycle, away from the clk edge, with gate_sel = g.
  task automatic pulse_start(input logic [3:0] g);
    @(negedge clk);
    gate_sel = g;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // Waits for the gate that opened at edge a to close and checks everything the
  // reference gives, plus the frequency bound where period_clk > 0.
  task automatic finish_gate(input int unsigned a, input int unsigned n, input real period_clk);
    int unsigned exp_count;
    bit exp_ovf;
    bit early = 1'b0;
    // valid stays low after the edges a .. a + n - 1 and is high after a + n.
    #1;
    if (valid) early = 1'b1;
    while (edge_no < a + n - 1) begin
      @(posedge clk);
      #1;
      if (valid) early = 1'b1;
    end
    check(!early, $sformatf("valid high before edge %0d", a + n));
    @(posedge clk);
    #1;
    check(valid == 1'b1, $sformatf("valid not high after edge %0d (gate of %0d from %0d)", edge_no, n, a));
    expect_gate(a, n, exp_count, exp_ovf);
    check(count == 16'(exp_count), $sformatf("count %0d, reference %0d", count, exp_count));
    check(overflow == exp_ovf, $sformatf("overflow %0b, reference %0b", overflow, exp_ovf));
    if (period_clk > 0.0 && !exp_ovf) begin
      real ideal = real'(n) / period_clk;
      check((real'(count) - ideal) <= 2.0 && (ideal - real'(count)) <= 2.0,
            $sformatf("count %0d, f*gate %f", count, ideal));
    end
  endtask

  // One whole measurement: fin set, start pulsed, gate checked.
  task automatic measure(input string name, input logic [3:0] g, input real period_clk, input real phase);
    int unsigned j;
    case_name = name;
    set_fin(period_clk, phase);
    cycles(3);
    pulse_start(g);
    j = start_edge_at;
    finish_gate(j, 32'd1 << (g + 10), period_clk);
  endtask

  int unsigned seed = 1;
  initial begin : run
    int unsigned j, n;
    bit [15:0] held_count;
    bit held_ovf;
    real per;
    int unsigned restart_before, restart_failed;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));

    cycles(3);
    rst_n = 1'b1;
    cycles(3);

    // After reset: nothing counted, nothing valid, no gate open.
    case_name = "reset";
    check(count == 16'd0 && !overflow && !valid, "outputs not clear after reset");

    // Counts at fixed ratios, every gate length up to 2^16 cycles.
    for (int g = 0; g <= 6; g++) begin
      measure($sformatf("fixed g=%0d clk/9.7", g), 4'(g), 9.7, 0.3);
    end
    measure("fixed clk/4.5 (slowest legal margin)", 4'd2, 4.5, 0.1);
    measure("fixed clk/1000", 4'd4, 1000.0, 0.5);

    // Randomised frequencies, phases and gate lengths, at clk 8 and 32 MHz.
    for (int k = 0; k < 60; k++) begin
      clk_half = (k % 2 == 0) ? 62.5 : 15.625;
      per = 4.2 + real'($urandom % 100000) / 100.0;   // 4.2 .. 1004 clk periods
      measure($sformatf("random %0d period %f clk", k, per),
              4'($urandom % 6), per, real'($urandom % 1000) / 1000.0);
    end
    clk_half = 62.5;

    // Dark input still closes the gate with count 0 and no overflow.
    measure("dark", 4'd1, 0.0, 0.0);
    check(count == 16'd0 && !overflow, "dark: count or overflow set");

    // fin above clk/4: phases shorter than two clocks set overflow.
    measure("fin at clk/2.5", 4'd0, 2.5, 0.2);
    check(overflow == 1'b1, "clk/2.5: overflow not set");
    measure("fin at clk/3.3", 4'd1, 3.3, 0.7);
    check(overflow == 1'b1, "clk/3.3: overflow not set");
    measure("fin at clk/1.7 (aliased)", 4'd0, 1.7, 0.4);
    check(overflow == 1'b1, "clk/1.7: overflow not set");

    // Saturation: 2^19 cycles at clk/6 gives about 87,000 edges.
    measure("saturation", 4'd9, 6.0, 0.5);
    check(count == 16'hFFFF && overflow, "saturation: count not 0xFFFF with overflow");

    // Around the saturation point: 2^19 cycles hold 65534.9, 65535.4 and 65536.8 periods;
    // the reference says which gate reaches the 65536th edge.
    measure("65534.9 periods, phase 0", 4'd9, 524288.0 / 65534.9, 0.0);
    measure("65535.4 periods, phase 0.5", 4'd9, 524288.0 / 65535.4, 0.5);
    measure("65536.8 periods", 4'd9, 524288.0 / 65536.8, 0.5);
    check(count == 16'hFFFF && overflow, "65536.8 periods: count not 0xFFFF with overflow");

    // Results hold until the next start: fin keeps running, gate_sel changes.
    measure("hold", 4'd0, 7.3, 0.0);
    held_count = count;
    held_ovf = overflow;
    gate_sel = 4'd7;
    set_fin(5.1, 0.3);
    cycles(5000);
    case_name = "hold";
    check(count == held_count && overflow == held_ovf && valid, "results moved after the gate closed");

    // gate_sel is taken at start: changing it during the gate changes nothing.
    case_name = "gate_sel at start";
    set_fin(11.0, 0.2);
    pulse_start(4'd0);
    j = start_edge_at;
    gate_sel = 4'd5;
    finish_gate(j, 1024, 11.0);

    // The restart cases (a start mid-gate, a start held high) also give a figure of
    // their own, restart_failures, for the project's row on them.
    restart_before = failures;

    // A start during an open gate aborts it, clears the results and opens a
    // new gate with the new gate_sel (2^25 cycles cut short to 2^10).
    case_name = "start mid-gate";
    set_fin(13.0, 0.6);
    pulse_start(4'd15);
    cycles(5000);
    check(!valid && count != 16'd0, "long gate not running before the restart");
    pulse_start(4'd0);
    j = start_edge_at;
    #1;
    check(!valid && count == 16'd0 && !overflow, "restart did not clear the results");
    finish_gate(j, 1024, 13.0);

    // A start after an overflowing gate clears overflow.
    measure("overflow then start", 4'd0, 2.5, 0.0);
    check(overflow, "no overflow before the clearing start");
    measure("overflow cleared", 4'd0, 20.0, 0.0);
    check(!overflow, "overflow not cleared by start");

    // start held high: one gate only, which closes, and results hold.
    case_name = "start held high";
    set_fin(9.0, 0.1);
    @(negedge clk);
    gate_sel = 4'd0;
    start = 1'b1;
    @(posedge clk);
    #1;
    j = start_edge_at;
    finish_gate(j, 1024, 9.0);
    held_count = count;
    cycles(3 * 1024);
    check(valid && count == held_count, "a held start opened another gate");
    @(negedge clk);
    start = 1'b0;
    cycles(2);
    measure("start after held start", 4'd0, 9.0, 0.4);
    restart_failed = failures - restart_before;

    // Reset during a gate clears everything and no gate runs after it.
    case_name = "reset mid-gate";
    set_fin(8.0, 0.0);
    pulse_start(4'd2);
    cycles(1000);
    @(negedge clk);
    rst_n = 1'b0;
    cycles(2);
    check(count == 16'd0 && !overflow && !valid, "reset did not clear the results");
    @(negedge clk);
    rst_n = 1'b1;
    cycles(5000);
    check(count == 16'd0 && !overflow && !valid, "a gate ran after reset without start");

    // A start right after reset, with fin high through the reset: the synchroniser's
    // reset values are no edge (a bare synchroniser counts one phantom edge here).
    case_name = "start right after reset";
    set_fin(0.0, 0.0);
    @(negedge clk);
    fin = 1'b1;
    rst_n = 1'b0;
    cycles(3);
    @(negedge clk);
    rst_n = 1'b1;
    gate_sel = 4'd0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    j = start_edge_at;
    finish_gate(j, 1024, 0.0);
    check(count == 16'd0 && !overflow, "fin held high through reset counted as an edge");

    $display("restart_failures = %0d", restart_failed);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
