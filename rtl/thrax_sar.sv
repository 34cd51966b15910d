module thrax_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [5:0] trim,
  output logic       cal,
  output logic       cmp_en,
  output logic       clk_en,
  output logic       done
);

  // the bias can take 2 us after the supply ramp
  localparam int unsigned SettleCycles = 24;
  localparam logic [5:0] ResetCode = 6'b100000;

  logic [1:0] sync;
  logic       rst_sync_n;
  logic [4:0] settle_count;
  logic [5:0] code;
  logic [5:0] trial;
  logic       searching;
  logic       finished;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // settle, then one bit a cycle from the msb
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      settle_count <= '0;
      code         <= ResetCode;
      trial        <= ResetCode;
      searching    <= 1'b0;
      finished     <= 1'b0;
    end else if (searching) begin
      code  <= (cmp ? code : code & ~trial) | (trial >> 1);
      trial <= trial >> 1;
      if (trial[0]) begin
        searching <= 1'b0;
        finished  <= 1'b1;
      end
    end else if (!finished) begin
      if (settle_count == 5'(SettleCycles - 1)) searching <= 1'b1;
      else settle_count <= settle_count + 5'd1;
    end

  // finished resets to 0, so clk_en holds the gated clock running from reset
  // until the search ends
  assign trim   = code;
  assign cal    = ~finished;
  assign clk_en = ~finished;
  assign done   = finished;
  assign cmp_en = searching;

endmodule
