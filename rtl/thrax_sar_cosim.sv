// vlnggen orders the ports of a vector msb first, so the d_cosim instance
// lists them as [clk rst_n cmp] and [trim5 .. trim0 cal cmp_en clk_en done]
module thrax_sar_cosim (
  input  logic [2:0] inputs,
  output logic [9:0] outputs
);

  thrax_sar sar (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .cmp    (inputs[0]),
    .trim   (outputs[9:4]),
    .cal    (outputs[3]),
    .cmp_en (outputs[2]),
    .clk_en (outputs[1]),
    .done   (outputs[0])
  );

endmodule
