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

  class cm_probe extends probe_t;
    filter_cm_t p;
    int code;

    function new(filter_cm_t filter, int trim_code);
      p = filter;
      code = trim_code;
    endfunction

    virtual function complex_t at(real f);
      return response(p, code, f);
    endfunction
  endclass

  // f0: the phase has moved 90 degrees from its DC value
  function automatic real f0(filter_cm_t p, int code);
    cm_probe probe = new(p, code);
    return probe.quarter_lag();
  endfunction

  function automatic real dc_gain_db(filter_cm_t p, int code);
    complex_t h = response(p, code, 1.0e3);
    return 10.0 * $log10(h.re * h.re + h.im * h.im);
  endfunction

  class cm_codes extends codes_t;
    filter_cm_t p;

    function new(filter_cm_t filter);
      p = filter;
    endfunction

    virtual function real f0_at(int code);
      return f0(p, code);
    endfunction
  endclass

  function automatic int production_search(filter_cm_t p, real target);
    cm_codes codes = new(p);
    return codes.search(target, 4);
  endfunction

endpackage
