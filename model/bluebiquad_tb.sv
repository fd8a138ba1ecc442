// runs the model on the parameters that the block benches measured, given as plusargs

module bluebiquad_tb;
  import bluebiquad_model::*;

  localparam real TARGET_HZ = 1.0e6;
  localparam int SPREAD_POINTS = 400;

  filter_t filter;
  real scale;
  real lowest_scale;
  real highest_scale;
  real trimmed;
  real worst_error;
  real error;
  int code;
  real covered_low[16];
  real covered_high[16];
  real trimmed_low[16];
  real trimmed_high[16];
  real fine_worst_error;
  real fine_covered_low[32];
  real fine_covered_high[32];
  real fine_trimmed_low[32];
  real fine_trimmed_high[32];

  function automatic real argument(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: no +%s", name);
      $fatal(1);
    end
    return value;
  endfunction

  function automatic conveyor_t conveyor(string position);
    conveyor_t u;
    u.alpha0 = argument({position, "_alpha0"});
    u.pole_hz = argument({position, "_pole_hz"});
    u.rx = argument({position, "_rx"});
    u.beta = argument({position, "_beta"});
    u.cx = argument({position, "_cx"});
    u.gz = argument({position, "_gz"});
    u.cz = argument({position, "_cz"});
    u.cy = argument({position, "_cy"});
    return u;
  endfunction

  initial begin
    filter.r = argument("r");
    filter.c0_n1 = argument("c0_n1");
    filter.c15_n1 = argument("c15_n1");
    filter.c0_out = argument("c0_out");
    filter.c15_out = argument("c15_out");
    filter.cf_n1 = argument("cf_n1");
    filter.cf_out = argument("cf_out");
    filter.u1 = conveyor("u1");
    filter.u2 = conveyor("u2");

    for (int k = 0; k <= TOP_CODE; k++) $display("model code %2d: f0 %.6f MHz", k, f0(filter, k) / 1.0e6);
    code = production_search(filter, TARGET_HZ);
    $display("model search chose code %0d: f0 %.6f MHz", code, f0(filter, code) / 1.0e6);
    $display("model with ideal followers code 8: f0 %.6f MHz", f0(ideal_followers(filter), 8) / 1.0e6);

    // untrimmed spread: every resistor scaled from where code 15 to where code 0 lands on the target
    lowest_scale = scale_on_target(filter, TOP_CODE, TARGET_HZ);
    highest_scale = scale_on_target(filter, 0, TARGET_HZ);
    for (int k = 0; k <= TOP_CODE; k++) begin
      covered_low[k] = 0.0;
      covered_high[k] = 0.0;
    end
    worst_error = 0.0;
    for (int point = 0; point < SPREAD_POINTS; point++) begin
      scale = lowest_scale * (highest_scale / lowest_scale) ** (real'(point) / (SPREAD_POINTS - 1));
      code = production_search(with_resistors(filter, scale), TARGET_HZ);
      trimmed = f0(with_resistors(filter, scale), code);
      error = 100.0 * (trimmed / TARGET_HZ - 1.0);
      if (magnitude(error) > magnitude(worst_error)) worst_error = error;
      if (covered_low[code] == 0.0 || scale < covered_low[code]) begin
        covered_low[code] = scale;
        trimmed_high[code] = trimmed;
      end
      if (scale > covered_high[code]) begin
        covered_high[code] = scale;
        trimmed_low[code] = trimmed;
      end
    end
    for (int k = 0; k <= TOP_CODE; k++)
      if (covered_high[k] > 0.0)
        $display("spread code %2d: resistors x%.4f to x%.4f, trimmed f0 %.4f to %.4f MHz",
                 k, covered_low[k], covered_high[k], trimmed_low[k] / 1.0e6, trimmed_high[k] / 1.0e6);
      else $display("spread code %2d: never chosen", k);
    $display("half_step_pct = %.4f", magnitude(worst_error));

    // the same spread trimmed by the 5-bit search
    for (int k = 0; k <= TOP_FINE_CODE; k++) begin
      fine_covered_low[k] = 0.0;
      fine_covered_high[k] = 0.0;
    end
    fine_worst_error = 0.0;
    for (int point = 0; point < SPREAD_POINTS; point++) begin
      scale = lowest_scale * (highest_scale / lowest_scale) ** (real'(point) / (SPREAD_POINTS - 1));
      code = production_search_fine(with_resistors(filter, scale), TARGET_HZ);
      trimmed = f0_fine(with_resistors(filter, scale), code);
      error = 100.0 * (trimmed / TARGET_HZ - 1.0);
      if (magnitude(error) > magnitude(fine_worst_error)) fine_worst_error = error;
      if (fine_covered_low[code] == 0.0 || scale < fine_covered_low[code]) begin
        fine_covered_low[code] = scale;
        fine_trimmed_high[code] = trimmed;
      end
      if (scale > fine_covered_high[code]) begin
        fine_covered_high[code] = scale;
        fine_trimmed_low[code] = trimmed;
      end
    end
    for (int k = 0; k <= TOP_FINE_CODE; k++)
      if (fine_covered_high[k] > 0.0)
        $display("spread fine code %2d: resistors x%.4f to x%.4f, trimmed f0 %.4f to %.4f MHz",
                 k, fine_covered_low[k], fine_covered_high[k], fine_trimmed_low[k] / 1.0e6,
                 fine_trimmed_high[k] / 1.0e6);
      else $display("spread fine code %2d: never chosen", k);
    $display("half_step_fine_pct = %.4f", magnitude(fine_worst_error));
    $finish;
  end
endmodule
