// runs the band-pass model on the parameters that the block benches measured, given as plusargs

module bluebiquad_bp_tb;
  import bluebiquad_model::*;
  import bluebiquad_bp_model::*;

  bandpass_t filter;
  real centre_hz;

  initial begin
    filter.r = plusarg("r");
    filter.rs = plusarg("rs");
    filter.c0_out = plusarg("c0_out");
    filter.c15_out = plusarg("c15_out");
    filter.c0_c5 = plusarg("c0_c5");
    filter.c15_c5 = plusarg("c15_c5");
    filter.lx = plusarg("u2_lx");
    filter.u1 = conveyor_plusargs("u1");
    filter.u2 = conveyor_plusargs("u2");

    for (int k = 0; k <= TOP_CODE; k++) begin
      centre_hz = centre(filter, k);
      $display("model code %2d: centre %.6f MHz, gain %.3f dB", k, centre_hz / 1.0e6, gain_db(filter, k, centre_hz));
    end
    $finish;
  end
endmodule
