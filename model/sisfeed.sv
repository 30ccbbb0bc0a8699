// sisfeed: real-number, timed model; parameters of the corner in sisfeed_params.svh

`timescale 1ns / 1ps

module sisfeed #(
    parameter real DT_NS = 10.0,      // step, ns
    parameter real RIN_SCALE = 1.0,   // the input resistors over sisfeed_gain30's
    parameter integer SEED = 1,       // input noise
    parameter real NOISE = 1.0        // the input noise's scale: 0 leaves it out
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VIP,
    input  real  VIN,
    input  logic CLK,
    output real  OUTP,
    output real  OUTN
);
`include "sisfeed_params.svh"

  localparam real DT = DT_NS * 1e-9;
  // OUTP - OUTN = (ym + Ro5 vload/(2 RL) - Ro5 e/(2 Rf)) / load
  localparam real load = 1.0 + RO5 / (2.0 * RL_ADC) + RO5 / (2.0 * RF);
  // white input noise of density EN up to the step's Nyquist frequency
  localparam real SIGMA = NOISE * EN * 0.7071067811865476 / $sqrt(DT);

  real rin, e, inp, inn, vn;
  real y1, y2, y3, y4, ym, vout, vload;
  real g1, eos1, i1max, r1, c1, vk1, gk1, ps1;
  real i1, i2, i3, i4, i5, is;
  integer seed;

  function automatic real clamp(input real y, input real knee, input real g);
    if (y > knee) return g * (y - knee);
    if (y < -knee) return g * (y + knee);
    return 0.0;
  endfunction

  function automatic real pair(input real limit, input real g, input real x);
    return limit * $tanh(g * x / limit);
  endfunction

  function automatic real limited(input real y, input real bound);
    if (y > bound) return bound;
    if (y < -bound) return -bound;
    return y;
  endfunction

  initial begin
    rin = RIN * RIN_SCALE;
    seed = SEED;
    y1 = 0.0; y2 = 0.0; y3 = 0.0; y4 = 0.0; ym = 0.0; vout = 0.0; vload = 0.0; vn = 0.0;
    OUTP = VCM_OUT;
    OUTN = VCM_OUT;
  end

  always #(DT_NS) begin
    vn = SIGMA * $dist_normal(seed, 0, 1000000) / 1.0e6;
    // the network: the amplifier's inputs draw no current
    inn = ((VIP + vn) * RF + OUTP * rin) / (rin + RF);
    inp = (VIN * RF + OUTN * rin) / (rin + RF);
    e = inp - inn;
    if (CLK === 1'b1) begin
      g1 = G1_H; eos1 = EOS1_H; i1max = I1_MAX_H; r1 = R1_H; c1 = C1_H; vk1 = VK1_H; gk1 = GK1_H; ps1 = PS1_H;
    end else begin
      g1 = G1_L; eos1 = EOS1_L; i1max = I1_MAX_L; r1 = R1_L; c1 = C1_L; vk1 = VK1_L; gk1 = GK1_L; ps1 = PS1_L;
    end
    i1 = pair(i1max, g1, e + eos1 + ps1 * (VDD - VSS - VDD0));
    i2 = pair(IT2, GT2, e + EOS2) + pair(IB2, GB2, y1);
    i3 = pair(IT3, GT3, e + EOS3) + pair(IB3, GB3, y2);
    i4 = pair(IT4, GT4, e + EOS4) + pair(IB4, GB4, y3);
    i5 = pair(IT5, GT5, e + EOS5) + pair(IB5, GB5, y4);
    y1 += DT / c1 * (i1 - y1 / r1 - clamp(y1, vk1, gk1));
    y2 += DT / C2 * (i2 - y2 / R2 - clamp(y2, VK2, GK2));
    y3 += DT / C3 * (i3 - y3 / R3 - clamp(y3, VK3, GK3));
    y4 += DT / C4 * (i4 - y4 / R4 - clamp(y4, VK4, GK4));
    // the output: ym behind Ro5 into the load (the network's Rf to INN/INP, RL_ADC + CL_ADC a side);
    // at the swing the Miller stage saturates with its output
    // the load's current a side: RL_ADC + CL_ADC, and Rf to INN/INP
    is = (vout - vload) / (2.0 * RL_ADC) + (vout + e) / (2.0 * RF);
    ym += DT / C5 * (i5 - ym / R5 - is / G5);
    vout = (ym + RO5 * vload / (2.0 * RL_ADC) - RO5 * e / (2.0 * RF)) / load;
    if (vout > VSW || vout < -VSW) begin
      vout = limited(vout, VSW);
      ym = vout * load - RO5 * vload / (2.0 * RL_ADC) + RO5 * e / (2.0 * RF);
    end
    vload += DT / (RL_ADC * CL_ADC) * (vout - vload);
    OUTP = VSS + VCM_OUT + vout / 2.0;
    OUTN = VSS + VCM_OUT - vout / 2.0;
  end

endmodule
