// runs the current-mode model on the parameters that the block benches measured, given as plusargs

module bluebiquad_cm_tb;
  import bluebiquad_model::conveyor_t;
  import bluebiquad_model::TOP_CODE;
  import bluebiquad_cm_model::*;

  localparam real TARGET_HZ = 1.0e6;

  filter_cm_t filter;
  int code;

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
    filter.c0_in = argument("c0_in");
    filter.c15_in = argument("c15_in");
    filter.c0_n1 = argument("c0_n1");
    filter.c15_n1 = argument("c15_n1");
    filter.r_source = argument("r_source");
    filter.c_source = argument("c_source");
    filter.r_load = argument("r_load");
    filter.u1 = conveyor("u1");
    filter.u2 = conveyor("u2");

    for (int k = 0; k <= TOP_CODE; k++) $display("model code %2d: f0 %.6f MHz", k, f0(filter, k) / 1.0e6);
    code = production_search(filter, TARGET_HZ);
    $display("model search chose code %0d: f0 %.6f MHz", code, f0(filter, code) / 1.0e6);
    $display("model dc gain %.4f dB", dc_gain_db(filter, code));
    $finish;
  end
endmodule
