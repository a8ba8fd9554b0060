`timescale 1ns / 1ps

// front end: core node vb (= vg), sample-and-hold, schmitt comparator. The
// defaults are the typical corner's; benches/model.py overrides them by
// defparam from block simulations of its own corner
module spelter_front_model (
  input  logic reset,
  input  logic sample,
  input  logic clear,
  input  logic tsel_q,
  input  real  temp_c,
  input  real  vdd,
  output logic cmp,
  output real  vb,
  output real  vh,
  output real  idd,
  output real  trip_c
);

  // laws are taken about this temperature
  parameter real temp0_c = 86.6;

  // left stack, M3 over M5: vb = v0 + 2 n vt ln(i / i_ref); with k = 12 only
  // a quarter of M5 conducts, so the offset is taken for each k
  parameter real n_0      = 1.58024;
  parameter real n_1      = 0.000546063;
  parameter real v0_k3_0  = 0.469701;
  parameter real v0_k3_1  = -0.00352105;
  parameter real v0_k12_0 = 0.544761;
  parameter real v0_k12_1 = -0.00296673;

  // M7, linear: beta7 (vg - vth7 - n7 vd / 2) vd in strong inversion; with
  // k = 12 its second segment doubles its length
  parameter real vth7_0        = 0.48706;
  parameter real kappa7        = 0.000798681;
  parameter real beta7_k3_0    = 8.56728e-06;
  parameter real beta7_k3_exp  = -1.07611;
  parameter real beta7_k12_0   = 4.31376e-06;
  parameter real beta7_k12_exp = -1.84097;
  parameter real n7_k3         = 1.30844;
  parameter real n7_k12        = 1.32504;

  // drain of M7 under M6, k times M5: vd = nd vt ln(k)
  parameter real nd_k3_0  = 1.13708;
  parameter real nd_k3_1  = 0.000506492;
  parameter real nd_k12_0 = 1.12988;
  parameter real nd_k12_1 = -0.000401531;

  // node VB/VG as its slow collapse sees it, for each k; share of VB - VH that
  // VB gives the hold capacitor as SAMPLE closes; VH less VB as it opens
  parameter real c_vb_k3    = 1.57997e-12;
  parameter real c_vb_k12   = 1.23435e-12;
  parameter real hold_share = 0.0399994;
  parameter real v_pedestal = -0.00606109;
  parameter real i_reset_0  = 2.16323e-07;
  parameter real i_reset_1  = -4.2704e-11;

  // comparator: cmp rises as vh falls below v_fall, falls above v_rise
  parameter real v_rise_0   = 0.520055;
  parameter real v_rise_1   = -0.000777567;
  parameter real v_fall_0   = 0.472998;
  parameter real v_fall_1   = -0.000885059;
  parameter real i_cmp_on_0 = 6.71735e-08;
  parameter real i_cmp_on_1 = -1.62708e-11;
  parameter real i_cmp_off  = 2.05429e-10;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE    = 1.602176634e-19;
  localparam real KELVIN    = 273.15;
  localparam real I_REF     = 10e-9;
  localparam real STEP_NS   = 250.0;
  // time from the end of RESET to the end of SAMPLE, seven clock cycles
  localparam real AVAILABLE = 7.0 / 32768.0;
  localparam real PI        = 3.141592653589793;
  localparam real LN3       = 1.0986122886681098;
  localparam real LN12      = 2.4849066497880004;

  // temperature laws

  function automatic real thermal_voltage(input real t);
    return BOLTZMANN * (t + KELVIN) / CHARGE;
  endfunction

  function automatic real line(input real a0, input real a1, input real t);
    return a0 + a1 * (t - temp0_c);
  endfunction

  function automatic real n_at(input real t);
    return line(n_0, n_1, t);
  endfunction

  function automatic real v0_at(input real t, input logic k12);
    return k12 ? line(v0_k12_0, v0_k12_1, t) : line(v0_k3_0, v0_k3_1, t);
  endfunction

  function automatic real vth7_at(input real t);
    return vth7_0 - kappa7 * (t - temp0_c);
  endfunction

  function automatic real beta7_at(input real t, input logic k12);
    return k12 ? beta7_k12_0 * ((t + KELVIN) / (temp0_c + KELVIN)) ** beta7_k12_exp
               : beta7_k3_0 * ((t + KELVIN) / (temp0_c + KELVIN)) ** beta7_k3_exp;
  endfunction

  function automatic real n7_at(input real t, input logic k12);
    return k12 ? n7_k12 : n7_k3;
  endfunction

  function automatic real vd(input real t, input logic k12);
    return k12 ? line(nd_k12_0, nd_k12_1, t) * thermal_voltage(t) * LN12
               : line(nd_k3_0, nd_k3_1, t) * thermal_voltage(t) * LN3;
  endfunction

  // core equations

  function automatic real softplus(input real x);
    return x > 40.0 ? x : $ln(1.0 + $exp(x));
  endfunction

  function automatic real sigmoid(input real x);
    return 1.0 / (1.0 + $exp(-x));
  endfunction

  function automatic real stack_current(input real v, input real t, input logic k12);
    return I_REF * $exp((v - v0_at(t, k12)) / (2.0 * n_at(t) * thermal_voltage(t)));
  endfunction

  function automatic real stack_voltage(input real i, input real t, input logic k12);
    return v0_at(t, k12) + 2.0 * n_at(t) * thermal_voltage(t) * $ln(i / I_REF);
  endfunction

  // ekv, source at vss: 2 n7 beta7 vt^2 (F(forward)^2 - F(reverse)^2)
  function automatic real i7_at(input real v, input real drain, input real t,
                                input logic k12);
    real vt, n7, overdrive, forward, reverse;
    vt = thermal_voltage(t);
    n7 = n7_at(t, k12);
    overdrive = v - vth7_at(t);
    forward = softplus(overdrive / (2.0 * n7 * vt));
    reverse = softplus((overdrive - n7 * drain) / (2.0 * n7 * vt));
    return 2.0 * n7 * beta7_at(t, k12) * vt * vt * (forward * forward - reverse * reverse);
  endfunction

  function automatic real i7(input real v, input real t, input logic k12);
    return i7_at(v, vd(t, k12), t, k12);
  endfunction

  // d i7 / d vd
  function automatic real i7_drain_slope(input real v, input real drain, input real t,
                                         input logic k12);
    real vt, n7, x_reverse;
    vt = thermal_voltage(t);
    n7 = n7_at(t, k12);
    x_reverse = (v - vth7_at(t) - n7 * drain) / (2.0 * n7 * vt);
    return 2.0 * n7 * beta7_at(t, k12) * vt * softplus(x_reverse) * sigmoid(x_reverse);
  endfunction

  // in reset the pull-up feeds the stack too, so M5 carries more than M6's
  // share and M6's source rises: vd = nd vt ln(k i_stack / i7), solved for i7
  // by newton on its log
  function automatic real i7_reset(input real v, input real t, input logic k12);
    real vt, k, nd, top, x, drain, i, change;
    int j;
    logic done;
    vt = thermal_voltage(t);
    k = k12 ? 12.0 : 3.0;
    nd = vd(t, k12) / (vt * (k12 ? LN12 : LN3));
    top = $ln(k * stack_current(v, t, k12));
    i = i7(v, t, k12);
    x = $ln(i > 1e-30 ? i : 1e-30);
    done = 1'b0;
    for (j = 0; j < 30 && !done; j++) begin
      if (x > top - 1e-9) x = top - 1e-9;
      drain = nd * vt * (top - x);
      i = i7_at(v, drain, t, k12);
      if (i < 1e-30) i = 1e-30;
      change = -(x - $ln(i)) / (1.0 + i7_drain_slope(v, drain, t, k12) * nd * vt / i);
      x = x + change;
      done = change < 1e-10 && change > -1e-10;
    end
    if (x > top - 1e-9) x = top - 1e-9;
    return $exp(x);
  endfunction

  // current into the node: the mirror's copy of M7 less the stack, and the
  // pull-up in reset
  function automatic real drive(input real v, input real t, input logic k12,
                                input logic pull);
    if (pull) return i7_reset(v, t, k12) - stack_current(v, t, k12) + line(i_reset_0, i_reset_1, t);
    return i7(v, t, k12) - stack_current(v, t, k12);
  endfunction

  // the stack voltage for the current M7 passes at gate voltage v
  function automatic real loop_voltage(input real v, input real t, input logic k12);
    real i;
    i = i7(v, t, k12);
    return stack_voltage(i > 1e-30 ? i : 1e-30, t, k12);
  endfunction

  // the gate voltage of the largest loop_voltage(v) - v: grid, then golden section
  function automatic real fold_voltage(input real t, input logic k12);
    real a, b, c, d, best, trial, ratio;
    int j;
    a = 0.2;
    best = loop_voltage(a, t, k12) - a;
    for (j = 1; j <= 200; j++) begin
      trial = loop_voltage(0.2 + 0.005 * j, t, k12) - (0.2 + 0.005 * j);
      if (trial > best) begin
        best = trial;
        a = 0.2 + 0.005 * j;
      end
    end
    b = a + 0.005;
    a = a - 0.005;
    ratio = 0.6180339887498949;
    for (j = 0; j < 50; j++) begin
      c = b - ratio * (b - a);
      d = a + ratio * (b - a);
      if (loop_voltage(c, t, k12) - c > loop_voltage(d, t, k12) - d) b = d;
      else a = c;
    end
    return 0.5 * (a + b);
  endfunction

  // the on-state exists while the gap is positive and vanishes (the fold)
  // where it reaches zero
  function automatic real gap(input real t, input logic k12);
    real v_star;
    v_star = fold_voltage(t, k12);
    return loop_voltage(v_star, t, k12) - v_star;
  endfunction

  function automatic real fold(input logic k12);
    real lo, hi, middle;
    lo = temp0_c - 70.0;
    hi = temp0_c + 70.0;
    if (gap(lo, k12) <= 0.0 || gap(hi, k12) >= 0.0) return -999.0;
    while (hi - lo > 1e-3) begin
      middle = 0.5 * (lo + hi);
      if (gap(middle, k12) > 0.0) lo = middle;
      else hi = middle;
    end
    return 0.5 * (lo + hi);
  endfunction

  // saddle-node normal form: the collapse takes pi tau* sqrt(2 / eps), with
  // tau* = c_vb 2 n vt / i*; the trip sits eps 2 n vt / |d gap / dT| above the fold
  function automatic real period_term(input real t, input logic k12);
    real v_star, tau, eps, slope;
    v_star = fold_voltage(t, k12);
    tau = (k12 ? c_vb_k12 : c_vb_k3) * 2.0 * n_at(t) * thermal_voltage(t)
          / i7(v_star, t, k12);
    eps = 2.0 * (PI * tau / AVAILABLE) ** 2;
    slope = gap(t + 0.5, k12) - gap(t - 0.5, k12);
    return eps * 2.0 * n_at(t) * thermal_voltage(t) / -slope;
  endfunction

  // one backward-euler step of c dv/dt = drive(v), solved by newton: in
  // reset the node's own time constant is far below the step
  function automatic real node_step(input real v_old, input real dt, input real c,
                                    input real t, input logic k12, input logic pull);
    real v, now, slope, residual, change;
    int j;
    logic done;
    v = v_old;
    done = 1'b0;
    for (j = 0; j < 20 && !done; j++) begin
      now = drive(v, t, k12, pull);
      slope = (drive(v + 1e-6, t, k12, pull) - now) / 1e-6;
      residual = c * (v - v_old) / dt - now;
      change = -residual / (c / dt - slope);
      if (change > 0.1) change = 0.1;
      if (change < -0.1) change = -0.1;
      v = v + change;
      done = change < 1e-7 && change > -1e-7;
    end
    return v;
  endfunction

  real trip_k3, trip_k12;
  real held, c_vb, c_node;
  logic was_sampling;

  // no fold within 70 C of temp0_c reads -999
  initial begin
    trip_k3 = fold(1'b0);
    if (trip_k3 > -999.0) trip_k3 = trip_k3 + period_term(trip_k3, 1'b0);
    trip_k12 = fold(1'b1);
    if (trip_k12 > -999.0) trip_k12 = trip_k12 + period_term(trip_k12, 1'b1);
    // cold start, as the transistors' probe: vb on, vh at mid-supply, cmp low
    vb = 1.0;
    held = 0.9;
    vh = held;
    cmp = 1'b0;
    was_sampling = 1'b0;
    idd = 0.0;
  end

  assign trip_c = tsel_q ? trip_k12 : trip_k3;

  // the node steps only while the strobes and tsel_q are known. An unknown
  // one (the sequencer before its first rst_n, or an unknown TSEL) picks no
  // k and no switch state: vb, the held voltage and idd keep their values
  // and cmp is unknown until the next known step
  always #(STEP_NS) if ((^{reset, sample, clear, tsel_q}) === 1'bx) cmp = 1'bx;
  else begin
    c_vb = tsel_q ? c_vb_k12 : c_vb_k3;

    // charge sharing as sample closes, pedestal as it opens
    if (sample && !was_sampling) vb = vb - hold_share * (vb - held);
    if (was_sampling && !sample) held = vb + v_pedestal;
    c_node = sample ? c_vb / (1.0 - hold_share) : c_vb;
    vb = node_step(vb, STEP_NS * 1e-9, c_node, temp_c, tsel_q, reset);
    if (vb > vdd) vb = vdd;
    if (sample) held = vb;
    else if (clear) held = 0.0;
    was_sampling = sample;
    vh = held;

    if (vh < line(v_fall_0, v_fall_1, temp_c)) cmp = 1'b1;
    else if (vh > line(v_rise_0, v_rise_1, temp_c)) cmp = 1'b0;

    // mirror M1 copies the right branch; the pull-up adds to it in reset
    idd = (reset ? 2.0 * i7_reset(vb, temp_c, tsel_q) + line(i_reset_0, i_reset_1, temp_c)
                 : 2.0 * i7(vb, temp_c, tsel_q))
          + (cmp ? i_cmp_off : line(i_cmp_on_0, i_cmp_on_1, temp_c));
  end

endmodule


// the ip at its pins, with rtl/seq.sv as the sequencer
module spelter_trip_model (
  input  logic CLK,
  input  logic RST_N,
  input  logic TSEL,
  output logic OVT,
  output logic VALID,
  input  real  temp_c,
  input  real  vdd,
  output real  trip_c,
  output real  idd
);

  // sequencer, clock and pin buffers
  parameter real i_logic = 7.297e-09;

  logic cmp, reset, sample, clear, tsel_q;
  real vb, vh, idd_front;

  seq sequencer (
    .clk(CLK), .rst_n(RST_N), .tsel(TSEL), .cmp(cmp),
    .reset(reset), .sample(sample), .clear(clear), .tsel_q(tsel_q),
    .ovt(OVT), .valid(VALID)
  );

  spelter_front_model front (
    .reset(reset), .sample(sample), .clear(clear), .tsel_q(tsel_q),
    .temp_c(temp_c), .vdd(vdd),
    .cmp(cmp), .vb(vb), .vh(vh), .idd(idd_front), .trip_c(trip_c)
  );

  assign idd = idd_front + i_logic;

endmodule
