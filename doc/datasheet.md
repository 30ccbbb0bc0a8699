# sisfeed datasheet

Chopper-stabilised, fully differential instrumentation amplifier, IHP SG13G2 (sg13_hv MOS).
Inverting gain of 30 dB, input noise under 15 nV/rtHz from 1 Hz to 1 kHz, residual offset under
25 uV; drives a fully differential delta-sigma ADC through its anti-alias filter.

## Block diagram

```
 VIP -Rin-+-- e = INP-INN ------------------------------------------------------------------+
          | through inputs                                                                  |
          v               v                  v                  v                  v        |
   [I1 chopped FC]  [S2]->[I2 gm-C]    [S3]->[I3 gm-C]    [S4]->[I4 gm-C]    [S5]->[I5 class-AB]-+- OUTP/OUTN -500R-20nF
     y1 on C1 -----> b    y2 on C2 ---> b    y3 on C3 ---> b    y4 on C4 ---> b   Miller Cm        |
                   bypass inputs (tails It/8 to It/16)                                             |
 VIN -Rin-+<---------------------------------------------------- Rf 2 kOhm, at the outputs ------+
   A(s) = (w5/s) [1 + (w4/s) [1 + (w3/s) [1 + (w2/s) (1 + w1/s)]]]
   Rin 63.2 Ohm, Rf 2 kOhm (sisfeed_gain30): OUTP - OUTN = -(Rf/Rin) (VIP - VIN)
```

Five integrators cascade for loop gain in band and are bypassed one by one towards unity gain
(nested feedforward). Each summer's bypass pair has the smaller tail, so a saturated slower
integrator shifts the error by a few mV only and the fast path stays alive through overload.
I1 is chopped at 512 kHz; a bias cell (beta multiplier with start-up) makes every tail current
and the internal common mode VCM.

## Pins

| pin | direction | |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | 0 V |
| VIP, VIN | input | differential input, through the on-chip 63.2 Ohm input resistors |
| CLK | input | chopper clock, 0/VDD |
| OUTP, OUTN | output | differential output; the feedback resistors are taken here |

## Operating conditions

| | min | typ | max | unit | |
|---|---|---|---|---|---|
| supply VDD | 3.0 | 3.3 | 3.6 | V | |
| temperature | -40 | 27 | 85 | C | |
| input common mode | 1.0 | VDD/2 | VDD - 1.2 | V | design target of the PMOS input pair; the benches run at VDD/2 only |
| CLK frequency | | 512 | | kHz | |
| CLK edges | | 5 | | ns | benches: 5 ns edges through 1 kOhm |
| CLK duty cycle | 49.92 | 50 | 50.08 | % | residual offset (2D - 1) Vos1 with Vos1 3 mV at 3 sigma: 5 uV of the 25 (doc/design.md, Chopper clock) |
| load, each output | | 500 Ohm + 20 nF | | | the ADC's anti-alias filter, to VSS |

## Results

Every figure holds at every corner unless the row says otherwise: tt (3.3 V, 27 C), ss_cold
(3.0 V, -40 C), ss_hot (3.0 V, 85 C), ff_hot (3.6 V, 85 C). Columns:
- sch: every block from its schematic; the clean-clone CI sign-off run of commit facdd5b, before
  sisfeed_in was drawn and before S2's current balance (doc/failures.md);
- ext: sisfeed_in from its drawn layout's extraction, the other blocks from their schematics;
  the clean-clone CI sign-off run of commit 1491abc (`.ci/run`; the CI run of 60a52c1, the same
  netlists, gave the same figures);
- model: the SystemVerilog model (model/sisfeed.sv) with the parameters of the same corner, in the
  same run (benches model and thd).

| row | limit | tt sch / ext | ss_cold sch / ext | ss_hot sch / ext | ff_hot sch / ext |
|---|---|---|---|---|---|
| gain, 1 kHz, chopping, dB | 29.9 to 30.1 | 30.012 / 30.012 | 30.012 / 30.012 | 30.012 / 30.012 | 30.012 / 30.012 |
| loop gain at 1 kHz, dB | at least 110 | 164.6 / 164.6 | 149.1 / 149.1 | 156.9 / 156.9 | 169.5 / 169.5 |
| phase margin at 30 dB, deg | at least 45 | 67.2 / 67.2 | 58.8 / 58.8 | 64.0 / 64.0 | 76.2 / 76.2 |
| phase margin at 0 dB, deg | at least 45 | 78.2 / 78.0 | 80.7 / 80.6 | 77.5 / 77.3 | 66.4 / 65.9 |
| input noise, nV/rtHz (estimate from .noise) | at most 15 | 9.98 / 9.99 | 12.71 / 12.73 | 13.67 / 13.68 | 7.66 / 7.67 |
| offset, uV, mean +- 3 sigma of 10 samples | within +-25 | -3.11 to 3.51 / -15.33 to 12.72 | -3.38 to 3.90 / -19.27 to 17.24 (a) | -3.29 to 3.65 / -17.87 to 15.48 | -4.93 to 5.37 / -13.50 to 10.09 |
| supply rejection, 1 kHz, worst of 10 samples, dB | at least 90 | 116.1 / 116.8 | 113.2 / 110.6 (a) | 114.2 / 114.9 | 115.5 / 114.8 |
| overload recovery, us | at most 200 | 108.98 / 108.98 | 116.80 / 114.84 | 112.89 / 112.89 | 108.98 / 108.98 |
| start-up, 1 us ramp, us | at most 200 | 6.91 / 6.91 | 8.86 / 8.86 | 6.90 / 6.90 | 4.96 / 4.96 |
| start-up, 1 ms ramp, us after the ramp | at most 200 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| CMFB phase margin, deg | at least 45 | 67.2 / 65.9 | 70.8 / 69.7 | 69.2 / 68.1 | 61.3 / 61.5 |
| power, no input, mW | at most 4, tt | 2.545 / 2.561 | | | |
| supply ripple at y1, 10 MHz, uV (stretch; sisfeed_in alone) | at most 100 | 0.04 / 0.95 | - / 0.82 | - / 0.68 | - / 0.61 |

(a) ss_cold sample 8 failed the benches' operating-point health bound on the bias currents (a
sink 5.05 % off its reference, of +-5 %); its own figures, 8.43 uV and 114.6 dB, are counted
here. Both rows stand open in signoff/pending.

The model against the transistors, and the row on the model:

| | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| loop gain at 1 kHz, model, dB | | 166.69 | 149.25 | 157.75 | 172.11 |
| loop gain at 1 kHz, transistors, dB | | 164.55 | 149.08 | 156.91 | 169.49 |
| model less transistors, dB | -3 to 3 | 2.13 | 0.17 | 0.83 | 2.62 |
| THD, 18 dB, 50 Hz, 200 mVp, dB (stretch) | at most -105 | -219.8 | -225.2 | -224.5 | -223.6 |
| bandwidths f1 / f2 / f3 / f4 kHz, f5 MHz | rising | 11.7 / 21.9 / 43.1 / 68.6, 6.28 | 7.6 / 15.1 / 29.4 / 46.8, 3.37 | 9.9 / 17.6 / 34.5 / 55.0, 4.57 | 18.7 / 34.2 / 68.7 / 109.5, 13.2 |

The model's THD is that of what it models (the summers' tanh, the clamps, the output swing), its
input noise left out; it carries no crossover distortion of the class-AB output and no voltage
coefficient of the resistors, so it is a lower bound of the circuit's.

Common-mode rejection at 1 kHz, input-referred (the closed-loop gain over the differential
output per volt of input common mode), chopper frozen, worse of CLK high and low, 10 mismatch
samples at tt (`make cmrr` in the work tree before S2's current balance, extracted sisfeed_in):
77.2 to 107.8 dB over the 8 samples inside the benches' operating-point health bounds; sample 3
parked y1 at -0.63 V (bound +-0.6 V) and sample 6 y2's common mode at -50.5 mV (bound +-50 mV,
the fault that S2's current balance mends), their own figures 80.6 and 86.7 dB. Not rerun on the
present netlists.

## Curves

Loop gain and phase at 30 dB and 0 dB (tt, CLK high):

![loop gain](datasheet_loop.png)

Input noise density, an estimate from .noise with the chopper frozen: I1's chopped devices at
their density near 512 kHz, every other device at its own frequency (tt, CLK high):

![noise](datasheet_noise.png)

Overload recovery: 150 mV held, then 20 mV; the load capacitors' differential voltage and its
chop-period mean (tt):

![overload](datasheet_overload.png)

Residual offset of each mismatch sample, chopping, mean of 20 chop periods after 100 us:

![offset](datasheet_offset.png)

sisfeed_in drawn in Magic (211 x 382 um; zero DRC errors in the kit's KLayout deck, LVS match,
in the same CI run):

![sisfeed_in layout](sisfeed_in_layout.png)

The curves are drawn by scripts/plots (`make plots`) from the folders of the ext run (1491abc); the layout
picture by layout/png.py from the GDS.

## Model

model/sisfeed.sv is a real-number, timed model for chip simulation, with the IP's ports (VDD,
VSS, VIP, VIN, OUTP, OUTN real; CLK logic). Per step (10 ns) it computes e from VIP - VIN and
the outputs through Rin and Rf, then each stage's state equation:

    C1 dy1/dt = I1max tanh(g1 (e + eos1 + ps1 dVDD) / I1max) - y1/R1 - clamp1(y1)    (CLK's state)
    Ck dyk/dt = Itk tanh(gtk (e + eosk)/Itk) + Ibk tanh(gbk y(k-1)/Ibk) - yk/Rk - clampk(yk)
    C5 dym/dt = It5 tanh(gt5 (e + eos5)/It5) + Ib5 tanh(gb5 y4/Ib5) - ym/R5
    OUTP - OUTN = ym less Ro5 times the load current, within +-VSW

with the specification's load inside (500 Ohm + 20 nF a side, Rf to the inputs) and white input
noise of the noise bench's density (seeded). Its parameters come from block runs of the same
corner (model/blocks/, model/extract.py): I1 with C1 and S2's bypass pair as load; I2 to I4
each loaded by the next summer; S5 into I5 with its load; the gain network. Each block run
starts beside the whole amplifier's Newton-converged operating point and converges by Newton.

Covered: loop gain, closed-loop gain and sign, I1's raw offset in each CLK state and the
residual that chopping leaves ((2D - 1) of it at duty D), the later stages' offsets divided by
the gain before them, supply gain through I1, white input noise, the summers' tail limits, the
integrators' clamps and the output swing (overload recovery). Not covered: the choppers' charge
injection and overlap (the transistor offset row carries them), 1/f noise, the output stage's
crossover distortion and the resistors' voltage coefficient, so the model's THD is the figure of
its tanh summers and clamps alone, and the supply path through anything but I1.

tests/model_tb.sv checks the model (`make test`, in CI) with a parameter set of its own
(tests/cases/model/sisfeed_params.svh): closed-loop gain and sign, loop gain at 1 kHz against the
model's own small-signal equations, offset with CLK static and chopping at three duty cycles,
supply rejection, and overload recovery.

## Porting note

From the 5 V, 0.6 um original (A. Thomsen, D. Kasha, W. Lee, "A Five Stage Chopper Stabilized
Instrumentation Amplifier Using Feedforward Compensation", Symposium on VLSI Circuits 1998;
sections "Amplifier Architecture" and "Summary of Results") to 3.0-3.6 V SG13G2:

| | original | sisfeed (model bench of the CI run of 1491abc, tt) |
|---|---|---|
| integrators | 5 | 5 |
| I1 (bypass corner behind its attenuator) | 20 kHz | 11.7 kHz (7.6 to 18.7 over the corners) |
| I2 | 100 kHz | 21.9 kHz (15.1 to 34.2) |
| I3 | 30 kHz | 43.1 kHz (29.4 to 68.7) |
| I4 | 60 kHz | 68.6 kHz (46.8 to 109.5) |
| I5 (unity gain, loaded) | 5 MHz | 6.3 MHz (3.4 to 13.2) |
| input range | 0.9 to 3.1 V at 5 V | 1.0 to VDD - 1.2 V (target; 1.0 to 1.8 V at 3.0 V) |
| supply, power | 5 V, 14 mW | 3.3 V, 2.56 mW (ext, tt) |
| noise | 7 nV/rtHz | 10.0 nV/rtHz (ext, tt; estimate) |

The original orders its corners I1 < I3 < I4 < I2 < I5; sisfeed rises stage by stage
(f1 < f2 < f3 < f4 < f5), each bypassed integrator slower than the one that bypasses it, which
the model bench checks at every corner. I1's own corner stays near the original's 20 kHz through
the same device: a fast input stage (its unity gain near 1.6 MHz with C1 about 109 pF) followed
by the attenuating bypass pair of S2 (gb2/gt2 about 1/135). The lower supply costs input range:
the PMOS pair and its cascoded tail need about 1.2 V of headroom under VDD, and the NMOS folding
sinks about 1.0 V above VSS.
