`timescale 1ns / 1ps

module thrax_sar_tb;

  `include "thrax_sar_timing.svh"

  localparam int TopCode = 63;
  localparam int MidCode = 32;
  localparam int HoldCycles = 64;

  // dac step at the amplifier's output, comparator offset at its input
  localparam real StepMv = 3.8;
  localparam real ComparatorOffsetMv = 0.7;
  localparam real MarginMv = 0.1;

  logic       clk;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic [5:0] trim;
  logic       cal;
  logic       cmp_en;
  logic       clk_en;
  logic       done;

  real offset_mv = 0.0;
  int  cases = 0;
  int  failures = 0;

  thrax_sar dut (.*);

  initial begin
    clk = 1'b0;
    forever #(ClockPeriod / 2) clk = ~clk;
  end

  // binary weights with small errors, so the dac is not ideal but stays monotonic
  function automatic real weight_error(int bit_index);
    case (bit_index)
      0: return 0.004;
      1: return -0.003;
      2: return 0.002;
      3: return -0.002;
      4: return 0.001;
      default: return -0.001;
    endcase
  endfunction

  function automatic real dac_mv(int code);
    real sum = 0.0;
    for (int k = 0; k < Bits; k++)
      if (((code >> k) & 1) != 0) sum += StepMv * real'(1 << k) * (1.0 + weight_error(k));
    return sum;
  endfunction

  // offset is the untrimmed output offset at the mid code
  function automatic real output_mv(real offset, int code);
    return offset - (dac_mv(code) - dac_mv(MidCode));
  endfunction

  function automatic logic decision(real offset, int code);
    return output_mv(offset, code) > ComparatorOffsetMv;
  endfunction

  function automatic int expected_code(real offset);
    for (int code = TopCode; code >= 0; code--)
      if (decision(offset, code)) return code;
    return 0;
  endfunction

  // offset at which the comparator is balanced with this code applied
  function automatic real balance_mv(int code);
    return dac_mv(code) - dac_mv(MidCode) + ComparatorOffsetMv;
  endfunction

  // strongarm clocked from the inverted clock through a gate under cmp_en; its sr latch holds otherwise
  initial begin
    cmp = 1'b0;
    forever begin
      @(negedge clk);
      if (cmp_en) cmp = decision(offset_mv, int'(trim));
    end
  end

  task automatic miss(string name, string check, string detail);
    $display("miss: %s (offset %.2f mV): %s: %s", name, offset_mv, check, detail);
    failures++;
  endtask

  task automatic run_case(string name, real offset, int intended);
    int   expected;
    int   done_edge;
    logic [5:0] held;
    bit   reset_bad, flags_bad, strobe_bad, hold_bad;
    string reset_note, flags_note, strobe_note, hold_note;

    offset_mv = offset;
    expected = expected_code(offset);
    if (intended >= 0 && intended != expected)
      $fatal(1, "bench model: case %s places code %0d but the model gives %0d", name, intended, expected);
    cases++;
    done_edge = -1;
    held = '0;
    reset_bad = 1'b0;
    flags_bad = 1'b0;
    strobe_bad = 1'b0;
    hold_bad = 1'b0;

    // reset, asserted and released away from the rising edge
    @(negedge clk);
    #20 rst_n = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #10;
      if (!(cal === 1'b1 && clk_en === 1'b1 && done === 1'b0 && cmp_en === 1'b0) && !reset_bad) begin
        reset_bad = 1'b1;
        reset_note = $sformatf("cal %b clk_en %b done %b cmp_en %b while reset is held", cal, clk_en, done, cmp_en);
      end
    end
    @(negedge clk);
    #20 rst_n = 1'b1;

    // edges counted from the release of rst_n
    for (int edge_count = 1; edge_count <= DoneEdge + HoldCycles; edge_count++) begin
      @(posedge clk);
      #10;

      if (edge_count < DoneEdge && !(cal === 1'b1 && clk_en === 1'b1 && done === 1'b0) && !flags_bad) begin
        flags_bad = 1'b1;
        flags_note = $sformatf("cal %b clk_en %b done %b after edge %0d of %0d", cal, clk_en, done, edge_count, DoneEdge);
      end

      if (cmp_en !== (edge_count >= SearchEdge && edge_count < DoneEdge) && !strobe_bad) begin
        strobe_bad = 1'b1;
        strobe_note = $sformatf("cmp_en %b after edge %0d, expected high after edges %0d to %0d", cmp_en, edge_count, SearchEdge,
                                DoneEdge - 1);
      end

      if (done === 1'b1 && done_edge < 0) done_edge = edge_count;

      if (edge_count == DoneEdge) begin
        held = trim;
        if (trim !== 6'(expected)) miss(name, "code", $sformatf("final code %0d, expected %0d", trim, expected));
      end

      if (edge_count >= DoneEdge && !(trim === held && done === 1'b1 && cal === 1'b0 && clk_en === 1'b0) && !hold_bad) begin
        hold_bad = 1'b1;
        hold_note = $sformatf("code %0d done %b cal %b clk_en %b after edge %0d, expected code %0d held with done high and cal, clk_en low",
                              trim, done, cal, clk_en, edge_count, held);
      end
    end

    if (reset_bad) miss(name, "reset", reset_note);
    if (flags_bad) miss(name, "search flags", flags_note);
    if (strobe_bad) miss(name, "cmp_en", strobe_note);
    if (done_edge != DoneEdge)
      miss(name, "done", done_edge < 0 ? "never asserted" : $sformatf("asserted after edge %0d, expected %0d", done_edge, DoneEdge));
    if (hold_bad) miss(name, "hold", hold_note);
  endtask

  initial begin
    $display("model: dac step %.2f mV at the output, codes 0 and %0d at %.1f and %.1f mV from the mid code, comparator offset %.2f mV",
             StepMv, TopCode, -dac_mv(MidCode), dac_mv(TopCode) - dac_mv(MidCode), ComparatorOffsetMv);

    // across the trim range and past both ends
    for (int step = -25; step <= 25; step++)
      run_case($sformatf("sweep %0d", step), 5.0 * step, -1);

    // either side of each bit's transition, from below and from the top
    for (int k = 0; k < Bits; k++) begin
      automatic int lower = 1 << k;
      automatic int upper = TopCode + 1 - (1 << k);
      run_case($sformatf("bit %0d at code %0d, above", k, lower), balance_mv(lower) + MarginMv, lower);
      run_case($sformatf("bit %0d at code %0d, below", k, lower), balance_mv(lower) - MarginMv, lower - 1);
      if (upper != lower) begin
        run_case($sformatf("bit %0d at code %0d, above", k, upper), balance_mv(upper) + MarginMv, upper);
        run_case($sformatf("bit %0d at code %0d, below", k, upper), balance_mv(upper) - MarginMv, upper - 1);
      end
    end

    // no code nulls these
    run_case("beyond the low end", balance_mv(0) - 10.0, 0);
    run_case("far beyond the low end", -1000.0, 0);
    run_case("beyond the high end", balance_mv(TopCode) + 10.0, TopCode);
    run_case("far beyond the high end", 1000.0, TopCode);

    $display("sar_tb: %0d cases, %0d failed checks", cases, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
