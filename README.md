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

Two runs, each figure from a Newton-converged operating point (post/twopass.py), every chopping
figure from a checkpointed record (post/records.py):
- sch: every block from its schematic (xschem netlists of the leaf cells with estimated wire
  loads, SPICE levels above): the clean-clone CI sign-off run of commit facdd5b;
- ext: sisfeed_in from its drawn layout's extraction (layout/sisfeed_in.tcl, `make extracted`),
  every other block from its schematic: the sign-off run (`signoff run signoff/sisfeed.toml`) of
  commit 55aad0a in the work tree; the records ran in one run each but overload's (bridged stops).

The SystemVerilog model is not built yet.

| row | limit | tt sch / ext | ss_cold sch / ext | ss_hot sch / ext | ff_hot sch / ext | state |
|---|---|---|---|---|---|---|
| gain (1 kHz, chopping) | 29.9 to 30.1 dB | 30.0120 / 30.012 | 30.0120 / 30.012 | 30.0120 / 30.012 | 30.0120 / 30.012 | met |
| loop_gain | at least 110 dB | 164.6 / 164.6 | 149.1 / 149.1 | 156.9 / 156.9 | 169.5 / 169.5 | met |
| pm_30db | at least 45 degrees | 67.2 / 67.2 | 58.8 / 58.8 | 64.0 / 64.0 | 76.2 / 76.2 | met |
| pm_0db | at least 45 degrees | 78.2 / 78.0 | 80.7 / 80.6 | 77.5 / 77.3 | 66.4 / 65.9 | met |
| noise (estimate from .noise) | at most 15 nV/rtHz | 9.98 / 10.00 | 12.71 / 12.74 | 13.67 / 13.69 | 7.66 / 7.67 | met |
| pm_cmfb | at least 45 degrees | 67.2 / 67.1 | 70.8 / 70.8 | 69.2 / 69.2 | 61.3 / 62.9 | met |
| power | at most 4 mW at tt | 2.545 / 2.561 | | | | met |
| psrr (1 kHz, worst of 10 samples) | at least 90 dB | 116.1 / 116.5 | 113.2 / 110.1 | 114.2 / 113.7 | 115.5 / 114.7 (8 of 10) | ext: open (two ff_hot samples, below) |
| offset (10 samples, uV, mean +- 3 sigma) | +-25 uV (3 sigma) | -3.11 to 3.51 / -13.36 to 11.26 | -3.38 to 3.90 / -17.98 to 16.18 | -3.29 to 3.65 / -15.95 to 14.06 | -4.93 to 5.37 / -11.20 to 8.66 | ext: open (two ff_hot samples, below) |
| overload | 200 us | 108.98 / 108.98 | 116.80 / 112.89 | 112.89 / 112.89 | 108.98 / 108.98 | met |
| startup, 1 us ramp | 200 us | 6.91 / 6.91 | 8.86 / 8.86 | 6.90 / 6.90 | 4.96 / 4.96 | met |
| startup, 1 ms ramp | 200 us | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | met (settled as VDD reached 90 %) |
| ripple (stretch; sisfeed_in alone) | at most 100 uV | 0.04 / 1.13 | - / 0.59 | - / 0.77 | - / 0.61 | met |

In the ext run, ff_hot samples 5 and 6 of offset and psrr failed the benches' own operating-point
health bound on I2's output common mode (-50.10 and -50.56 mV of +-50; their own figures -4.50
and -9.08 uV, 121.4 and 122.7 dB, inside the rows, and counted in the offset column above), so
both rows stand in signoff/pending until I2's common-mode feedback keeps it inside the bound
(doc/failures.md). The ripple figure on the schematic is from `signoff sim ripple --corner tt
--schematic` of d858aa2's deck. The offset row at both ends of CLK's allowed duty range is
`make duty`, outside CI: met on the schematic, mean +- 3 sigma within -4.55 to 5.28 uV at
49.92 % and -5.76 to 5.84 uV at 50.08 % (doc/duty.md); not rerun on the extraction. Records
joined from many runs give the whole records' figures (doc/joins.md, `make joins`, schematic).

sisfeed_in drawn (signoff/sisfeed_in.toml, its sign-off run of 55aad0a: SIGNOFF PASS): zero DRC
errors in the kit's KLayout deck, LVS match, 211 x 382 um (80582 um2); the choppers' rows on its
extraction alone: demodulator overlap at least 4.08 ns (ff_hot; 5.61 at tt, 7.72 at ss_cold;
at least 0.5), input chopper non-overlap at least 1.26 ns (at least 0.1). The input pair is a
common centroid (ABBA / BAAB, dummies, each unit in its own ring on the tail), the choppers,
sinks, top sources and boosters mirror about the pair's axis, and each differential pair's
wiring runs side by side between shields (doc/design.md, sisfeed_in layout):

![sisfeed_in layout](doc/sisfeed_in_layout.png)

(doc/sisfeed_in_layout.png is drawn from build/layout/sisfeed_in.gds by layout/png.py.)

The planted faults are caught in the same runs: tests/faults/miller_unloaded.patch (Miller
capacitors at twice their area) by pm_30db (26.55 degrees at ss_cold, 37.27 at ss_hot and 43.87
at tt in the CI sign-off run of facdd5b, under the 45 of the row; caught again in the ext run);
tests/faults/pair_drain_crossed.patch (one unit of M1 with its drain on the other side's folding
node) by lvs of signoff/sisfeed_in.toml.

Every open row and part, with its reason, stands in signoff/pending; design failures and attempts
are in doc/failures.md, the review findings in doc/design_review.rst, and the block benches at
the crossings of the ranges in doc/crossings.md (`make crossings`, outside CI). The CI time is
under Use.

Blocks (leaf cells are xschem schematics in cells/: sisfeed_in drawn by hand, the others generated
by the scripts/gen_*.py named in each; the levels above are SPICE in spice/; interfaces in
doc/design.md; sisfeed_in's layout in layout/):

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
that signoff, xschem, ngspice, iverilog, magic, netgen, KLayout's Python module and the kit are
there), so either works by itself.

`.ci/run` does both from a clean clone: it installs what it uses, builds every netlist from its
schematic, sisfeed_in's layout and its extraction (`make netlists layout extracted`), runs the
tests, then `signoff run` on each configuration in signoff/ (signoff/sisfeed.toml, the whole
amplifier; signoff/sisfeed_in.toml, the drawn input stage), prints signoff/pending, the CI's time
and the CPU-minutes of its whole process tree (bash's `times`), and fails on SIGNOFF FAIL or
ERROR. In the work-tree sign-off run of 55aad0a on 8 cores signoff/sisfeed.toml took 2171 s (36
minutes; 2119 s of spec, 52 s of the planted fault) and 232.9 CPU-minutes of user time,
signoff/sisfeed_in.toml 237 s and 14.6 CPU-minutes; with the build and tests a CI run comes to
about 42 minutes, within the 45 allowed and over the sign-off's aim of 30, and to about 250
CPU-minutes, over the 240 aimed at, so a 2-core machine would take about 125 minutes, past CI's
limit of 120 (open). The clean-clone run of facdd5b (schematic only) had taken 2457 s and 256.5
CPU-minutes. The locked rows alone fill the aim, so the offset row at the duty limits (about 42
CPU-minutes) runs as `make duty`. The ngspice runs of the benches of signoff/sisfeed.toml (sums
of their cpu.txt files, in CPU-minutes; seeding is the ramp, seed and settle runs):

| bench | runs | seeding | records and final runs | all, ext (55aad0a) | all, sch (facdd5b) |
|---|---|---|---|---|---|
| offset | 40 | 1.7 | 69.8 | 71.5 | 76.5 |
| startup | 8 | 1.2 | 59.7 | 60.9 | 54.5 |
| overload | 4 | 1.2 | 46.2 | 47.4 | 56.4 |
| gain | 4 | 1.2 | 14.7 | 15.9 | 24.7 |
| loop | 4 | 11.9 | 0.6 | 12.5 | 2.5 |
| psrr | 40 | 2.9 | 2.6 | 5.5 | 7.0 |
| loop0 | 4 | 2.0 | 0.7 | 2.7 | 5.4 |
| noise | 4 | 0.9 | 0.6 | 1.5 | 1.6 |
| cmfb | 4 | 1.1 | 0.2 | 1.3 | 4.8 |
| power | 1 | 0.1 | 0.8 | 0.9 | 1.0 |
| all | 113 | 24.2 | 196.0 | 220.2 | 234.4 |

The ripple deck (a plain deck, no cpu.txt), the planted faults and signoff/sisfeed_in.toml (DRC,
LVS, extraction, its ripple deck at four corners, its layout fault's LVS: 14.6 CPU-minutes) come
on top. gain runs at chgtol 1e-12 since a convergence study on the extraction at four corners
(1.42 to 1.53x less CPU, the figure moved 1e-7 dB); offset stays at the default, where 1e-12
moved samples by up to 0.29 uV (doc/failures.md, Charge tolerance). Where the time goes: the 40
offset records (71 chop periods each), the four 1 ms start-up records and the overload records.

While designing: `make layout` draws sisfeed_in (build/layout/sisfeed_in.gds) and `make extracted`
writes its extraction; `make sim BENCH=gain CORNER=tt` runs one sign-off bench at one corner
(`signoff sim`); `make block TB=benches/blocks/sisfeed_in_tb.sp CORNER=tt` runs a block bench
(scripts/ngsim); `make crossings` runs every block bench at the crossings of the ranges and
writes build/crossings/summary.md (doc/crossings.md is a copy); `make duty` runs the offset row
at the duty limits (doc/duty.md); `make joins` makes the gain, 1 us start-up and overload
records again from runs of 10 chop periods and prints their figures beside the whole records'
(doc/joins.md).

## Sign-off

The project needs the machine's `signoff` command (with ngspice 45, xschem, Magic, netgen,
KLayout and the IHP SG13G2 kit under PDK_ROOT). It is the project's sign-off: it runs the benches
of signoff/sisfeed.toml at the corners of signoff/sisfeed.limits.toml (a byte-equal copy of the
locked limits) and holds each figure to its row; signoff/sisfeed_in.toml (kind analog, with the
locked signoff/sisfeed_in.limits.toml) holds sisfeed_in's layout to zero DRC errors in the kit's
KLayout deck and an LVS match, checks the project's extraction against Magic's, and runs the
ripple row and the project's two rows on the choppers' timing on the extracted block alone. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands, with its reason, in signoff/pending, which lists
every row not yet met and every part not yet built.

## Where things are

cells/ (schematics), spice/ (SPICE levels), benches/ (sign-off decks; benches/blocks/ block
benches), post/ (the benches' measurements, tested in tests/), layout/ (sisfeed_in's Magic
script, the rhigh layers, the finger merge of its extraction, the layout picture), signoff/
(configurations, locked limits, pending list), doc/ (interfaces, design-review table, design
failures), scripts/ (schematic generators, setup, ngsim).
