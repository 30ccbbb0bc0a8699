# sisfeed

sisfeed is a chopper-stabilised, fully differential instrumentation amplifier on IHP SG13G2
(sg13_hv MOS, 3.0 to 3.6 V, -40 to 85 C). It amplifies a sensor by 30 dB, inverting, with an
input noise target of 15 nV/rtHz flat to 1 Hz, and drives the fully differential delta-sigma ADC
of a precision measurement chip through that ADC's anti-alias filter (500 Ohm and 20 nF a side).

Its loop is a five-stage multipath (nested) feedforward amplifier after Thomsen, Kasha and Lee,
"A Five Stage Chopper Stabilized Instrumentation Amplifier Using Feedforward Compensation"
(Symposium on VLSI Circuits, 1998): a chopped input integrator and four more integrators
cascade for loop gain in band, and each is bypassed by the error itself through the through pair
of its summer, so the loop crosses unity near 100 kHz with a modest phase lag while its
gain at 1 kHz is far above 110 dB (at ss_cold, schematic, benches/loop.sp in the CI sign-off
run of facdd5b: 58.8 degrees of margin, 149.1 dB at 1 kHz). Each summer's bypass input has the
smaller tail, so a saturated slow integrator can push only its small tail current, which the
through pair cancels with a few mV of error: the summers saturate in a controlled way, so that the
conditionally stable loop recovers from overload (the overload row, met at every corner).

```
 VIP -Rin-+-- e = INP-INN ------------------------------------------------------------------+
          | through inputs: e drives every summer directly                                  |
          v               v                  v                  v                  v        |
   [I1 chopped FC]  [S2]->[I2 gm-C]    [S3]->[I3 gm-C]    [S4]->[I4 gm-C]    [S5]->[I5 class-AB]-+- OUTP/OUTN -500R-20nF
     y1 on C1 -----> b    y2 on C2 ---> b    y3 on C3 ---> b    y4 on C4 ---> b   Miller Cm        |
                   bypass inputs (small tails): the slower integrator before                       |
 VIN -Rin-+<-------------------------------------------- Rf (2 kOhm, at the amplifier outputs) ---+
   A(s) = (w5/s) [1 + (w4/s) [1 + (w3/s) [1 + (w2/s) (1 + w1/s)]]]
```

## Results

Figures are from the schematic (xschem netlists of the leaf cells, SPICE levels above), from
the clean-clone CI sign-off run of commit facdd5b (`signoff run`; the run of 6377493 gave the
same figures but for the 1 ms start-up at ff_hot, below), every one from a Newton-converged operating point (post/twopass.py). Every chopping figure comes from a
checkpointed record (post/records.py): one ngspice run a record, and, where it stopped, runs from
its last checkpoint that bridge the stop (overload: 13 to 18 runs a corner, its 150 mV hold; the
1 us start-up at ff_hot: 4; every other record in one run). No block is drawn yet, and the
SystemVerilog model is not built yet.

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
|---|---|---|---|---|---|---|
| gain (1 kHz, chopping) | 29.9 to 30.1 dB | 30.0120 | 30.0120 | 30.0120 | 30.0120 | met |
| loop_gain | at least 110 dB | 164.6 | 149.1 | 156.9 | 169.5 | met |
| pm_30db | at least 45 degrees | 67.2 | 58.8 | 64.0 | 76.2 | met |
| pm_0db | at least 45 degrees | 78.2 | 80.7 | 77.5 | 66.4 | met |
| noise (estimate from .noise) | at most 15 nV/rtHz | 9.98 | 12.71 | 13.67 | 7.66 | met |
| pm_cmfb | at least 45 degrees | 67.2 | 70.8 | 69.2 | 61.3 | met |
| power | at most 4 mW at tt | 2.545 | | | | met |
| psrr (1 kHz, worst of 10 samples) | at least 90 dB | 116.1 | 113.2 | 114.2 | 115.5 | met |
| offset (10 samples, uV) | +-25 uV (3 sigma) | -1.70 to 1.79 (-3.11 to 3.51) | -1.84 to 1.98 (-3.38 to 3.90) | -1.28 to 1.79 (-3.29 to 3.65) | -3.13 to 2.51 (-4.93 to 5.37) | met |
| overload | 200 us | 108.98 | 116.80 | 112.89 | 108.98 | met |
| startup, 1 us ramp | 200 us | 6.91 | 8.86 | 6.90 | 4.96 | met |
| startup, 1 ms ramp | 200 us | 0.00 | 0.00 | 0.00 | 0.00 | met (settled as VDD reached 90 %) |

Offset gives the samples' range and, in brackets, mean +- 3 sigma. In the run of 6377493 the 1 ms
start-up at ff_hot had given no figure: its record's run ended at 714.355 us on a pause 0.47 ns
before its designated time, which post/records.py took for a stop (fixed since, doc/failures.md).
The offset row at both ends of CLK's allowed duty range is `make duty`, outside
CI: met, mean +- 3 sigma within -4.55 to 5.28 uV at 49.92 % and -5.76 to 5.84 uV at 50.08 %
(doc/duty.md). Records joined from many runs give the whole records' figures (doc/joins.md, `make
joins`).

The planted fault (tests/faults/miller_unloaded.patch, Miller capacitors at twice their area)
is caught by pm_30db in the same run: 26.55 degrees at ss_cold, 37.27 at ss_hot and 43.87 at tt,
under the 45 of the row (60.68 at ff_hot).

Every open row and part, with its reason, stands in signoff/pending; design failures and attempts
are in doc/failures.md, the review findings in doc/design_review.rst, and the block benches at
the crossings of the ranges in doc/crossings.md (`make crossings`, outside CI). The CI time is
under Use.

Blocks (leaf cells are xschem schematics in cells/: sisfeed_in drawn by hand, the others generated
by the scripts/gen_*.py named in each; the levels above are SPICE in spice/; interfaces in
doc/design.md):

| cell | what it is |
|---|---|
| sisfeed_bias | constant-gm beta multiplier on rhigh with start-up; 13 cascoded 5 uA sinks; VCM (about 1.48 V) from the bias current |
| sisfeed_in | I1: input chopper, 800 um PMOS pair on a cascoded tail, folded cascode with regulated cascodes, demodulating choppers at the folding nodes, the PMOS cascode sources and the boosters, CMFB inside the choppers, y1 clamp, clock buffer |
| sisfeed_sum, sisfeed_sum2 | summers S3-S5 (bypass tail It/8) and S2 (degenerated bypass pair, gb/gt about 1/130) |
| sisfeed_gmc | gm-C integrator load: folded cascode, CMFB, differential clamp at about +-0.2 V |
| sisfeed_out | I5: folded-cascode first stage, class-AB push-pull output, Miller capacitors, CMFB |
| sisfeed_gain30, sisfeed_gain0 | rsil networks of one 10 um x 149.4 um unit: 63.16 Ohm / 2 kOhm (30 dB) and 2 kOhm / 2 kOhm (0 dB) |
| sisfeed_int, sisfeed_int2 | SPICE: summer + gmc + C_k |
| sisfeed_amp, sisfeed | SPICE: the amplifier; the IP with its 30 dB network |

## Use

Set up, build and run the whole sign-off (the main job):

    make signoff

Run the tests of the project's own measurement code:

    make test

Each runs scripts/setup first on a new machine (`make setup`: apt and pip packages, and a check
that signoff, xschem, ngspice, iverilog and the kit are there), so either works by itself.

`.ci/run` does both from a clean clone: it installs what it uses, builds every netlist from its
schematic, runs the tests, then `signoff run` on each configuration in signoff/, prints
signoff/pending, the CI's time and the CPU-minutes of its whole process tree (bash's `times`),
and fails on SIGNOFF FAIL or ERROR. The clean-clone run of commit facdd5b on 8 cores took 2457 s
(41 minutes, within the 45 allowed, over the sign-off's aim of 30) and 256.5 CPU-minutes of its
whole process tree, 7 % over the 240 aimed at: on a 2-core machine it would take about 128
minutes, past CI's limit of 120 (open). The locked rows alone fill that aim, so the offset row at
the duty limits (about 42 CPU-minutes) runs as `make duty`. The ngspice runs of the benches
(sums of their cpu.txt files, in CPU-minutes):

| bench | runs | seeding | records and final runs | stopped record runs | all |
|---|---|---|---|---|---|
| offset | 40 | 2.6 | 73.9 | 0.0 | 76.5 |
| overload | 4 | 1.5 | 45.0 | 9.8 | 56.4 |
| startup | 8 | 1.5 | 52.9 | 0.1 | 54.5 |
| gain | 4 | 1.6 | 23.1 | 0.0 | 24.7 |
| psrr | 40 | 4.3 | 2.7 | 0.0 | 7.0 |
| loop0 | 4 | 5.0 | 0.5 | 0.0 | 5.4 |
| cmfb | 4 | 4.5 | 0.3 | 0.0 | 4.8 |
| loop | 4 | 2.1 | 0.4 | 0.0 | 2.5 |
| noise | 4 | 1.3 | 0.3 | 0.0 | 1.6 |
| power | 1 | 0.2 | 0.8 | 0.0 | 1.0 |
| all | 113 | 24.5 | 200.0 | 9.9 | 234.4 |

The ripple deck and the planted-fault run (180 s) come on top. "Stopped record runs" are the runs
of a record that met a NaN stop, counted up to the stop; the bridges after them are in the
records' column. The run of 0bf117a, before the records, had taken 107 minutes and 432
CPU-minutes (118 of them seeding). Where the time goes: the 40 offset records (71 chop periods
each at about 1.4 to 2 s of CPU a period, the two edges of each period taking most of its points;
doc/failures.md), the overload records (their 150 mV hold stops every few us and is bridged by
gear) and the four 1 ms start-up records.

While designing: `make sim BENCH=gain CORNER=tt` runs one sign-off bench at one corner
(`signoff sim`); `make block TB=benches/blocks/sisfeed_in_tb.sp CORNER=tt` runs a block bench
(scripts/ngsim); `make crossings` runs every block bench at the crossings of the ranges and
writes build/crossings/summary.md (doc/crossings.md is a copy); `make duty` runs the offset row
at the duty limits (doc/duty.md); `make joins` makes the gain, 1 us start-up and overload
records again from runs of 10 chop periods and prints their figures beside the whole records'
(doc/joins.md).

## Sign-off

The project needs the machine's `signoff` command (with ngspice 45, xschem and the IHP SG13G2 kit
under PDK_ROOT). It is the project's sign-off: it runs the benches of signoff/sisfeed.toml at the
corners of signoff/sisfeed.limits.toml (a byte-equal copy of the locked limits) and holds each
figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands, with its reason, in signoff/pending, which lists
every row not yet met and every part not yet built.

## Where things are

cells/ (schematics), spice/ (SPICE levels), benches/ (sign-off decks; benches/blocks/ block
benches), post/ (the benches' measurements, tested in tests/), signoff/ (configuration, locked
limits, pending list), doc/ (interfaces, design-review table, design failures), scripts/
(schematic generators, setup, ngsim).
