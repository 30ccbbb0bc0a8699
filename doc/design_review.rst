Design review: findings, the runs that answer them, and their state
====================================================================

Each finding of the plan's reviews (R1 to R15, second-review cases, F1 to F7 on the first
circuit, L1 to L5 on the drawn input stage, M1 to M4 on the model and the planted faults), the
bench or run that answers it, and its state.
Figures are from the schematic unless they say the extraction.

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - answered by
     - state
   * - R1
     - S2/I2 errors divided only by I1's DC gain over the attenuator: I1's own pole must sit at f1/300 or below
     - benches/blocks/sisfeed_in_tb.sp prints a01_db and fpole_hz; offset and noise rows
     - met: A01 141 dB, own pole 0.24 Hz for I1 alone (benches/blocks/sisfeed_in_tb.sp, tt); offset and noise met at every corner and sample (CI sign-off run of facdd5b, schematic: noise 9.98 / 12.71 / 13.67 / 7.66 nV/rtHz at tt / ss_cold / ss_hot / ff_hot)
   * - R2
     - One output chopper leaves I1's current sources unchopped
     - cells/sisfeed_in.sch: demodulating choppers at the folding nodes (XSF), at the PMOS cascode sources (XST) and for the gain-boost amplifiers (XSG); benches/noise.sp lists chopped and unchopped devices
     - built; the noise bench counts sisfeed_in's chopped devices at 512 kHz and every other one in band: 9.98 / 12.71 / 13.67 / 7.66 nV/rtHz at tt / ss_cold / ss_hot / ff_hot, an estimate (CI sign-off run of facdd5b, schematic)
   * - R3
     - Feedforward signs unstated; a non-inverting hook-up passes a magnitude-only gain bench
     - doc/design.md, Polarity; post/loop.py checks the sign of T and of every path e -> y_k at 1 kHz and 1 MHz; post/gain.py fails unless the phase is 180 +- 5 degrees
     - shown at every corner in the CI sign-off run of facdd5b, schematic: every path sign as planned (post/loop.py fails otherwise), gain 30.0120 / 30.0120 / 30.0120 / 30.0120 dB at phase 180 degrees
   * - R4
     - Gain and offset benches ignore the source resistance; rsil end resistance
     - every bench states 0.1 Ohm a side; gain from the IP's pins; offset over 1 + Rf/(Rin + Rs); sisfeed_gain30 of one 10 um x 149.4 um rsil unit (Rf 19 units, Rin 3 in series x 5 in parallel)
     - built; gain 30.0120 / 30.0120 / 30.0120 / 30.0120 dB from the pins at tt / ss_cold / ss_hot / ff_hot (CI sign-off run of facdd5b, schematic)
   * - R5
     - The output stage's loaded gain halves w5
     - benches/loop.sp and loop0.sp keep Rf and the 500 Ohm + 20 nF load on the amplifier side of the break (Middlebrook's two injections) and print the lowest gain margin below the crossover
     - met: pm_30db 67.2 / 58.8 / 64.0 / 76.2 and pm_0db 78.2 / 80.7 / 77.5 / 66.4 degrees at tt / ss_cold / ss_hot / ff_hot (CI sign-off run of facdd5b, schematic)
   * - R6
     - Overload: windup of slow integrators; summers that neither side wins
     - bypass tails It/8 (sisfeed_sum) and a degenerated S2 bypass pair; integrator clamps in sisfeed_gmc and sisfeed_in; benches/overload.sp prints y1..y4 at the end of the hold, runs 600 us after the step
     - met: the clamps of I2-I4 now release at once (a pull-up on their PMOS mirror nodes, which had let go as 1/t), C1 265 um damps the slowest closed-loop pair; the bench integrates by the trapezoidal rule, its records bridging the stops of the 150 mV hold; settle_us 108.98 / 116.80 / 112.89 / 108.98 at tt / ss_cold / ss_hot / ff_hot (CI sign-off run of facdd5b, schematic; attempts in doc/failures.md)
   * - R7
     - Supply rejection: frozen chopper exposes I1's load mismatch; VCM = VDD/2 carries ripple
     - VCM made from the bias current (about 1.48 V at tt), not from VDD; cascoded tail in sisfeed_in; benches/psrr.sp holds the source common mode on its own source
     - met: psrr worst of 10 samples 116.1 / 113.2 / 114.2 / 115.5 dB at tt / ss_cold / ss_hot / ff_hot (CI sign-off run of facdd5b, schematic); VCM moves 0.4 to 0.6 mV per volt of supply (benches/blocks/sisfeed_bias_tb.sp)
   * - R8
     - The start-up check can pass a bias that never starts
     - benches/startup.sp: whole sisfeed from VDD = 0, CLK running, 13 bias currents within 5% of the forced-start operating point, VCM and output common mode within 50 mV, load voltage within 1 mV; fails if never
     - met: start-up 6.91 / 8.86 / 6.90 / 4.96 us after a 1 us ramp and 0.00 / 0.00 / 0.00 / 0.00 us after a 1 ms ramp at tt / ss_cold / ss_hot / ff_hot (CI sign-off run of facdd5b, schematic)
   * - R9
     - C2..C4 counted twice
     - spice/sisfeed_amp.spice holds C1 only; C2..C4 are in spice/sisfeed_int.spice only; Cm in sisfeed_out
     - shown by reading spice/sisfeed_amp.spice and spice/sisfeed_int.spice: each capacitor once
   * - R10
     - The offset bench assumes a settled start
     - post/offset.py fails when the log shows ngspice's transient fallback for the operating point
     - built; every offset run starts from a Newton-converged operating point (post/twopass.py fails a log with the fallback); offset met in all 40 samples (CI sign-off run of facdd5b, schematic)
   * - 2nd-1
     - y1's 0.2 V clamp stops I1 from cancelling S2/I2 offset
     - I1's clamp moved to about +-0.75 V differential at tt; S2's bypass pair degenerated (rhigh) for a wide linear range; offset row under mismatch
     - fixed: I1's clamp knee comes from VCM over rhigh, 0.67 to 0.73 V at the four corners (doc/failures.md); offset met at every corner under mismatch (CI sign-off run of facdd5b, schematic: -1.70 to 1.79 (-3.11 to 3.51) / -1.84 to 1.98 (-3.38 to 3.90) / -1.28 to 1.79 (-3.29 to 3.65) / -3.13 to 2.51 (-4.93 to 5.37) uV, mean +- 3 sigma in brackets)
   * - 2nd-2
     - A 10 Hz VCM filter takes tens of ms; the start-up bench passes a dead amplifier
     - VCM from the bias with a fast RC; the startup bench also holds VCM and the output common mode to 50 mV of the operating point
     - fixed in the design (VCM from the bias with a fast RC) and in the startup bench's checks; startup met at every corner (CI sign-off run of facdd5b; in the run of 6377493 the 1 ms ramp at ff_hot had ended early, a fault of post/records.py fixed since)
   * - 2nd-3
     - Clock duty error turns I1's raw offset into residual offset
     - CLK duty limit in the datasheet from I1's offset; the offset bench at both duty limits
     - built: the duty limit (50 % +- 0.08 %) is stated in doc/design.md from I1's raw offset; `make duty` runs the offset row at both limits, outside CI: all 20 runs met, mean +- 3 sigma -4.55 to 5.28 uV at 49.92 % and -5.76 to 5.84 uV at 50.08 % (doc/duty.md, tt, schematic)
   * - 2nd-4
     - post/overload.py fails if, over the last 100 us, OUTP-OUTN or the output common mode moves more than 1.25 times (plus 20 uV) the ripple of a run at 20 mV with no overload over its settled last 20 us
     - post/overload.py fails if, over the last 100 us, OUTP-OUTN or the output common mode moves more than 1.25 times (plus 20 uV) a run at 20 mV with no overload
     - fixed in the bench (post/overload.py, tested with a planted 3 MHz oscillation and a 1 mV one at 40 kHz in tests/test_posts.py); no corner showed an oscillation (tail 18.3 / 5.5 / 8.6 / 17.2 uV peak-to-peak against 59.4 / 9.6 / 18.6 / 17.2 uV of the reference) and settle_us was 108.98 / 116.80 / 112.89 / 108.98 at tt / ss_cold / ss_hot / ff_hot (CI sign-off run of facdd5b, schematic)
   * - F1
     - 'Transient op' kept as the operating point of every .ac and .noise bench
     - post/twopass.py: per CLK state Newton, or Newton from a settled transient's nodeset; a final log with 'Transient op' fails the run
     - built; in the CI sign-off run of facdd5b (schematic) every bench found its operating point at every corner and sample, the samples by Newton from their bench and corner's mismatch-free point (doc/failures.md)
   * - F2
     - Newton fails from the default start; bisection unfinished
     - scratch bisection at four corners (doc/failures.md): DC loop gain beyond double precision, and the static clock buffer's leakage-only nodes
     - cause found; the first cannot be mended within the rows, so benches are seeded; open for the clock buffer
   * - F3
     - current-mode choppers break before they make
     - sisfeed_in: make-before-break demodulator phases (overlap 1.3 to 2.8 ns), break-before-make input chopper; block bench prints both
     - fixed on the block bench at four corners. The whole amplifier's chopping transients had stopped at clock edges: a whole gate transition of I1's clock logic inside one step sent the compiled models' Newton iterate to tens of kV and then NaN (doc/failures.md). Two unloaded sources put four corners in each CLK edge and the cap is 100 ns; in the CI sign-off run of facdd5b, schematic every chopping record of gain, power, offset and start-up finished in one run but the 1 us start-up at ff_hot (4 runs), and overload's records took 13 to 18 runs a corner (its 150 mV hold, bridged by post/records.py)
   * - F4
     - CI took 64 minutes
     - benches budgeted: records trimmed where the figures do not move (gain 0.4 ms, start-up 21 chop periods past the ramp, overload 350 us after the step), checkpointed records, cheap seeds
     - met for the 45-minute bound, over the 30-minute aim: the CI sign-off run of facdd5b took 2457 s (41 minutes) on 8 cores and 256.5 CPU-minutes of its whole process tree (README lists the benches), against 107 minutes and 432 CPU-minutes for 0bf117a
   * - F5
     - pm_cmfb 45.8 at tt, 35.7 at ff_hot
     - I1's CMFB capacitors 6.1 pF; benches/cmfb.sp
     - met at all four corners in a clean-clone CI run: 67.2 tt, 70.9 ss_cold, 69.2 ss_hot, 61.1 ff_hot degrees
   * - F6
     - schematics written by generators
     - redraw by hand in xschem
     - fixed: every leaf cell drawn by hand in xschem (sisfeed_in first; then sisfeed_bias, sisfeed_sum, sisfeed_sum2, sisfeed_gmc, sisfeed_out, sisfeed_gain30, sisfeed_gain0), each new netlist's sorted device lines identical to the generated one's and netgen: circuits match uniquely; the generators removed
   * - F7
     - review table in the wrong file
     - this file
     - fixed
   * - R11
     - no working seed for a static clock
     - post/twopass.py routes: Newton from the bench and corner's shared mismatch-free point, the other state mirrored, short ramps, settle from the other state, mismatch-free state
     - built; seeds shared between the runs of a bench and corner (post/twopass.py, <out>/spec/opseed); in the CI sign-off run of facdd5b every seed converged, 24.5 CPU-minutes of seeding in all (118 in the run of 0bf117a); seed-only runs of every two-state and sample bench at the four corners converged with their health met, at a fifth of the old routes' CPU (doc/failures.md)
   * - R12
     - both CLK states need their own operating point, and their health
     - post/twopass.py per state; post/health.py bounds bias, common mode, knees, supply current
     - built; with the 25u/5u bias mirrors every mismatch sample of offset and psrr passed the bias bound in the CI run of 391e124 (psrr met, 114.6 dB worst) and again in the CI sign-off run of facdd5b (113.2 dB worst)
   * - R13
     - a DC-step gain is not the row's figure
     - benches/gain.sp: 1 kHz sine, chop-period means, fit over 0.1 to 0.4 ms
     - met: 30.0120 dB at tt, ss_cold, ss_hot and ff_hot (CI sign-off run of facdd5b, schematic)
   * - R14
     - run budget counted runs, not chopping time
     - CPU time per run written to cpu.txt; per-bench table in doc/failures.md
     - built: CPU time per run in cpu.txt; per-bench totals of the CI sign-off run of facdd5b in the README (256.5 CPU-minutes, 2457 s); points and CPU a chop period by cap, edge sources and integration in doc/failures.md (142 to 195 points, 1.3 to 1.8 s at tt); over the 30-minute aim, within the 45-minute bound
   * - R15
     - noise post told devices by instance name
     - post/noise.py tells them by the nets they touch inside the choppers; tests/test_noise.py on schematic and extracted naming
     - fixed
   * - R18
     - overload's 20 mV operating point fails the supply-current bound (10.74 % at tt, 26.46 % at ss_cold): the class-AB output carries about 158 uA a side of the network's current
     - post/health.py: each output's sourced current from the deck's sources (drive=vsp,vsn), and what it adds to that side's supply-side device by a class-AB table measured on sisfeed_out with a current forced into its outputs (benches/blocks/sisfeed_out_force.sp, scripts/class_ab_table, four corners); tests/test_health.py
     - fixed: the 20 mV operating point (scratch copy of benches/overload.sp, schematic) at 1.51 / 1.26 / 0.03 / 0.09 % at tt / ss_cold / ss_hot / ff_hot, from 10.74 / 26.46 / 4.43 / 2.76 %; bound kept at 10 %
   * - F10
     - overload recovery at tt about 187 us of 200 (6 % margin), slower corners unmeasured
     - the clamp pull-ups of sisfeed_gmc (PU1/PU2) and C1 265 um (doc/failures.md, attempts 1 to 4); benches/overload.sp at every corner
     - met: settle_us 108.98 / 116.80 / 112.89 / 108.98 at tt / ss_cold / ss_hot / ff_hot (CI sign-off run of facdd5b, schematic); 108.98 at tt and 112.89 at ss_hot again in 1100 us records (scratch copies of benches/overload.sp, schematic)
   * - F11
     - the overload deck's meas ... find par('...') inside .control failed ("no such vector")
     - the deck's measures moved to post/overload.py, which takes y1..y4 and OUTP-OUTN at 99 us from the record (tests/test_posts.py); every chopping bench's post script ran to its end
     - fixed: y1 / y2 / y3 / y4 at the end of the hold -0.805 / -0.251 / -0.253 / -0.253 V at tt, -0.798 / -0.189 / -0.191 / -0.191 V at ss_cold, -0.791 / -0.293 / -0.295 / -0.295 V at ss_hot, -0.798 / -0.356 / -0.356 / -0.356 V at ff_hot (CI sign-off run of facdd5b, schematic)
   * - F13
     - after overload the chop-period mean drifted 55 uV from 300 to 700 us at tt, so settle_us moved with the final window (154, 183, 187 us)
     - 1100 us after the step at every corner (scratch copies of benches/overload.sp), settle_us by post/overload.py's functions against final windows 300-400, 500-600, 700-800 and 1000-1100 us
     - fixed by the clamp pull-ups: 108.98 / 116.80 / 112.89 / 108.98 us at tt / ss_cold / ss_hot / ff_hot at every window; the chop-period mean equal to the nanovolt from 250 us after the step on, and every saved node still at ss_cold; the figure is the long record's for every record from 222 / 219 / 203 / 226 us after the step on (doc/failures.md)
   * - F8
     - CI ran past its 120 minutes three times (668 CPU-minutes at 391e124: seeding 385, stopped attempts 128)
     - checkpointed records (post/records.py) in place of whole reruns; seeds (post/twopass.py); records trimmed where the figures do not move (gain 0.4 ms, start-up 21 chop periods past the ramp); the 1 ms start-up at a 100 ns cap; overload by the trapezoidal rule; offset_duty as `make duty`; CI's time and CPU-minutes printed by .ci/run
     - met for CI's 45-minute bound: the CI sign-off run of facdd5b took 2457 s (41 minutes) on 8 cores and 256.5 CPU-minutes of its whole process tree, against 107 minutes and 432 CPU-minutes for 0bf117a; 7 % over the 240 CPU-minutes aimed at, so a 2-core machine would take about 128 minutes, past its 120 (open, README)
   * - F9
     - every stop is a NaN of the compiled models, and ngspice retries from it
     - post/records.py: one run a record, paused every chop period to write the node voltages; after a stop a fresh run from the last checkpoint (.ic, sources shifted) bridges it with another cap or by gear; tests/test_records.py joins a stopping record to the uninterrupted one on a small deck; `make joins` on the gain sine, the 1 us start-up and overload at tt
     - built: no row of the CI sign-off run of facdd5b is pending because a run stopped; its records met 30 stops (overload 29 over four corners, in the 150 mV hold and at the step; the 1 us start-up at ff_hot 1) and every one was bridged; in the CI sign-off run of 6377493 the 1 ms start-up at ff_hot had ended early on a pause that post/records.py took for a stop (fixed since; 0.00 us in the CI sign-off run of facdd5b)
   * - F12
     - review states from the fallback era
     - this table, from the CI sign-off run of facdd5b
     - fixed
   * - R16
     - the budget is spent before seeding: 10,300 chop periods at 1.6 s
     - points and CPU a chop period by cap, edge sources and integration (doc/failures.md: 142 to 195 points, 1.3 to 1.8 s at tt; the edge corners kept, no stop in 11 sequences); records trimmed; offset_duty outside CI
     - built: offset 76.5, overload 56.4, start-up 54.5, gain 24.7 CPU-minutes of 234.4 in the CI sign-off run of facdd5b (README); the edge corners stay (no stop in 11 step sequences; without them 1.18 s a period against 1.45 but a stop every 67 periods)
   * - R17
     - restarts at every segment fail all caps about 7 % of the time
     - checkpoints inside one run (`stop when`, `resume`); a fresh run only after a stop, with other caps and gear, from the last or the one-before checkpoint; progress counted past half a chop period
     - built: tests/test_records.py (a stopping record joined to the uninterrupted one, a stop before the first checkpoint fails, a record that goes on until its post passes); in the CI sign-off run of facdd5b overload's records took 13 to 18 runs a corner
   * - R19
     - a start-up record ended before VDD reached 90 % could pass
     - post/startup.py counts the 20 held chop periods from the end of the supply ramp (tests/test_posts.py, a 1 ms ramp ending 10 and 21 periods after it); the record goes on while the post fails, up to 250 us after the ramp
     - fixed: start-up 0.00 us after a 1 ms ramp at every corner, counted from the ramp's end (CI sign-off run of facdd5b, schematic)
   * - R20
     - a join checked on power or offset never shifts a source
     - `make joins` (scripts/joins): gain (shifted sine), the 1 us start-up (after its uic start, shifted supply ramp) and overload (shifted input PWL) made from runs of 10 chop periods on two grids 5 periods apart, against the whole records
     - shown at tt (doc/joins.md): gain 30.012 dB and -180 degrees whole and on both grids; start-up 6.911 us whole, 6.902 and 6.905 joined (the first point past 90 % of VDD placed differently); overload settle_us 108.984 us whole and on both grids, y1..y4 at the hold within 3 uV
   * - L1
     - the input pair's matching in layout: gradients and well edges reach M1 and M2 unequally
     - layout/sisfeed_in.tcl: M1 and M2 as four units each, common centroid ABBA over BAAB about the block's axis, two-finger dummies at the row ends, each unit in its own guard ring on the tail; offset and psrr rows under mismatch on the extraction
     - built; offset met in the 38 samples that gave a figure and in the two ff_hot samples whose own figures were printed (mean +- 3 sigma -13.36 to 11.26 / -17.98 to 16.18 / -15.95 to 14.06 / -11.20 to 8.66 uV at tt / ss_cold / ss_hot / ff_hot), psrr worst 116.5 / 110.1 / 113.7 / 114.7 dB (sign-off run of 55aad0a, extracted sisfeed_in); open in signoff/pending for ff_hot samples 5 and 6 (I2's common-mode health bound, L4)
   * - L2
     - the choppers' switches and phase wires in layout: a chopper whose two sides differ injects unequal charge
     - the input chopper, both demodulators and the booster chopper placed in mirror about the pair's axis, each switch facing its partner; phase tracks shared by both sides; the ripple deck prints the overlap and non-overlap of the extracted block (rows overlap and nonoverlap of signoff/sisfeed_in.toml)
     - met: overlap 4.08 to 7.72 ns, non-overlap 1.26 to 1.96 ns at the four corners (sign-off run of 55aad0a of signoff/sisfeed_in.toml); the phase wiring stretched the overlap from 1.9 ns at tt on the schematic to 5.6 ns (doc/failures.md, sisfeed_in layout), which fits the offset's growth in L1 (not separated)
   * - L3
     - wiring asymmetry turns supply ripple and clock edges into a differential error
     - each differential pair's tracks and spines side by side between vss shields, tracks across whole rows; the extraction's pair-to-net capacitances compared with their mirrors; the ripple row on the extracted block
     - fixed: every such capacitance within 1 fF of its mirror (it had been 26 fF apart from VDD to OUTP and OUTN, 15 fF from pi1 to g1 and g2); ripple 1.13 / 0.59 / 0.77 / 0.61 uV at tt / ss_cold / ss_hot / ff_hot against 124 to 295 uV first (signoff/sisfeed_in.toml, run of 55aad0a; doc/failures.md)
   * - L4
     - I2's output common mode at ff_hot under mismatch reaches the benches' 50 mV health bound
     - post/health.py's bound on every stage's common mode; offset and psrr samples at ff_hot
     - fixed: S2 gives I2's load the current that S3-S5 give theirs (MCB1, MCB2 in sisfeed_sum2); y2's common mode -24.5 to +30.2 mV over the 80 offset and psrr samples of the CI sign-off run of 60a52c1 (it had been -18.2 to -50.6 mV at ff_hot in the run of 55aad0a); offset and psrr stay open for one ss_cold sample at the bias-current bound (signoff/pending)
   * - L5
     - one PSP instance a finger makes every record dearer
     - layout/merge_fingers.py (tests/test_merge_fingers.py): the project's extraction, Magic's with each device's fingers merged; signoff checks it against the schematic and Magic's capacitance
     - fixed: power record at tt 50.6 s of CPU against 87.3 s with one device a finger and 48.5 s on the schematic; 220.2 CPU-minutes of ngspice in the whole sign-off run of 55aad0a against 234.4 in facdd5b's (gain at chgtol 1e-12 included)
   * - M1
     - the model must agree with the transistors on loop gain at 1 kHz (within 3 dB), its parameters from block runs of the same corner
     - model bench (model/bench.py): block runs of model/blocks/ seeded from the amplifier's converged operating point, model/extract.py, Icarus; row model_loop_gain
     - met: model less transistors 2.13 / 0.17 / 0.83 / 2.62 dB at tt / ss_cold / ss_hot / ff_hot (CI sign-off run of 1491abc, extracted sisfeed_in); THD on the model -219.8 to -225.2 dB
   * - M2
     - a model with no bench around it can drift from its own equations
     - tests/model_tb.sv (make test, in CI): closed-loop gain and sign, loop gain against the model's small-signal equations, offset with CLK static and at duty 48, 50 and 52 %, supply rejection, overload recovery; exits non-zero on a miss or a non-number
     - built: every check passes (tests/test_model.py)
   * - M3
     - planted faults and the runs that catch them
     - [[fault]] entries: miller_unloaded (cells/sisfeed_out.sch, Miller capacitors at twice their area) caught by pm_30db; c1_side_halved (spice/sisfeed_amp.spice, C1 at half its side) caught by the project row model_nesting of the model bench (the model's f1 to f5 rise stage by stage); pair_drain_crossed (layout/sisfeed_in.tcl) caught by lvs of signoff/sisfeed_in.toml
     - miller_unloaded and pair_drain_crossed caught (CI run of 72c7230); c1_side_halved open: model_nesting fails at tt (f1 42.5 kHz past f2 21.9 kHz) but the fault copy's ss_cold I1 block run fell to the transient fallback, so signoff counts no catch (signoff/pending)
   * - M4
     - sisfeed_bias's MP9, drawn as a diode in the size note, has its gate on the higher end (found when the schematic was redrawn)
     - doc/failures.md, sisfeed_bias (one operating point at tt, schematic)
     - open: VCM 1.42 to 1.48 V at the four corners through a junction drop; drawn as a diode VCM rose to 1.53 to 1.63 V (bias bench, schematic), reverted until a whole sign-off at ss_cold (signoff/pending)
