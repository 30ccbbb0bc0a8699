# sisfeed

Chopper-stabilised, fully differential instrumentation amplifier on IHP SG13G2 (sg13_hv MOS,
3.0 to 3.6 V, -40 to 85 C): 30 dB inverting, input noise under 15 nV/rtHz from 1 Hz to 1 kHz,
driving a fully differential delta-sigma ADC through its anti-alias filter (500 Ohm and 20 nF a
side). Its loop is the five-stage nested feedforward amplifier of Thomsen, Kasha and Lee, "A Five
Stage Chopper Stabilized Instrumentation Amplifier Using Feedforward Compensation" (Symposium on
VLSI Circuits, 1998), with summers that saturate in a controlled way.

doc/datasheet.md: pins, operating conditions, results per corner (schematic, extracted and
model), curves, the model, and the porting note.

## Use

Set up, build and run the whole sign-off (the main job):

    make signoff

Run the tests (the project's measurement code, and the model's self-checking Icarus bench):

    make test

Either runs scripts/setup first on a new machine (apt and pip packages; a check that signoff,
xschem, ngspice, iverilog, magic, netgen, KLayout's Python module and the kit are there).
`.ci/run` does both from a clean clone, builds every netlist, sisfeed_in's layout and its
extraction, prints signoff/pending, its time and its CPU-minutes, and fails on SIGNOFF FAIL or
ERROR.

| target | |
|---|---|
| make netlists | xschem netlists of the leaf cells, build/netlists/ |
| make layout, make extracted | sisfeed_in's GDS (Magic), its extraction with fingers merged |
| make sim BENCH=gain CORNER=tt | one sign-off bench at one corner |
| make block TB=benches/blocks/sisfeed_in_tb.sp CORNER=tt | one block bench |
| make crossings | block benches at the crossings of the ranges (doc/crossings.md) |
| make duty | the offset row at both ends of CLK's duty range (doc/duty.md) |
| make joins | records joined from short runs against whole ones (doc/joins.md) |
| make cmrr | common-mode rejection, 10 mismatch samples at tt (doc/datasheet.md) |
| make plots | the datasheet's curves from the last sign-off run (needs matplotlib) |

## Sign-off

The project needs the machine's `signoff` command (with ngspice 45, xschem, Magic, netgen,
KLayout, Icarus and the IHP SG13G2 kit under PDK_ROOT). signoff/sisfeed.toml runs the benches at
the corners of signoff/sisfeed.limits.toml (a byte-equal copy of the locked limits) and holds
each figure to its row; signoff/sisfeed_in.toml holds the drawn input stage to zero DRC errors in
the kit's KLayout deck, an LVS match and its rows on the extraction. The last line is the
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands,
with its reason, in signoff/pending.

## State

Clean-clone CI run of 72c7230 (the last change of circuits, benches and configuration): rc 1,
2828 s and 330.4 CPU-minutes; SIGNOFF FAIL on the faults check alone (c1_side_halved gave no value
at ss_cold in its copy; now listed in signoff/pending, not rerun since). signoff/sisfeed_in.toml: SIGNOFF PASS (zero DRC
errors, LVS match, ripple and the choppers' timing rows on the extraction, its layout fault
caught). signoff/sisfeed.toml: SIGNOFF OPEN, every row met at every corner but offset and psrr,
where one ss_cold mismatch sample fails the benches' own bias-current health bound (5.05 % of
+-5 %); the model agrees with the transistors on loop gain at 1 kHz within 0.17 to 2.62 dB; the
planted faults miller_unloaded (pm_30db) and pair_drain_crossed (lvs) are caught; c1_side_halved
fails model_nesting at tt but its ss_cold block run fell to the transient fallback (open). Figures per corner: doc/datasheet.md.

Open items, each with its reason: signoff/pending. Design failures and attempts:
doc/failures.md. Review findings, the runs that answer them and the planted faults:
doc/design_review.rst.

## Run time

The clean-clone CI run of 1491abc took 2741 s on 8 cores (45.7 minutes) and 321.9 CPU-minutes
of its whole process tree. The sign-off of signoff/sisfeed.toml dominates; signoff/sisfeed_in.toml and the tests
run beside it. CI is over its 45-minute bound by about a minute and over the 240 CPU-minutes aimed
at, so a 2-core machine would take about 160 minutes, past CI's limit of 120: open
(signoff/pending, ci_time). The ngspice runs of signoff/sisfeed.toml's benches in the CI run of
1491abc (sums of their cpu.txt files, CPU-minutes; CPU time grew with the load of the machine:
offset took 71.5 in the run of 55aad0a with the same records):

| bench | runs | CPU-minutes |
|---|---|---|
| offset | 40 | 113.2 |
| startup | 8 | 60.9 |
| overload | 4 | 48.2 |
| gain | 4 | 16.3 |
| psrr | 40 | 6.0 |
| model | 4 | 5.2 |
| thd | 4 | 4.3 |
| noise | 4 | 2.4 |
| loop, loop0 | 8 | 4.0 |
| cmfb | 4 | 1.5 |
| power | 1 | 1.1 |
| all | 125 | 263.0 |

The model and thd benches also run Icarus (about 15 s and 25 s a corner), and signoff's start-up
records, queued by the order of the locked rows after the offset and supply-rejection samples,
end the run.

## Where things are

| | |
|---|---|
| cells/ | leaf schematics (xschem, drawn by hand) |
| spice/ | the SPICE levels: sisfeed_int, sisfeed_amp, sisfeed |
| layout/ | sisfeed_in's Magic script, the rhigh layers, the finger merge, the layout picture |
| benches/ | sign-off decks; benches/blocks/ block benches |
| post/ | the benches' measurements (post/twopass.py: operating points and records) |
| model/ | the SystemVerilog model, its block runs, parameter extraction and command benches |
| signoff/ | configurations, locked limits, pending list |
| tests/ | tests of post/ and model/, the model's Icarus bench, planted faults (tests/faults/) |
| doc/ | datasheet, interfaces (design.md), review table, design failures, curves |
| scripts/ | setup, ngsim, crossings, joins, plots |
