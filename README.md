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

CI_STATE

Open items, each with its reason: signoff/pending. Design failures and attempts:
doc/failures.md. Review findings, the runs that answer them and the planted faults:
doc/design_review.rst.

## Run time

RUN_TIME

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
