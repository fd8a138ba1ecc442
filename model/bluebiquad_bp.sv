// real-number model of bluebiquad_bp: u1 buffers the input into n1, and u2's inverting follower drives
// rs and c5, whose current its zn copy puts into the parallel R and C of out

package bluebiquad_bp_model;
  import bluebiquad_model::*;

  typedef struct {
    real r;         // every 20 kohm resistor
    real rs;        // series resistor of c5, 0.6 r from four of them
    real c0_out;    // out with the adc load, code 0 and code 15
    real c15_out;
    real c0_c5;
    real c15_c5;
    real lx;        // u2's output inductance, as its loop gain falls
    conveyor_t u1;  // xp follower and zp copy into n1
    conveyor_t u2;  // inverting xn follower and zn copy into out
  } bandpass_t;

  // I_z / V_y = beta alpha(s) / (rx + s lx + Z_L(s)), Z_L = (rs + 1/(s c5)) || cx
  function automatic complex_t band_stage(conveyor_t u, real lx, real rs, real c5, real f);
    real w = 2.0 * PI * f;
    complex_t alpha = over(complex_of(u.alpha0, 0.0), complex_of(1.0, f / u.pole_hz));
    complex_t branch = complex_of(rs, -1.0 / (w * c5));
    complex_t load = over(complex_of(1.0, 0.0), add(over(complex_of(1.0, 0.0), branch), complex_of(0.0, w * u.cx)));
    return scaled(over(alpha, add(complex_of(u.rx, w * lx), load)), u.beta);
  endfunction

  function automatic complex_t band_response(bandpass_t p, int code, real f);
    // n1 holds only u1's z and u2's y
    complex_t first = times(stage(p.u1, p.r, f), node(p.r, p.u1.gz, p.u1.cz + p.u2.cy, f));
    complex_t second = times(band_stage(p.u2, p.lx, p.rs, bank(p.c0_c5, p.c15_c5, code), f),
                             node(p.r, p.u2.gz, bank(p.c0_out, p.c15_out, code) + p.u2.cz, f));
    return times(first, second);
  endfunction

  class bandpass_probe extends probe_t;
    bandpass_t p;
    int code;

    function new(bandpass_t filter, int trim_code);
      p = filter;
      code = trim_code;
    endfunction

    virtual function complex_t at(real f);
      return band_response(p, code, f);
    endfunction
  endclass

  // centre: the phase has moved 90 degrees from the rising slope's. At 1 kHz the response is that slope
  // to within a fraction of a degree, since the model leaves out c5's dc leak
  function automatic real centre(bandpass_t p, int code);
    bandpass_probe probe = new(p, code);
    return probe.quarter_lag();
  endfunction

  function automatic real gain_db(bandpass_t p, int code, real f);
    complex_t h = band_response(p, code, f);
    return 10.0 * $log10(h.re * h.re + h.im * h.im);
  endfunction

endpackage
