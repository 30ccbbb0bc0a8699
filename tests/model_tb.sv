// model_tb: self-checking bench of the model; +test=gain|loop|offset_high|offset_chop|psrr|overload [+duty=D]

`timescale 1ns / 1ps

module model_tb;
`include "sisfeed_params.svh"
  localparam real PI = 3.141592653589793;
  localparam real CHOP_NS = 1953.125;
  localparam real DT_NS = 10.0;
  localparam real GAIN = RF / RIN;
  localparam real NOISE_GAIN = 1.0 + RF / RIN;

  real vdd, vss, vip, vin, outp, outn;
  logic clk;
  string test;
  real duty, f, amp, supply_amp, t;
  // the projections at f over [t0, t1): input, output, e
  real t0, t1, ci, si, co, so, ce, se;
  integer n;

  sisfeed #(.DT_NS(DT_NS), .NOISE(0.0)) dut (
      .VDD(vdd), .VSS(vss), .VIP(vip), .VIN(vin), .CLK(clk), .OUTP(outp), .OUTN(outn));

  task automatic check(input string what, input real got, input real expected, input real tolerance);
    if (!(got <= expected + tolerance && got >= expected - tolerance))
      $fatal(1, "%s: %g, expected %g +- %g", what, got, expected, tolerance);
    $display("%s = %g (expected %g +- %g)", what, got, expected, tolerance);
  endtask

  // complex products and quotients on (re, im) pairs
  task automatic cmul(input real ar, ai, br, bi, output real r, i);
    r = ar * br - ai * bi;
    i = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, ai, br, bi, output real r, i);
    real m;
    m = br * br + bi * bi;
    r = (ar * br + ai * bi) / m;
    i = (ai * br - ar * bi) / m;
  endtask

  // the model's own small-signal equations: (re, im) of (OUTP - OUTN)/(INP - INN) at f, CLK high
  task automatic equations(input real freq, output real re, output real im);
    real w, hr, hi, nr, ni, zr, zi, yr, yi, dr, di, tr, ti, ur, ui;
    w = 2.0 * PI * freq;
    // y1/e = g1 / (1/R1 + j w C1), then yk/e = (gtk + gbk y(k-1)/e) / (1/Rk + j w Ck)
    cdiv(G1_H, 0.0, 1.0 / R1_H, w * C1_H, hr, hi);
    cdiv(GT2 + GB2 * hr, GB2 * hi, 1.0 / R2, w * C2, hr, hi);
    cdiv(GT3 + GB3 * hr, GB3 * hi, 1.0 / R3, w * C3, hr, hi);
    cdiv(GT4 + GB4 * hr, GB4 * hi, 1.0 / R4, w * C4, hr, hi);
    // i5/e
    nr = GT5 + GB5 * hr;
    ni = GB5 * hi;
    // 1/Zd: the load a side, Rf parallel with RL + 1/(j w CL), two sides in series
    cdiv(1.0, 0.0, RL_ADC, -1.0 / (w * CL_ADC), yr, yi);
    yr = (yr + 1.0 / RF) / 2.0;
    yi = yi / 2.0;
    // vout [(1 + Ro/Zd)(1/R5 + j w C5) + 1/(G5 Zd)] = i5 - e/(2 Rf G5) - (1/R5 + j w C5) Ro e/(2 Rf)
    cmul(1.0 + RO5 * yr, RO5 * yi, 1.0 / R5, w * C5, tr, ti);
    dr = tr + yr / G5;
    di = ti + yi / G5;
    ur = nr - 1.0 / (2.0 * RF * G5) - RO5 / (2.0 * RF * R5);
    ui = ni - w * C5 * RO5 / (2.0 * RF);
    cdiv(ur, ui, dr, di, re, im);
  endtask

  function automatic real db(input real c, input real s);
    return 10.0 * $log10(c * c + s * s);
  endfunction

  // phase of (co, so) against (ci, si), degrees, in (-180, 180]
  function automatic real phase(input real c_out, input real s_out, input real c_in, input real s_in);
    real p;
    // a = c - j s for each projection
    p = ($atan2(-s_out, c_out) - $atan2(-s_in, c_in)) * 180.0 / PI;
    while (p > 180.0) p -= 360.0;
    while (p <= -180.0) p += 360.0;
    return p;
  endfunction

  initial begin
    if (!$value$plusargs("test=%s", test)) $fatal(1, "model_tb: needs +test=NAME");
    if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
    vdd = VDD0;
    vss = 0.0;
    f = 1e3;
    amp = 0.0;
    supply_amp = 0.0;
    clk = 1'b1;
    ci = 0.0; si = 0.0; co = 0.0; so = 0.0; ce = 0.0; se = 0.0;
    n = 0;
    t0 = 1e-3;
    t1 = 2e-3;
  end

  // the clock: 512 kHz at the duty asked for, or static high
  initial begin
    #1;
    if (test == "gain" || test == "offset_chop" || test == "overload")
      forever begin
        clk = 1'b1;
        #(duty * CHOP_NS);
        clk = 1'b0;
        #((1.0 - duty) * CHOP_NS);
      end
  end

  always #(DT_NS) begin
    t = $realtime * 1e-9;
    if (test == "overload") amp = (t < 300e-6) ? 0.15 : 0.02;
    vip = VDD0 / 2.0 + (test == "overload" ? amp / 2.0 : amp / 2.0 * $sin(2.0 * PI * f * t));
    vin = VDD0 / 2.0 - (test == "overload" ? amp / 2.0 : amp / 2.0 * $sin(2.0 * PI * f * t));
    vdd = VDD0 + supply_amp * $sin(2.0 * PI * f * t);
    if (outp != outp || outn != outn || outp > 1e3 || outp < -1e3 || outn > 1e3 || outn < -1e3)
      $fatal(1, "the model's output is not a number at %g s: %g %g", t, outp, outn);
    if (t >= t0 && t < t1) begin
      ci += (vip - vin) * $cos(2.0 * PI * f * t);
      si += (vip - vin) * $sin(2.0 * PI * f * t);
      co += (outp - outn) * $cos(2.0 * PI * f * t);
      so += (outp - outn) * $sin(2.0 * PI * f * t);
      ce += (test == "psrr" ? vdd - VDD0 : dut.e) * $cos(2.0 * PI * f * t);
      se += (test == "psrr" ? vdd - VDD0 : dut.e) * $sin(2.0 * PI * f * t);
      n += 1;
    end
  end

  // offset: the mean of OUTP - OUTN over [t0, t1)
  real sum_out;
  integer n_out;
  initial begin
    sum_out = 0.0;
    n_out = 0;
  end
  always #(DT_NS) if ($realtime * 1e-9 >= t0 && $realtime * 1e-9 < t1) begin
    sum_out += outp - outn;
    n_out += 1;
  end

  // overload: the chop-period means of the load's voltage
  real chop_sum, means[0:399], settle, final_value, lowest, highest, swing;
  integer chop_n, k, periods;
  initial begin
    chop_sum = 0.0;
    chop_n = 0;
    periods = 0;
  end

  initial begin
    real re, im, lg, expected, offset;
    #2;
    if (test == "gain") begin
      amp = 0.01;
      #(t1 * 1e9 + 100);
      check("closed-loop gain, dB", db(co, so) - db(ci, si), 20.0 * $log10(GAIN), 0.02);
      check("closed-loop phase, deg", $abs(phase(co, so, ci, si)), 180.0, 0.5);
    end else if (test == "loop") begin
      amp = 0.01;
      #(t1 * 1e9 + 100);
      equations(f, re, im);
      expected = 10.0 * $log10(re * re + im * im) + 20.0 * $log10(RIN / (RIN + RF));
      lg = db(co, so) - db(ce, se) + 20.0 * $log10(RIN / (RIN + RF));
      check("loop gain at 1 kHz, dB", lg, expected, 0.5);
    end else if (test == "offset_high") begin
      t0 = 1.5e-3;
      t1 = 2e-3;
      #(t1 * 1e9 + 100);
      offset = sum_out / n_out / NOISE_GAIN;
      check("input-referred offset, CLK high, uV", offset * 1e6, EOS1_H * 1e6, 0.02 * $abs(EOS1_H) * 1e6);
    end else if (test == "offset_chop") begin
      t0 = 1e-3;
      t1 = 1e-3 + 20 * CHOP_NS * 1e-9;
      #(t1 * 1e9 + 100);
      offset = sum_out / n_out / NOISE_GAIN;
      check("input-referred offset, chopping, uV", offset * 1e6, (duty * EOS1_H + (1.0 - duty) * EOS1_L) * 1e6, 0.2);
    end else if (test == "psrr") begin
      supply_amp = 0.01;
      #(t1 * 1e9 + 100);
      // ce, se hold the supply's projection here
      check("input-referred supply gain, dB", db(co, so) - db(ce, se) - 20.0 * $log10(NOISE_GAIN),
            20.0 * $log10(PS1_H), 20.0 * $log10(1.02));
    end else if (test == "overload") begin
      #(290e3);
      swing = outp - outn;
      check("output held at its swing, V", $abs(swing), VSW, 0.01 * VSW);
      #(10e3);
      // 300 us on: 307 chop periods to 900 us
      for (k = 0; k < 307; k++) begin
        chop_sum = 0.0;
        chop_n = 0;
        repeat (195) begin
          #(CHOP_NS / 195.0);
          chop_sum += dut.vload;
          chop_n += 1;
        end
        means[k] = chop_sum / chop_n;
      end
      // the final value: the mean of the last 100 us (51 periods)
      final_value = 0.0;
      lowest = 1e9;
      highest = -1e9;
      for (k = 256; k < 307; k++) begin
        final_value += means[k] / 51.0;
        if (means[k] < lowest) lowest = means[k];
        if (means[k] > highest) highest = means[k];
      end
      settle = 0.0;
      for (k = 0; k < 307; k++)
        if ($abs(means[k] - final_value) > 1e-4 * $abs(final_value)) settle = (k + 1) * CHOP_NS * 1e-3;
      check("final value, V", final_value, -0.02 * GAIN, 0.005 * 0.02 * GAIN);
      check("settling to 0.01 %, us", settle, 125.0, 75.0);
      check("peak-to-peak over the last 100 us, fraction of final", (highest - lowest) / $abs(final_value), 0.0, 1e-4);
    end else begin
      $fatal(1, "model_tb: no test %s", test);
    end
    $display("BENCH PASS %s", test);
    $finish;
  end
endmodule
