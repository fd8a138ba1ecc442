// real-number model of bluebiquad_cm: the input current into R1 || C1, then the two stages of the
// voltage-mode model, the second one's zp copy driving the next stage's input resistance

package bluebiquad_cm_model;
  import bluebiquad_model::*;

  typedef struct {
    real r;         // every filter resistor
    real c0_in;     // input node, bank at code 0 and at code 15, with its route load
    real c15_in;
    real c0_n1;
    real c15_n1;
    real r_source;  // mixer output resistance and capacitance across iin
    real c_source;
    real r_load;    // next stage's input resistance on iout
    conveyor_t u1;  // xp follower and zp copy into n1
    conveyor_t u2;  // xp follower on u1's bias lines, zp copy into iout
  } filter_cm_t;

  // Iout / Iin = Z_in(s) * stage_1(s) * Z_n1(s) * stage_2(s) * divider(s)
  function automatic complex_t response(filter_cm_t p, int code, real f);
    complex_t entry = node(p.r, 1.0 / p.r_source, bank(p.c0_in, p.c15_in, code) + p.c_source + p.u1.cy, f);
    complex_t first = times(stage(p.u1, p.r, f),
                            node(p.r, p.u1.gz, bank(p.c0_n1, p.c15_n1, code) + p.u1.cz + p.u2.cy, f));
    // the share of the z current that reaches the load past the copy's own admittance
    complex_t divider = scaled(node(p.r_load, p.u2.gz, p.u2.cz, f), 1.0 / p.r_load);
    return times(times(entry, first), times(stage(p.u2, p.r, f), divider));
  endfunction

  // f0 as in bluebiquad_model: the lag unwrapped in 2% steps up from 1 kHz, then bisected
  function automatic real f0(filter_cm_t p, int code);
    real low = 1.0e3;
    real high;
    real middle;
    real lag_low = 0.0;
    real lag_high;
    complex_t h_low = response(p, code, low);
    complex_t h_high;
    forever begin
      high = low * 1.02;
      h_high = response(p, code, high);
      lag_high = lag_low - angle(over(h_high, h_low));
      if (lag_high >= PI / 2.0) break;
      low = high;
      h_low = h_high;
      lag_low = lag_high;
      if (low > 1.0e9) begin
        $display("error: code %0d never lags 90 degrees below 1 GHz", code);
        $fatal(1);
      end
    end
    repeat (40) begin
      middle = $sqrt(low * high);
      h_high = response(p, code, middle);
      lag_high = lag_low - angle(over(h_high, h_low));
      if (lag_high < PI / 2.0) begin
        low = middle;
        h_low = h_high;
        lag_low = lag_high;
      end else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  function automatic real dc_gain_db(filter_cm_t p, int code);
    complex_t h = response(p, code, 1.0e3);
    return 10.0 * $log10(h.re * h.re + h.im * h.im);
  endfunction

  function automatic int production_search(filter_cm_t p, real target);
    int code = 0;
    int trial;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      if (f0(p, trial) > target) code = trial;
    end
    if (code < TOP_CODE && magnitude(f0(p, code + 1) - target) < magnitude(f0(p, code) - target)) code = code + 1;
    return code;
  endfunction

endpackage
