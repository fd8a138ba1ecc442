// real-number model of bluebiquad: two lossy integrators, each a conveyor's stage current into the
// parallel R and C of its node, with every parameter measured by block benches at the same corner

package bluebiquad_model;

  localparam real PI = 3.14159265358979;
  localparam int TOP_CODE = 15;

  typedef struct {
    real re;
    real im;
  } complex_t;

  function automatic complex_t complex_of(real re, real im);
    complex_t z;
    z.re = re;
    z.im = im;
    return z;
  endfunction

  function automatic complex_t add(complex_t a, complex_t b);
    return complex_of(a.re + b.re, a.im + b.im);
  endfunction

  function automatic complex_t times(complex_t a, complex_t b);
    return complex_of(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
  endfunction

  function automatic complex_t over(complex_t a, complex_t b);
    real norm = b.re * b.re + b.im * b.im;
    return complex_of((a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm);
  endfunction

  function automatic complex_t scaled(complex_t a, real k);
    return complex_of(k * a.re, k * a.im);
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real angle(complex_t z);
    return $atan2(z.im, z.re);
  endfunction

  // one conveyor in its position, as the block benches measure it
  typedef struct {
    real alpha0;    // y to x voltage gain, signed
    real pole_hz;   // follower pole
    real rx;        // x output resistance
    real beta;      // x to z current gain, signed
    real cx;        // x-node capacitance that the z copy sees
    real gz;        // z output conductance
    real cz;        // z output capacitance
    real cy;        // y input capacitance
  } conveyor_t;

  typedef struct {
    real r;         // every resistor, x loads and nodes alike
    real c0_n1;     // node capacitors with the bank at code 0 and at code 15
    real c15_n1;
    real c0_out;    // out includes the adc load
    real c15_out;
    real cf_n1;     // the fine bit's own weight at each node
    real cf_out;
    conveyor_t u1;  // xp follower and zp copy into n1
    conveyor_t u2;  // inverting xn follower and zn copy into out
  } filter_t;

  // bank: C(k) = C0 + k Cu + f Cf, binary weights from the unit that the whole span measures, and
  // the fine bit f with the weight measured on its own
  function automatic real bank(real c0, real c15, int code, real cf = 0.0, bit fine = 1'b0);
    return c0 + code * (c15 - c0) / TOP_CODE + (fine ? cf : 0.0);
  endfunction

  // I_z / V_y = beta alpha(s) / (rx + Z_L(s)), alpha(s) = alpha0 / (1 + s / wp), Z_L = R || cx
  function automatic complex_t stage(conveyor_t u, real r, real f);
    complex_t alpha = over(complex_of(u.alpha0, 0.0), complex_of(1.0, f / u.pole_hz));
    complex_t load = over(complex_of(r, 0.0), complex_of(1.0, 2.0 * PI * f * r * u.cx));
    return scaled(over(alpha, add(complex_of(u.rx, 0.0), load)), u.beta);
  endfunction

  // Z_node = 1 / (1/R + gz + s C)
  function automatic complex_t node(real r, real g, real c, real f);
    return over(complex_of(1.0, 0.0), complex_of(1.0 / r + g, 2.0 * PI * f * c));
  endfunction

  function automatic complex_t response(filter_t p, int code, real f, bit fine = 1'b0);
    complex_t first = times(stage(p.u1, p.r, f),
                            node(p.r, p.u1.gz, bank(p.c0_n1, p.c15_n1, code, p.cf_n1, fine) + p.u1.cz + p.u2.cy, f));
    complex_t second = times(stage(p.u2, p.r, f),
                             node(p.r, p.u2.gz, bank(p.c0_out, p.c15_out, code, p.cf_out, fine) + p.u2.cz, f));
    return times(first, second);
  endfunction

  // a response at one code, as the 90-degree search probes it
  virtual class probe_t;
    // verilator lint_off UNUSEDSIGNAL
    pure virtual function complex_t at(real f);
    // verilator lint_on UNUSEDSIGNAL

    // where the phase has moved 90 degrees from its value at 1 kHz: the lag is unwrapped in 2% steps
    // up from there, then the step that passes 90 degrees is bisected
    function real quarter_lag();
      real low = 1.0e3;
      real high;
      real middle;
      real lag_low = 0.0;
      real lag_high;
      complex_t h_low = at(low);
      complex_t h_high;
      forever begin
        high = low * 1.02;
        h_high = at(high);
        lag_high = lag_low - angle(over(h_high, h_low));
        if (lag_high >= PI / 2.0) break;
        low = high;
        h_low = h_high;
        lag_low = lag_high;
        if (low > 1.0e9) begin
          $display("error: the response never lags 90 degrees below 1 GHz");
          $fatal(1);
        end
      end
      repeat (40) begin
        middle = $sqrt(low * high);
        h_high = at(middle);
        lag_high = lag_low - angle(over(h_high, h_low));
        if (lag_high < PI / 2.0) begin
          low = middle;
          h_low = h_high;
          lag_low = lag_high;
        end else high = middle;
      end
      return $sqrt(low * high);
    endfunction
  endclass

  // a filter over its codes, as the tester's search sees it
  virtual class codes_t;
    // verilator lint_off UNUSEDSIGNAL
    pure virtual function real f0_at(int code);
    // verilator lint_on UNUSEDSIGNAL

    // successive approximation from the msb over `bits` bits, then the nearer neighbour
    function int search(real target, int bits);
      int code = 0;
      int trial;
      int top = (1 << bits) - 1;
      for (int bit_index = bits - 1; bit_index >= 0; bit_index--) begin
        trial = code | (1 << bit_index);
        if (f0_at(trial) > target) code = trial;
      end
      if (code < top && magnitude(f0_at(code + 1) - target) < magnitude(f0_at(code) - target)) code = code + 1;
      return code;
    endfunction
  endclass

  class lowpass_probe extends probe_t;
    filter_t p;
    int code;
    bit fine;

    function new(filter_t filter, int trim_code, bit fine_bit);
      p = filter;
      code = trim_code;
      fine = fine_bit;
    endfunction

    virtual function complex_t at(real f);
      return response(p, code, f, fine);
    endfunction
  endclass

  // f0: the phase has moved 90 degrees from its DC value
  function automatic real f0(filter_t p, int code, bit fine = 1'b0);
    lowpass_probe probe = new(p, code, fine);
    return probe.quarter_lag();
  endfunction

  // f0 of a 5-bit code: the coarse code in its upper four bits, trimf in its lsb
  function automatic real f0_fine(filter_t p, int fine_code);
    return f0(p, fine_code >> 1, fine_code[0]);
  endfunction

  class lowpass_codes extends codes_t;
    filter_t p;
    bit five_bits;

    function new(filter_t filter, bit fine_code);
      p = filter;
      five_bits = fine_code;
    endfunction

    virtual function real f0_at(int code);
      return five_bits ? f0_fine(p, code) : f0(p, code);
    endfunction
  endclass

  // the tester's search over the 4-bit code
  function automatic int production_search(filter_t p, real target);
    lowpass_codes codes = new(p, 1'b0);
    return codes.search(target, 4);
  endfunction

  // the same search over 32 codes with the fine bit
  function automatic int production_search_fine(filter_t p, real target);
    lowpass_codes codes = new(p, 1'b1);
    return codes.search(target, 5);
  endfunction

  // plusargs of the block benches' parameters
  function automatic real plusarg(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("error: no +%s", name);
      $fatal(1);
    end
    return value;
  endfunction

  function automatic conveyor_t conveyor_plusargs(string position);
    conveyor_t u;
    u.alpha0 = plusarg({position, "_alpha0"});
    u.pole_hz = plusarg({position, "_pole_hz"});
    u.rx = plusarg({position, "_rx"});
    u.beta = plusarg({position, "_beta"});
    u.cx = plusarg({position, "_cx"});
    u.gz = plusarg({position, "_gz"});
    u.cz = plusarg({position, "_cz"});
    u.cy = plusarg({position, "_cy"});
    return u;
  endfunction

  // the same filter with every resistor scaled, for the untrimmed spread of the rc product
  function automatic filter_t with_resistors(filter_t p, real scale);
    filter_t q = p;
    q.r = p.r * scale;
    return q;
  endfunction

  // the resistor scale at which a code lands exactly on the target; f0 falls as the scale rises
  function automatic real scale_on_target(filter_t p, int code, real target);
    real low = 0.1;
    real high = 10.0;
    real middle;
    repeat (60) begin
      middle = $sqrt(low * high);
      if (f0(with_resistors(p, middle), code) > target) low = middle;
      else high = middle;
    end
    return $sqrt(low * high);
  endfunction

  // followers with unit gain, no pole and no output resistance
  function automatic filter_t ideal_followers(filter_t p);
    filter_t q = p;
    q.u1.alpha0 = p.u1.alpha0 < 0.0 ? -1.0 : 1.0;
    q.u2.alpha0 = p.u2.alpha0 < 0.0 ? -1.0 : 1.0;
    q.u1.pole_hz = 1.0e30;
    q.u2.pole_hz = 1.0e30;
    q.u1.rx = 0.0;
    q.u2.rx = 0.0;
    return q;
  endfunction

endpackage
