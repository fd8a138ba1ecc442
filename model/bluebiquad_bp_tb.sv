// runs the band-pass model on the parameters that the block benches measured, given as plusargs

module bluebiquad_bp_tb;
  import bluebiquad_model::*;
  import bluebiquad_bp_model::*;

  bandpass_t filter;
  real centre_hz;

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
    filter.rs = argument("rs");
    filter.c0_out = argument("c0_out");
    filter.c15_out = argument("c15_out");
    filter.c0_c5 = argument("c0_c5");
    filter.c15_c5 = argument("c15_c5");
    filter.lx = argument("u2_lx");
    filter.u1 = conveyor("u1");
    filter.u2 = conveyor("u2");

    for (int k = 0; k <= TOP_CODE; k++) begin
      centre_hz = centre(filter, k);
      $display("model code %2d: centre %.6f MHz, gain %.3f dB", k, centre_hz / 1.0e6, gain_db(filter, k, centre_hz));
    end
    $finish;
  end
endmodule
