// runs the current-mode model on the parameters that the block benches measured, given as plusargs

module bluebiquad_cm_tb;
  import bluebiquad_model::TOP_CODE;
  import bluebiquad_model::plusarg;
  import bluebiquad_model::conveyor_plusargs;
  import bluebiquad_cm_model::*;

  localparam real TARGET_HZ = 1.0e6;

  filter_cm_t filter;
  int code;

  initial begin
    filter.r = plusarg("r");
    filter.c0_in = plusarg("c0_in");
    filter.c15_in = plusarg("c15_in");
    filter.c0_n1 = plusarg("c0_n1");
    filter.c15_n1 = plusarg("c15_n1");
    filter.r_source = plusarg("r_source");
    filter.c_source = plusarg("c_source");
    filter.r_load = plusarg("r_load");
    filter.u1 = conveyor_plusargs("u1");
    filter.u2 = conveyor_plusargs("u2");

    for (int k = 0; k <= TOP_CODE; k++) $display("model code %2d: f0 %.6f MHz", k, f0(filter, k) / 1.0e6);
    code = production_search(filter, TARGET_HZ);
    $display("model search chose code %0d: f0 %.6f MHz", code, f0(filter, code) / 1.0e6);
    $display("model dc gain %.4f dB", dc_gain_db(filter, code));
    $finish;
  end
endmodule
