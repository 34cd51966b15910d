`timescale 1ns / 1ps

module thrax_sar_reset_tb;

  `include "thrax_sar_timing.svh"

  localparam int HoldCycles = 8;

  logic       clk;
  logic       rst_n;
  logic       cmp;
  logic       clock_enable;
  logic       sar_clk;
  logic [5:0] trim;
  logic       cal;
  logic       cmp_en;
  logic       clk_en;
  logic       done;

  logic [5:0] target;
  int         unknown_outputs = 0;
  int         reset_misses = 0;
  int         checkpoints = 0;

  // per phase
  int         phase_unknown;
  int         first_unknown_time;
  string      first_unknown_note;
  bit         reset_value_bad;
  string      reset_value_note;
  int         done_edge;
  int         strobes;
  logic [5:0] final_code;

  // kit clock gate, as at the top level: the enable is latched while clk is low
  always_latch
    if (!clk) clock_enable = clk_en;

  assign sar_clk = clk & clock_enable;

  thrax_sar dut (
    .clk   (sar_clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .trim  (trim),
    .cal   (cal),
    .cmp_en(cmp_en),
    .clk_en(clk_en),
    .done  (done)
  );

  initial begin
    clk = 1'b0;
    forever #(ClockPeriod / 2) clk = ~clk;
  end

  // the comparator fires on falling edges while cmp_en is high and its sr latch holds otherwise
  always @(negedge clk)
    if (cmp_en === 1'b1) cmp <= (trim <= target);

  function automatic int unknown_bits();
    logic [9:0] outputs = {trim, cal, cmp_en, clk_en, done};
    int count = 0;
    for (int i = 0; i < 10; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic start_phase(logic [5:0] code);
    target = code;
    phase_unknown = 0;
    reset_value_bad = 1'b0;
  endtask

  task automatic checkpoint();
    int count = unknown_bits();
    checkpoints++;
    if (count > 0) begin
      if (phase_unknown == 0) begin
        first_unknown_time = int'($realtime);
        first_unknown_note = $sformatf("trim %b cal %b cmp_en %b clk_en %b done %b", trim, cal, cmp_en, clk_en, done);
      end
      phase_unknown += count;
      unknown_outputs += count;
    end
  endtask

  task automatic reset_checkpoint();
    checkpoint();
    if (!(cal === 1'b1 && clk_en === 1'b1 && done === 1'b0 && cmp_en === 1'b0) && !reset_value_bad) begin
      reset_value_bad = 1'b1;
      reset_value_note = $sformatf("cal %b clk_en %b done %b cmp_en %b at %0d ns while reset is held", cal, clk_en, done, cmp_en,
                                   int'($realtime));
    end
  endtask

  // assert now, hold for some edges, release 1 ns before or after a rising edge
  task automatic apply_reset(int cycles, bit release_after_edge);
    rst_n = 1'b0;
    #1 reset_checkpoint();
    repeat (cycles) begin
      @(posedge clk);
      #1 reset_checkpoint();
      @(negedge clk);
      #1 reset_checkpoint();
    end
    if (release_after_edge) begin
      @(posedge clk);
      #1 rst_n = 1'b1;
    end else begin
      @(negedge clk);
      #1 reset_checkpoint();
      #(ClockPeriod / 2 - 2) rst_n = 1'b1;
    end
    done_edge = -1;
    strobes = 0;
    final_code = 'x;
  endtask

  // edges counted from the release
  task automatic watch(int edges);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      @(posedge clk);
      #1 checkpoint();
      if (cmp_en === 1'b1) strobes++;
      if (done === 1'b1 && done_edge < 0) begin
        done_edge = edge_count;
        final_code = trim;
      end
      @(negedge clk);
      #1 checkpoint();
    end
  endtask

  task automatic miss(string phase, string detail);
    $display("miss: %s: %s", phase, detail);
  endtask

  task automatic end_phase(string phase);
    int misses = 0;
    if (phase_unknown > 0)
      miss(phase, $sformatf("%0d unknown output bits, the first at %0d ns (%s)", phase_unknown, first_unknown_time,
                            first_unknown_note));
    if (reset_value_bad) begin
      miss(phase, reset_value_note);
      misses++;
    end
    if (done_edge != DoneEdge) begin
      if (done_edge < 0) miss(phase, "done never asserted");
      else miss(phase, $sformatf("done after edge %0d, expected %0d", done_edge, DoneEdge));
      misses++;
    end
    if (strobes != Bits) begin
      miss(phase, $sformatf("cmp_en high after %0d edges, expected %0d", strobes, Bits));
      misses++;
    end
    if (final_code !== target || trim !== target) begin
      miss(phase, $sformatf("code %0d at done and %0d at the end, expected %0d", final_code, trim, target));
      misses++;
    end
    if (!(done === 1'b1 && cal === 1'b0 && clk_en === 1'b0)) begin
      miss(phase, $sformatf("done %b cal %b clk_en %b at the end", done, cal, clk_en));
      misses++;
    end
    reset_misses += misses;
  endtask

  initial begin
    // power-up: registers and the comparator's latch unknown, reset driven low after 1 ns
    start_phase(6'd41);
    #1 apply_reset(4, 1'b0);
    watch(DoneEdge + HoldCycles);
    end_phase("power-up, released 1 ns before an edge");

    start_phase(6'd22);
    #30 apply_reset(3, 1'b1);
    watch(DoneEdge + HoldCycles);
    end_phase("after done with the clock gated, released 1 ns after an edge");

    start_phase(6'd63);
    #30 apply_reset(1, 1'b0);
    watch(DoneEdge - 3);
    #20 apply_reset(3, 1'b1);
    watch(DoneEdge + HoldCycles);
    end_phase("during the decisions, released 1 ns after an edge");

    start_phase(6'd0);
    #30 apply_reset(1, 1'b1);
    watch(10);
    #20 apply_reset(2, 1'b0);
    watch(DoneEdge + HoldCycles);
    end_phase("during the settle wait, released 1 ns before an edge");

    // no rising edge inside the pulse
    start_phase(6'd37);
    #30 apply_reset(1, 1'b0);
    watch(DoneEdge - 4);
    @(posedge clk);
    #10 apply_reset(0, 1'b0);
    watch(DoneEdge + HoldCycles);
    end_phase("pulse between two edges during the decisions, released 1 ns before an edge");

    $display("sar_reset: %0d checkpoints of 10 output bits", checkpoints);
    $display("reset_misses = %0d", reset_misses);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
