Design review: findings, the runs that answer them, and their state
====================================================================

Each finding of the plan's reviews (R1 to R15, second-review cases, F1 to F7 on the first
circuit), the bench or run that answers it, and its state. Figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - answered by
     - state
   * - R1
     - S2/I2 errors divided only by I1's DC gain over the attenuator: I1's own pole must sit at f1/300 or below
     - benches/blocks/sisfeed_in_tb.sp prints a01_db and fpole_hz; offset and noise rows
     - built; shown for I1 alone: A01 141 dB, own pole 0.24 Hz (benches/blocks/sisfeed_in_tb.sp, tt, schematic); the offset and noise rows at every corner are pending
   * - R2
     - One output chopper leaves I1's current sources unchopped
     - cells/sisfeed_in.sch: demodulating choppers at the folding nodes (XSF), at the PMOS cascode sources (XST) and for the gain-boost amplifiers (XSG); benches/noise.sp lists chopped and unchopped devices
     - built; the noise bench counts 32 chopped devices of sisfeed_in at 512 kHz and every other one in band; CI sign-off run, schematic, an estimate: 8.70 nV/rtHz at tt, 10.71 at ss_cold, 7.02 at ff_hot, no operating point at ss_hot (pending)
   * - R3
     - Feedforward signs unstated; a non-inverting hook-up passes a magnitude-only gain bench
     - doc/design.md, Polarity; post/loop.py checks the sign of T and of every path e -> y_k at 1 kHz and 1 MHz; post/gain.py fails unless the phase is 180 +- 5 degrees
     - shown at tt in the CI sign-off run: every path sign as planned, T at 1 kHz at -445 degrees (benches/loop.sp), gain 30.012 dB at phase 180 degrees (benches/gain.sp), schematic; at ff_hot the path check failed on a fallback operating point (pending)
   * - R4
     - Gain and offset benches ignore the source resistance; rsil end resistance
     - every bench states 0.1 Ohm a side; gain from the IP's pins; offset over 1 + Rf/(Rin + Rs); sisfeed_gain30 of one 10 um x 149.4 um rsil unit (Rf 19 units, Rin 3 in series x 5 in parallel)
     - built; gain 30.012 dB from the pins at tt and ss_hot in the CI sign-off run (benches/gain.sp, schematic); ss_cold and ff_hot had no operating point (pending)
   * - R5
     - The output stage's loaded gain halves w5
     - benches/loop.sp and loop0.sp keep Rf and the 500 Ohm + 20 nF load on the amplifier side of the break (Middlebrook's two injections) and print the lowest gain margin below the crossover
     - built; CI sign-off run, schematic: 70.6 degrees at 30 dB at tt with 11.5 dB lowest gain margin below the crossover, 71.1 degrees at 0 dB at ss_cold; the other corners had no operating point (pending)
   * - R6
     - Overload: windup of slow integrators; summers that neither side wins
     - bypass tails It/8 (sisfeed_sum) and a degenerated S2 bypass pair; integrator clamps in sisfeed_gmc and sisfeed_in; benches/overload.sp prints y1..y4 at the end of the hold, runs 600 us after the step
     - built; the integrator clamps and the controlled saturation shown on the block bench (benches/blocks/sisfeed_int_tb.sp); the overload row is pending (see signoff/pending)
   * - R7
     - Supply rejection: frozen chopper exposes I1's load mismatch; VCM = VDD/2 carries ripple
     - VCM made from the bias current (about 1.48 V at tt), not from VDD; cascoded tail in sisfeed_in; benches/psrr.sp holds the source common mode on its own source
     - built; VCM moves 0.4 to 0.6 mV per volt of supply (benches/blocks/sisfeed_bias_tb.sp); psrr in the CI sign-off run: 102 to 111 dB in the samples that ran at tt, ss_cold and ss_hot, 40.7 to 99.8 dB at ff_hot (missed), 23 of 40 samples with no operating point (pending)
   * - R8
     - The start-up check can pass a bias that never starts
     - benches/startup.sp: whole sisfeed from VDD = 0, CLK running, 13 bias currents within 5% of the forced-start operating point, VCM and output common mode within 50 mV, load voltage within 1 mV; fails if never
     - built; the startup row is pending (see signoff/pending)
   * - R9
     - C2..C4 counted twice
     - spice/sisfeed_amp.spice holds C1 only; C2..C4 are in spice/sisfeed_int.spice only; Cm in sisfeed_out
     - shown by reading spice/sisfeed_amp.spice and spice/sisfeed_int.spice: each capacitor once
   * - R10
     - The offset bench assumes a settled start
     - post/offset.py fails when the log shows ngspice's transient fallback for the operating point
     - built; shown for I1 alone: A01 141 dB, own pole 0.24 Hz (benches/blocks/sisfeed_in_tb.sp, tt, schematic); the offset and noise rows at every corner are pending0
   * - 2nd-1
     - y1's 0.2 V clamp stops I1 from cancelling S2/I2 offset
     - I1's clamp moved to about +-0.75 V differential at tt; S2's bypass pair degenerated (rhigh) for a wide linear range; offset row under mismatch
     - fixed at tt (I1 clamp knee 0.75 V, S2 bypass linear to +-0.83 V, block benches); open at ff_hot, where I1's knee is 0.52 V (doc/failures.md); the offset row under mismatch is pending
   * - 2nd-2
     - A 10 Hz VCM filter takes tens of ms; the start-up bench passes a dead amplifier
     - VCM from the bias with a fast RC; the startup bench also holds VCM and the output common mode to 50 mV of the operating point
     - fixed in the design (VCM from the bias with a fast RC, up within 12 us of a 1 us ramp on the bias bench) and in the startup bench's checks; the startup row is pending
   * - 2nd-3
     - Clock duty error turns I1's raw offset into residual offset
     - CLK duty limit in the datasheet from I1's offset; the offset bench at both duty limits
     - built: the duty limit (50 % +- 0.08 %) is stated in doc/design.md from I1's raw offset; offset_duty runs the offset bench at both limits: 17 of 20 runs met (-3.91 to 3.13 uV) in the CI run of 391e124, 3 stopped (pending)
   * - 2nd-4
     - The overload row can pass while the amplifier oscillates
     - post/overload.py fails if, over the last 100 us, OUTP-OUTN or the output common mode moves more than 1.25 times (plus 20 uV) a run at 20 mV with no overload
     - fixed in the bench (post/overload.py, tested with a planted 3 MHz oscillation in tests/test_posts.py); the overload row is pending
   * - F1
     - 'Transient op' kept as the operating point of every .ac and .noise bench
     - post/twopass.py: per CLK state Newton, or Newton from a settled transient's nodeset; a final log with 'Transient op' fails the run
     - built; in the CI sign-off run of 391e124 (schematic) every bench found its operating point at every corner and sample, except four offset runs (tt sample 9, two duty samples) whose seeds converged but whose chopping runs stopped (F3)
   * - F2
     - Newton fails from the default start; bisection unfinished
     - scratch bisection at four corners (doc/failures.md): DC loop gain beyond double precision, and the static clock buffer's leakage-only nodes
     - cause found; the first cannot be mended within the rows, so benches are seeded; open for the clock buffer
   * - F3
     - current-mode choppers break before they make
     - sisfeed_in: make-before-break demodulator phases (overlap 1.3 to 2.8 ns), break-before-make input chopper; block bench prints both
     - fixed on the block bench at four corners. The whole amplifier's chopping transients stop at some clock edges: one Newton attempt gives a NaN, and ngspice's compiled devices restart from it (doc/failures.md). A stopped run runs again with a lower step cap (four attempts). In the CI run gain finished at all four corners (30.012 dB) and offset in 56 of 60 runs; overload stopped at every corner, and the 1 ms start-up at three (open)
   * - F4
     - CI took 64 minutes
     - benches budgeted (gain 0.6 ms, startup tramp + 250 us), only needed nodes saved
     - open: the CI run of 391e124 took 5801 s on 8 cores (668 CPU-minutes; README lists them by bench)
   * - F5
     - pm_cmfb 45.8 at tt, 35.7 at ff_hot
     - I1's CMFB capacitors 6.1 pF; benches/cmfb.sp
     - met at all four corners in a clean-clone CI run: 67.2 tt, 70.9 ss_cold, 69.2 ss_hot, 61.1 ff_hot degrees
   * - F6
     - schematics written by generators
     - redraw by hand in xschem
     - open (a later part)
   * - F7
     - review table in the wrong file
     - this file
     - fixed
   * - R11
     - no working seed for a static clock
     - post/twopass.py routes: ramp, settle from the other state, mismatch-free state
     - built; the ramp after a failed Newton started from its NaN node voltages, so fresh ramped runs at 80, 50 and 125 ns steps follow; every seed converged in the CI run of 391e124
   * - R12
     - both CLK states need their own operating point, and their health
     - post/twopass.py per state; post/health.py bounds bias, common mode, knees, supply current
     - built; with the 25u/5u bias mirrors every mismatch sample of offset and psrr passed the bias bound in the CI run of 391e124 (psrr met, 114.6 dB worst)
   * - R13
     - a DC-step gain is not the row's figure
     - benches/gain.sp: 1 kHz sine, chop-period means, fit over half a period
     - met: 30.012 dB at tt, ss_cold and ff_hot, 30.0121 at ss_hot (signoff sim, schematic)
   * - R14
     - run budget counted runs, not chopping time
     - CPU time per run written to cpu.txt; per-bench table in doc/failures.md
     - built: CPU time per run in cpu.txt; per-bench totals of the CI run in the README; the run is over its 30-minute aim (open)
   * - R15
     - noise post told devices by instance name
     - post/noise.py tells them by the nets they touch inside the choppers; tests/test_noise.py on schematic and extracted naming
     - fixed
