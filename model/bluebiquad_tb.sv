// runs the model on the parameters that the block benches measured, given as plusargs

module bluebiquad_tb;
  import bluebiquad_model::*;

  localparam real TARGET_HZ = 1.0e6;
  localparam int SPREAD_POINTS = 400;

  filter_t filter;
  real lowest_scale;
  real highest_scale;
  int code;

  // the untrimmed spread, every resistor scaled from lowest_scale to highest_scale, trimmed by the 4-bit
  // or the 5-bit search: the resistor range and trimmed f0 of each code, then the largest error
  task automatic spread(bit five_bits, string label, string figure);
    int top = five_bits ? 31 : TOP_CODE;
    real covered_low[32];
    real covered_high[32];
    real trimmed_low[32];
    real trimmed_high[32];
    real scale;
    real trimmed;
    real error;
    real worst_error = 0.0;
    int chosen;
    for (int k = 0; k <= top; k++) begin
      covered_low[k] = 0.0;
      covered_high[k] = 0.0;
    end
    for (int point = 0; point < SPREAD_POINTS; point++) begin
      scale = lowest_scale * (highest_scale / lowest_scale) ** (real'(point) / (SPREAD_POINTS - 1));
      if (five_bits) begin
        chosen = production_search_fine(with_resistors(filter, scale), TARGET_HZ);
        trimmed = f0_fine(with_resistors(filter, scale), chosen);
      end else begin
        chosen = production_search(with_resistors(filter, scale), TARGET_HZ);
        trimmed = f0(with_resistors(filter, scale), chosen);
      end
      error = 100.0 * (trimmed / TARGET_HZ - 1.0);
      if (magnitude(error) > magnitude(worst_error)) worst_error = error;
      if (covered_low[chosen] == 0.0 || scale < covered_low[chosen]) begin
        covered_low[chosen] = scale;
        trimmed_high[chosen] = trimmed;
      end
      if (scale > covered_high[chosen]) begin
        covered_high[chosen] = scale;
        trimmed_low[chosen] = trimmed;
      end
    end
    for (int k = 0; k <= top; k++)
      if (covered_high[k] > 0.0)
        $display("spread %s %2d: resistors x%.4f to x%.4f, trimmed f0 %.4f to %.4f MHz",
                 label, k, covered_low[k], covered_high[k], trimmed_low[k] / 1.0e6, trimmed_high[k] / 1.0e6);
      else $display("spread %s %2d: never chosen", label, k);
    $display("%s = %.4f", figure, magnitude(worst_error));
  endtask

  initial begin
    filter.r = plusarg("r");
    filter.c0_n1 = plusarg("c0_n1");
    filter.c15_n1 = plusarg("c15_n1");
    filter.c0_out = plusarg("c0_out");
    filter.c15_out = plusarg("c15_out");
    filter.cf_n1 = plusarg("cf_n1");
    filter.cf_out = plusarg("cf_out");
    filter.u1 = conveyor_plusargs("u1");
    filter.u2 = conveyor_plusargs("u2");

    for (int k = 0; k <= TOP_CODE; k++) $display("model code %2d: f0 %.6f MHz", k, f0(filter, k) / 1.0e6);
    code = production_search(filter, TARGET_HZ);
    $display("model search chose code %0d: f0 %.6f MHz", code, f0(filter, code) / 1.0e6);
    $display("model with ideal followers code 8: f0 %.6f MHz", f0(ideal_followers(filter), 8) / 1.0e6);

    // untrimmed spread: every resistor scaled from where code 15 to where code 0 lands on the target
    lowest_scale = scale_on_target(filter, TOP_CODE, TARGET_HZ);
    highest_scale = scale_on_target(filter, 0, TARGET_HZ);
    spread(1'b0, "code", "half_step_pct");
    spread(1'b1, "fine code", "half_step_fine_pct");
    $finish;
  end
endmodule
