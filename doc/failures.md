# Design failures

Each failure met while designing sisfeed: what failed, its cause, and its fix. Figures name the
bench, corner and view (schematic, model or extracted layout) that gave them.

## sisfeed_bias
- **Core cascode in triode.** A two-diode stack as the cascode gate of the beta multiplier left
  MN1C at Vds of about 65 mV (benches/blocks/sisfeed_bias_tb.sp, tt, schematic). Cause: the
  wide-swing connection, with MN1's gate at the cascode's drain, needs the cascode gate below
  Vgs1 + Vgs(cascode). Fix: cascode gate = Vgs of a cascode replica + I·R2 (rhigh, 0.4 V); with
  a constant-gm bias I·R tracks Vov, so it holds at every corner.
- **VCM far from 1.5 V.** Two NMOS diodes at W/L = 0.5 gave 2.3 to 2.9 V, spread over the
  corners. Cause: overdrive and body effect of small diodes. Fix: a PMOS diode in its own well on
  an NMOS diode, both 16 um / 2 um: 1.40 to 1.60 V over the four corners.
- **Start-up pull-up too strong.** At 0.5 um / 40 um it drew 1.15 uA for good. Fix: 80 um long,
  0.6 uA; start-up still about 1.1 us from a 1 us supply ramp.
- **Bench trap.** In a .control block a `let` vector of the op plot is not visible after a dc or
  tran run ("RHS invalid"). Fix: carry it in a variable, `set x = "$&vec"`.

## sisfeed_in (benches/blocks/sisfeed_in_tb.sp, schematic)
- **Tail in triode.** The cascode bias diode (1u/5u, then 2u/1u) left the tail source MT1 at
  0.16 to 0.18 V. Cause: the cascode gate first too low, then still too high. Fix: MB5 1u/1u,
  MT1 at Vsd of about 0.3 V.
- **Output common mode 0.1 V high.** Cause: a low-gain CMFB (degenerated pairs into a diode)
  controlled only 30 of 136 uA, so the fixed mirrors' error needed 0.1 V of CM error. Fix: the
  CMFB controls half of each sink, and the output-side sense currents are subtracted through a
  mirror (twice the sensitivity): 7 mV at tt.
- **A bad operating point accepted.** A failed .op fell back to the transient op with the output
  common mode at 0.58 V and KCL unbalanced. Fix: itl1=1000 and nodesets in the bench.
- **1/f of the unchopped NMOS gain-boost amplifiers** reached the input at 121 nV/rtHz at 1 Hz.
  Cause: each booster moves its folding node, and the folding node's conductance (about 12 uS)
  turns that into current into y1 at DC. Fix: the boosters sense the folding nodes inside the
  chopper and drive the cascode gates through a chopper of their own (SG1-SG4), and are larger
  (40u/4u, loads 8u/8u): 0.94 nV/rtHz at 1 Hz unchopped.
- **Output common mode oscillating rail to rail,** with CLK static. Cause: a high CMFB unity
  frequency into about 0.3 pF of output capacitance. Fix: 2.4 pF cap_cmim from each output to
  VSS (1 pF still rang, 2 pF settled).
- **Asymmetric schematic** after a resize (one twin edited, not the other) put y1 on its clamp.
  Fix: both edited; every twin carries its own size in the schematic.
- **Bench: the static-high CLK case ran low** (`if $st eq high` does not compare strings in
  ngspice); fixed by looping over the numeric level. **Bench: g1 and noise figures failed
  silently** (vectors of an earlier plot; `[0]` on noise scalars); fixed with `set` values and
  single-point .noise runs.
- **Open: the y1 clamp's knee moves with the corner:** 0.52 V at ff_hot, 0.75 V at tt, 1.02 V at
  ss_cold (differential). Cause: the knee is about (IBIAS/2) RK + dVgs, which follows rhigh and
  the threshold. Not yet fixed; ff_hot breaks the +-0.6 V linear range that the second review's
  case 1 asks for.

## sisfeed_sum, sisfeed_sum2, sisfeed_gmc (benches/blocks/sisfeed_int_tb.sp, schematic)
- **Generated schematic shorted drain, source and bulk** of a PMOS: its drain label's wire was
  drawn upward through the bulk pin. Fix: every label wire points away from the symbol's body.
- **The integrator clamp could not hold a saturated summer.** It only pulled current out of one
  folding node; cancelling 8.4 uA that way needs about 17 uA, half of it common mode, beyond the
  CMFB's +-3.75 uA. Fix: the excess is pulled from one folding node and pushed into the other by
  a PMOS mirror, so the clamp current is purely differential.
- **The clamp first held at 0.29 V.** The sense pair's effective resistance (rhigh plus 2/gm) was
  about 290 kOhm. Fix: 0.75 uA threshold, 100 kOhm between the sense sources, x60 output: it
  starts at 0.19 V and holds 8.4 uA by 0.25 V.
- **S2's gt/gb was 82, not 100 to 170.** With two bypass devices a side, gb2 = 2/(RD + 2/gm),
  twice the figure sized for. Fix: Ib = It/16 in two half tails, 2u/4u devices, RD = 1 MOhm:
  gt/gb = 130, linear to +-0.83 V.
- **The I2 -> I3 chain's operating point did not converge** (about 140 dB from e to y3). Fix in
  the block bench: reltol 1e-3 and abstol 0.1 nA; figures from .ac and one transient, no DC
  sweep.
- **The gmc's CMFB rang** with 27% overshoot with 1 pF on each output. Fix: 2 pF each.
- **gt was 126 uS with 160u/1u through pairs.** Fix: 320u/1u for S3-S5 and 480u/2u for S2.

## sisfeed_out (benches/blocks/sisfeed_out_tb.sp, schematic)
- **Peak output current 2.35 to 2.56 mA at ss_hot** on the first overdrive step, under 3 mA.
  Cause: the output swings to within 0.12 V of the rail and the load sets the current (rsil's
  500 Ohm is higher at 85 C); the 3 mA of the plan is set at ss_cold, where it is met (3.29 /
  3.57 mA). A second look (same bench, four corners): the bench's load was rsil + cap_cmim, about
  670 Ohm at ss_hot (wcs, 85 C), so the load capped the first step at 2.8 mA for any output stage.
  Fix in the bench: the ADC's filter as 500 Ohm + 20 nF, as the sign-off benches load it. Then
  (source/sink, mA, OUTP / OUTN) ss_hot 3.14 / 4.99 / 4.99 / 2.88, ss_cold 3.06 / 5.04 / 5.02 /
  3.31, tt 3.77 / 5.82 / 5.75 / 3.32, ff_hot 4.58 / 6.50 / 6.57 / 3.32; on the full-swing
  reversal step the stage gives 5.0 mA sink and 4.99 mA source at ss_hot. The 2.88 mA sink at
  ss_hot is the load's own limit: from VCM (1.48 V) into 500 Ohm to 0 V at most 2.96 mA can flow,
  and the output reaches 0.14 V with the NMOS gate fully driven (MNO 100u wide gave only 3.01 mA).
  The plan's 3 mA a side at ss_cold is met.

## Whole amplifier (spice/sisfeed_amp.spice, schematic, tt)
- **A notch in the loop gain at 12 to 15 kHz** (benches/loop.sp): |T| fell 20 dB in a tenth of a
  decade and the phase dipped by 100 degrees. Cause: the bypass corners, as first sized by guess,
  sat where the nested polynomial's zeros come close to the imaginary axis (w3 (w4 - w2) only 1.3
  times w4 w1). Fix: each capacitor sized from the measured transconductances, an integrator
  being gt/(4 pi C) with C floating across its outputs: C1 235 um, C2 143 um, C3 103 um, C4 80 um
  squares, for corners of about 15, 22, 45 and 75 kHz.
- **The loop gain came back to 0 dB near 1 GHz.** Cause: a voltage injection alone is exact only
  while the input pair's gates load the network far less than its 61 Ohm; the 800 um pair's
  capacitance does not at hundreds of MHz. Fix: Middlebrook's voltage and current injections,
  joined exactly.
- **The phase jumped 100 degrees between two points** of a 20-points-a-decade sweep through the
  bypass corners, so unwrapping picked the wrong turn. Fix: 200 points a decade, and
  post/measure.py refuses a sweep whose phase moves more than 90 degrees between points.
- **Chopping transients stopped with "timestep too small"** at clock edges (trouble reported at
  the input node vip), with gear at reltol 1e-4 after 271 us (benches/gain.sp, tt), with
  trapezoidal integration at reltol 1e-3 after 25 to 30 us, once a signal was applied (a run with
  the inputs at rest passed). Options (itl4, minbreak, abstol, vntol, chgtol), slower clock edges,
  an ideal gain network and ideal chopper phases did not change it. Fix in the benches: the
  transient step held to 5 ns; the gain bench then ran its 1.1 ms at tt (30.012 dB).
- **Open: I1's output common mode jumps at every chopper edge.** Saving every node of a failing
  run (20 mV in, tt) showed y1's common mode between 1.1 and 2.4 V (VCM 1.48 V). Cause: the clock
  buffer of sisfeed_in makes non-overlapping phases, so in the gap the folding nodes, which carry
  the input pair's 120 uA, have no path and run to a rail; each edge kicks y1's common mode by
  hundreds of mV. Tried: make-before-break phases (each phase on fast and off slowly, asymmetric
  drivers). y1's common mode then stayed within 5 mV of 1.486 V over 60 us at 20 mV with a 50 ns
  step, but the operating point of the gain, power and loop benches no longer converged by
  ngspice's transient fallback at tt, so the gain row could not be measured; reverted for now.
- **I1's output common mode collapsed from 1.5 to 0.6 V during a power-up run** (a settling
  transient of benches/loop.sp from 0 V with CLK static, tt), with the NMOS cascode gates rising
  from 0.48 to 1.34 V, and the run stopped there. Likely cause: gain-boost amplifiers with 54 fF
  at their outputs have a unity frequency near the folding-node pole. Tried: 1 pF at each booster
  output (CA1 to CA4). Power-up then got past that point but stopped at the bias cell's start-up
  event (VDD near 1.3 to 2.6 V), and the loop bench's operating point no longer converged by the
  transient fallback at tt; reverted to 54 fF. Open.
- **Power-up ramps stop at the bias cell's start-up event** in the whole amplifier (a 1 us and a
  20 us supply ramp, tt), though sisfeed_bias alone starts cleanly from a 1 us ramp. Open.
- **Newton does not find the operating point of the whole amplifier from its own start.**
  Bisected at tt, ff_hot, ss_cold and ss_hot with scratch decks (schematic, CLK static high and
  low, 30 dB and 0 dB networks): from ngspice's default start only the 30 dB network at ff_hot
  converged, in either CLK state; every 0 dB case, every other corner and two mismatch samples at
  tt failed, each failed Newton run ending in NaN node voltages (itl1 2000 did not help). Two
  causes were found. (1) The DC loop gain: from a state settled by a 300 us pseudo-transient, an
  .ac sweep puts the loop gain above 310 dB below 10 Hz, with a random phase below about 30 Hz
  (the small-signal solution has lost its digits); at that Newton solution e = -4.1e-12 V with
  OUTP-OUTN = 1.3e-10 V, so the solution is accepted because its updates fall under the
  tolerances, not because it is resolved. With resistors across C1..C4 (scratch only) 1 MOhm
  (116 dB at DC) converged at tt in both CLK states and 10 MOhm (212 dB) failed; but I1's own
  pole at 50 Hz or below (design-review R1) with the loop gain at 1 kHz at 110 dB or more needs
  about 140 dB or more at DC, above what converged, so this cause cannot be mended in the
  circuit without missing the offset plan or the loop_gain row. (2) sisfeed_in's clock buffer
  with CLK static: the stack node between the off PMOS of its NOR latch (nb1 with CLK high, na1
  with CLK low) is set by leakage alone, and the cross-coupled latch has a second state; the
  smallest failing case (I1 and S5 + I5 in the 30 dB loop, with the bias) converged once the 20
  clock devices were replaced by phase sources. Fix: every bench starts from a Newton solution
  seeded by a settled transient of the same corner, sample and CLK state (post/twopass.py), and
  fails on 'Transient op'; the clock buffer is to leave no node without a path and no latch in
  either static CLK state (see sisfeed_in).

## Operating points, chopping edges and run time (sign-off benches, schematic)
- **Chopping transients stop uncapped at the tenth clock edge** (power, gain, offset, overload at
  tt: 'timestep too small' at 19.53 us, "trouble with node vip"). Tried: gear, a 1 Ohm source,
  1 nF of source capacitance at vip/vin (stopped at the same time), the make-before-break
  demodulator phases; a 100 ns clock delay moved the stop to the fifth edge. A step held to 20 ns
  lets gain and power run (power 2.4198 mW at 5 ns, 2.4197 at 20 ns, 2.4197 at 100 ns: the figure
  does not move). Fix for now: the chopping decks hold the step to 20 ns. Open: the cause.
- **The same stop, second round of attempts** (benches/gain.sp at tt, run_low.sp of a
  `signoff sim gain` run rerun by hand for 6 to 100 us, one option at a time; all stopped): with
  the 20 ns step the gain run at tt now stops at 2.93 us (the CI run did too), and a run with
  TSTEP 1 ns and the 20 ns cap stopped at 594.7 us of 600. Uncapped, trapezoidal at xmu 0.2,
  gear, cshunt 0.1 fF, rshunt 1 TOhm, gmin 1e-10, itl4 40 and 200, vntol 0.1 mV with abstol 1 nA,
  minbreak 1 ps, a 10 Ohm and a 1 kOhm source, a 0.3 ns clock delay and a 500 kHz clock each
  stopped at a clock edge (a different edge for the delay and the 500 kHz clock). A clock from a
  behavioural source (the same 5 ns edges, no breakpoints) stopped at 0.93 us, in the high phase.
  What the saved runs show: (1) with trapezoidal integration the switches' internal nodes ring
  from step to step after the first edge (XSG1's internal source +-3.9 mV, pd1 +-1.2 mV, never
  decaying); gear removes the ringing but stops at the same edge. (2) A run restarted from the
  settled node voltages at the stop (.ic, sources shifted in phase) stopped at the same absolute
  time, so the stop does not come from the state reached there. (3) Every failure ends with the
  step cut by 8 down to ngspice's minimum: after a Newton attempt fails, ngspice's transient loop
  (src/spicelib/analysis/dctran.c) retries a shorter step from the failed iterate, not from the
  last accepted solution, so once one attempt diverges at an edge no shorter step recovers; the
  "trouble with node vip" names vip because it is the first node that is not a source's.
  Open: which device's evaluation makes the first attempt diverge at a clock edge.
- **Cause of the stop found: a NaN iterate that ngspice's compiled devices never leave**
  (benches/gain.sp at tt, run_low.sp of a `signoff sim gain` run rerun by hand, schematic). The
  run stops at 286.135 us, 2.2 ns into a falling clock edge. `show all` after the stop prints
  every device's currents and voltages as NaN, so the "trouble with node vip" is the first node
  whose value is NaN. ngspice loads the kit's compiled models (PSP 103 and r3_cmc, through OSDI,
  src/osdi/osdiload.c) at the last iterate in every mode, also in the retry after a failed step,
  where its built-in devices restart from their accepted states (MODEINITPRED); and neither
  Verilog-A model limits its voltages ($limit). So once one Newton attempt gives a NaN, every
  shorter retry starts from NaN and the step is cut to the minimum. The stop depends on the step
  sequence, not on the state:
  - itl4 at 3, 5 and 10 stopped at the same 286.135 us (the NaN comes within three iterations);
  - the same run paused at 286.131 us and resumed passed that edge, and a restart from the node
    voltages at 285.64 us (.ic, sources shifted in phase) passed it too;
  - a step cap of 19 ns instead of 20 ns ran all 600 us (30.012 dB, phase -180 degrees);
    18 ns stopped at 25.4 us, pivrel 0.01 at 38.1 us, trtol 1 at 67.4 us;
  - KLU could not take the nodesets: a node between two rsil resistors has no diagonal entry
    for KLU, and without those nodesets its own operating point fell back to 'Transient op'.
  The ramped seed stops for the same reason. A ramp run in the same ngspice run after a failed
  Newton starts from Newton's NaN node voltages. A fresh ramp stops or finishes depending on its
  step: loop bench, tt, CLK high: 100 ns stopped, 80 and 50 ns finished.
  Fix in post/twopass.py:
  - where Newton and its ramp stop, fresh ramped runs with 80, 50 and 125 ns steps are tried in
    turn, and so is Newton from each one's end;
  - a final run that stops with 'timestep too small' runs again with its step cap at 0.97,
    0.94 and 0.91 of the deck's (four attempts in all), and prints the cap it finished with.
  With this, the loop bench found its operating points at tt and ss_hot, where it had found
  none: loop_gain 165.45 and 158.08 dB, pm_30db 66.87 and 63.51 degrees, and pm_0db at ss_hot
  77.90 degrees (signoff sim, schematic). Still open: which device's evaluation gives the first
  NaN.
- **Overload stops in every attempt** (CI sign-off run, schematic, four attempts a corner with the
  step cap at 1, 0.97, 0.94 and 0.91 of 20 ns). Stops, in us: tt 14.9, 0.98, 12.0, 24.7;
  ss_cold 12.7, 19.1, 16.1, 14.7; ss_hot 15.9, 28.6, 52.1, 10.1; ff_hot 12.7, 8.9, 1.95, 20.7.
  All fall in the ramp or the hold of the 150 mV input, where y1..y4 sit on their clamps. There a
  NaN attempt comes within a few us whatever the step sequence. The operating point at 20 mV in also fails
  the supply-current health bound at tt (10.74 %) and ss_cold (26.46 %, bound 10 %). Open.
- **Four attempts were not enough for every chopping run** (CI sign-off run of 391e124,
  schematic). Gain finished at every corner, at ff_hot with the cap at 0.97. Four offset runs
  stopped in all four attempts: tt sample 9 at 16.6, 2.93, 0.98 and 6.84 us; duty 49.92 %
  sample 4 at 71.3, 22.5, 20.5 and 92.8 us; sample 9 at 69.3, 2.93, 2.93 and 0.98 us; duty
  50.08 % sample 4 at 18.6, 10.7, 29.3 and 10.7 us. The 1 ms start-up stopped in all four
  attempts at tt, ss_cold and ff_hot (the last attempts at 786, 913 and 705 us). Those rows stay pending.
  The stops also cost 128 of the run's 668 CPU-minutes. Open: the device whose evaluation gives
  the NaN.
- **Overload and the 1 ms start-up stop even at 20 ns** (14.9 us into the 150 mV hold; 494 us into
  the 1 ms ramp, tt). Open.
- **The ramped seed of the operating point stops in about half the cases** (gain tt CLK low, cmfb
  tt high, psrr sample 1, power/offset/noise ss_cold low); post/twopass.py then settles from the
  other CLK state's solution or from the mismatch-free solution. In one run at tt (loop and power,
  with the 4x bias mirrors below) every route stopped. Open.
- **The device that diverges at a clock edge found** (benches/offset.sp, tt sample 9, the run
  that stopped at 0.979 us with the step cap at 0.94 of 20 ns, rerun by hand with a build of the
  kit's PSP 103 Verilog-A that prints every device with a terminal voltage beyond 20 V; compiled
  by openvaf outside the repository, it stopped at the same time). The step from 979.242 to
  980.908 ns, 1.67 ns long, lies in CLK's falling edge (976.6 to 981.6 ns). In its first iterate
  the node between the PMOS pair of a NOR gate of I1's clock logic (nb1, XMD11/XMD12) stood at
  68.8 V; within a few iterates the other gates of the non-overlap logic (XME*, XMD*) and the
  switches' gates reached 1e4 to 1e5 V, and junction currents of the summers' devices became NaN.
  Cause: a whole gate transition inside one step, where the compiled models do not limit the
  Newton step as ngspice's built-in devices do. Fix in the chopping decks (gain, offset, power,
  overload, startup) and sisfeed_in's block bench: two sources that load nothing put four more
  corners into each 5 ns CLK edge; ngspice restarts its step at a tenth of the spacing after
  every source corner, so each edge is crossed in steps of 0.1 to 1 ns. The step cap goes from
  20 to 100 ns (a twentieth of a chop period). The same run then finished uncapped (2.34 uV), at
  100 ns (2.39 uV) and at 18.8 ns (2.36 uV); a 10-segment PWL clock gave 2.37 uV at 18.8 ns but
  stopped uncapped and at 100 ns at the end of its first period (its repeat point), so the clock
  stays a pulse source. With the corners (signoff sim, tt, schematic): all 30 offset runs of tt
  (10 samples, and 10 at each duty limit) finished at the first attempt, 3 sigma 4.60 uV and
  7.54 uV at 50.08 %; gain 30.012 dB (388 s of CPU); power 2.5454 mW; the 1 ms start-up ramp,
  which had stopped at tt in every attempt, finished (0 us), and the 1 us ramp gave 6.91 us.
  The start-up deck keeps 20 ns: at 100 ns its 1 us ramp stopped at 0.86 us, while the blocks
  wake up on the supply ramp, away from any clock edge. In the CI sign-off run of 3f4cfbb all 60
  offset runs (3 sigma 4.36 to 7.45 uV over the corners and duty limits), the four gain runs and
  the eight start-up runs (1 ms ramp 0 us at every corner) finished at their first attempt.
- **Run time of a chopping record** (points and CPU time a chop period of 1.953 us, signoff sim,
  schematic): with the edge corners and the 100 ns cap, gain at tt 151 points a period and 8.4 ms
  of CPU a point, 1.26 s a period (46434 points, 388 s for 0.6 ms); gain at ss_cold 151 points,
  8.6 ms, 1.30 s (46515 points, 399 s); offset at tt 158 points, 8.9 ms, 1.40 s (11223 points,
  99.6 s for 139 us). The 5 ns cap had cost about 7.5 s a period (power at tt). The figures did
  not move: gain 30.012 dB at tt and ss_cold, power 2.5454 mW at tt.
- **Where a chopping record's points go: the edges, not the step cap** (final decks of `signoff
  sim offset --corner tt --samples 2` (sample 2, 139 us), `signoff sim power --corner tt` and
  `signoff sim startup --corner tt --at tramp=1e-3`, rerun by hand from their own nodesets with
  one change each; schematic; iterations from `.options acct`, steadier than CPU time, which
  varied from 92 to 123 s for one and the same step sequence on the loaded machine). Offset,
  trapezoidal, with the edge sources: 152.7 points and 660 iterations a chop period at the 100 ns
  cap (vos -0.169 uV), 146.6 points at 200 ns (-0.226 uV), 142.7 points and 638 iterations at
  400 ns and uncapped (-0.245 uV). No step exceeded 368 ns, so every cap from 376 ns up gave the
  same step sequence; 82 of the 142 points a period lie inside the two 5 ns edges and 39 in the
  15 ns after them; no run with them stopped (11 distinct step sequences: caps 100 ns to
  uncapped, samples 1 and 2, power; the sequence is fixed by the cap and the circuit, not by
  TSTEP). Without the edge sources: 83 points and 504 iterations at 100 ns (-0.030 uV), 78 and
  492 at 150 ns (-0.075 uV; sample 1 0.458, with the sources 0.343 to 0.414), 76 and 492 at 194 ns
  (-0.107 uV); but 7 of 13 distinct sequences at caps of 94 to 200 ns, and all 4 at 300 ns and
  above, stopped at a clock edge 5 to 15 chop periods into the run (10.7 to 29.3 us), and no
  finished run stopped later. Gear with the edge sources: 194.8 points and 809 iterations at
  100 ns, 184.8 and 789 uncapped, vos -0.1620 uV at every cap; without them it stopped at 4.89 us
  in 9 of 12 caps. Power: 2.5454 mW at 100 ns and 2.54544 uncapped with the edge sources,
  2.54551 at 194 ns without. The 1 ms start-up ramp at 100 ns ran its 1.25 ms in 738 s of CPU
  (130 points a period) against 1034 s at 20 ns (201), t_us 0 in both, the bias currents in their
  5 % band for good from 413.72 and 413.70 us; the 1 us ramp at 100, 97 and 94 ns stopped at 0.80,
  1.52 and 0.78 us, and passed its first 30 us at 20 ns.
- **Seeding cost more than the benches' own runs** (385 of the 668 CPU-minutes of the CI run of
  391e124): each bench run settled its own operating point, most of them through a ramp that
  stopped first (psrr tt sample 1: 18 s for CLK high, 61 + 54 + 35 s for CLK low, against 1.7 s
  for each final .ac run). Newton from another mismatch sample's operating point of the same
  corner converges at once (psrr tt sample 2 from sample 1's nodeset: 1.2 s, to within 33 uV of
  its own solution). Fix in post/twopass.py: shared seeds. The first run of a bench at a corner
  settles its operating points as before, by whichever route, and leaves their nodesets in
  <out>/spec/opseed/; every later run of that bench and corner, of any sample or swept condition,
  converges by Newton from them (route 4, "shared"), and falls back to its own route if that
  fails. Runs that need a seed being made wait for it (a file lock). The offset runs at tt: one
  seeding (57 s of ramp), 29 shared (1.2 to 1.6 s each). Two first cuts failed: (1) only seeds
  from a state's own ramp were shared, so at ss_cold, where CLK high is settled from CLK low, every
  psrr sample repeated the four stopped ramps (13 minutes) while holding the lock, and the
  sign-off's workers stalled behind it (a CI run stopped by hand after 38 minutes with three
  ngspice runs left working); (2) seeds shared between benches converged for cmfb at tt but not
  for the loop and noise benches, where a failing Newton from the other bench's seed took up to
  100 s. Now the seeds of both states are written after any route, and each bench keeps its own.
- **A refactor of post/twopass.py broke the settle route** (CI sign-off run of c285237: psrr at
  ss_cold sample 1, cmfb and overload at ss_cold gave no value). Cause: settle_from kept a local
  list named `held` and then called the new helper `held()`, so every state that had to be settled
  from the other state's operating point ended in a TypeError; the two-sample psrr run at tt that
  checked the refactor never took that route. Fix: the list renamed; tests/test_health.py now
  runs own_points through the settle, nominal and failing routes with a stand-in for ngspice
  (both fail on the broken code). cmfb at ss_cold then gave 70.83 degrees by the settle route
  (signoff sim cmfb, ss_cold, schematic).
- **C1 at 303 um raised the input noise over its limit** (CI sign-off run of 420aeff, schematic:
  noise 16.57 nV/rtHz at ss_hot and 15.68 at ss_cold, limit 15; 11.94 at tt, 8.71 at ff_hot).
  Cause: at 1 Hz the noise of S2 and the stages after it reaches e divided by about w1/f, and w1
  falls as C1's area grows (unchopped part 14.84 at ss_hot against 9.20 at 235 um). Attempt 4:
  C1 265 um (w1 0.79 times): noise 13.67 at ss_hot and 12.71 at ss_cold, overload settle_us
  112.89 at ss_hot and 116.80 at ss_cold (gear, first attempt); with 235 um (the pull-up alone)
  the same runs gave 11.79 / 10.74 nV/rtHz and 169.53 / 181.25 us (signoff sim noise and
  overload, ss_hot and ss_cold, schematic). Kept: 265 um. Every other row of that CI run was met
  at every corner and sample (loop0 at ff_hot aside, below).
- **The settle route stopped in its own clock edge** (CI sign-off run of 420aeff: loop0 at
  ff_hot, where CLK high found no point by Newton or any ramp and was settled from CLK low; the
  settling transient stopped at 1.005 us, the end of its 5 ns CLK edge, trouble at clk). Four
  breakpoints inside the 5 ns edge still stopped (1.003 us); a 50 ns or 200 ns edge ran the 300 us
  through. Fix: the settling run's edge is 50 ns (it is a seed, not a figure); loop0 at ff_hot
  then gave pm_0db 66.42 degrees by the settle route (signoff sim loop0, ff_hot, schematic).
- **Three operating points missed at C1 265 um** (CI sign-off run of c291617, schematic; the same
  three in a clean-clone `.ci/run` of bee9cfe): loop at ss_hot, loop0 at ff_hot and offset at tt
  sample 1 (with its duty run). Two causes. (1) Newton from a settled run's end fell into NaN
  (loop ss_hot CLK high: from every ramp's end and from the settle run's end), though that end
  lay within 1e-8 V of the other state's converged point on every node but the clock logic's.
  Rerun by hand, Newton from the same settle run's point 10 us before its end converged at once,
  and so did Newton from a seed of the other state's analog nodes and this state's clock-logic
  nodes: whether Newton converges depends on the point, not on how well it has settled. (2) The
  settle route's 50 ns CLK edge, one straight ramp, stopped inside the edge (1.015 us, loop0
  ff_hot and offset tt sample 1): a gate transition of I1's clock logic inside one step, as in
  the chopping decks above. With the edge in ten 5 ns pieces both runs finished and Newton from
  their ends converged (rerun by hand); with 25 pieces the loop0 run stopped at 1.006 us. Fix in
  post/twopass.py: the settle route's edge is ten 5 ns pieces, and where Newton from its last
  point fails, Newton starts from the points 10 and 20 us before it. With it, loop at ss_hot
  gave loop_gain 156.94 dB and pm_30db 64.02 degrees, loop0 at ff_hot pm_0db 66.42, and offset at
  tt (2 samples) 1.33 uV and at the duty limits 6.98 uV, every state converged (signoff sim,
  schematic).
- **Overload: stops in the reference run's input ramp, then a figure at three corners**
  (benches/overload.sp, signoff sim, schematic). The bench now starts from the zero-input
  operating point, since the one at 20 mV failed the supply-current health bound (10.74 % at tt,
  26.46 % at ss_cold), and ramps the input in 10 us. With the clock-edge corners its reference run
  still stopped 7 to 9 us into that ramp at tt: at the 100 ns cap (7.92, 7.15 and 7.14 us), 50 ns
  (7.92), 20 ns (8.09), gear (8.91), rshunt 1 TOhm (7.25); a 40 us ramp stopped at 29.4 us, at the
  same input level; a 20 mV start stopped at 7.03 us. The debug build put the first diverging
  iterate at I1's gain-boost output (ga, XMA1/XMA3 drains, -128 V) at 7.245 us, away from any
  clock edge. A tighter truncation-error control (trtol 1 instead of ngspice's 7) ran the whole
  850 us at tt, ss_hot and ff_hot at the first attempt (about 17 CPU-minutes each): settle_us
  189.06 at tt (met), 233.98 at ss_hot (missed, limit 200) and 144.14 at ff_hot (met); at ss_cold
  all four attempts stopped (22.0, 7.34 and 20.0 us, and the last). Why the recovery is slow:
  OUTP-OUTN's chop-period means ring after the release (+-0.3 % at 80 to 120 us after the step at
  ss_hot) and then decay with a tail of about 85 us time constant at both ss_hot and ff_hot
  (ss_hot: 98.6 uV at 200 us, 54.7 at 250, 33.0 at 300; ff_hot: 26.8, 15.1, 9.2). That time
  constant fits a slow closed-loop pole-zero doublet near 1.9 kHz (1/(2 pi 85 us)), as a
  feedforward loop has near its integrators' crossings; it has not been checked against the
  loop's poles. Open: no circuit attempt at the tail yet; the runs above are its measurement.
- **Overload recovery: where the slow tail came from, and three attempts** (benches/overload.sp,
  ss_hot, schematic). Saving every node of the ss_hot run (step at 100 us) and taking 4-period
  means at 150, 200, 250, 300 and 350 us showed one kind of node still moving after 200 us: PX1
  and PX2 of the integrator clamps in sisfeed_gmc (I2, I3, I4), 2.632, 2.665, 2.685, 2.699 and
  2.710 V, steps of 33, 20, 14 and 11 mV, a logarithm of time. Once the clamp lets go, MX1 is
  off and PX1 rises only on the leakage of its own PMOS diode, so the 60-times clamp device PCL1
  leaks into the folding node a current that falls as 1/t; y1 tracks it through S2's bypass
  (y1 -6.4 mV at 187 us, -3.4 mV at 344 us) and the load voltage carries the error (about -100
  uV at 200 us, falling as 1/t squared). The earlier reading as a pole-zero doublet of the loop
  was wrong: the nested loop's own modes, fitted from the loop bench's y_k/e (w1 to w4 about 15,
  22, 47 and 68 kHz at tt), ring at 25 to 45 kHz and decay with 8 us (tt) to 17 us (ss_hot).
  Attempt 1: C1 303 um square (from 235; w1 0.6 times, which an ideal nested model puts at the
  best damping of the slowest pair): the ringing went (-71 mV at 39 us, -4 mV at 48 us), but
  the tail grew to -190 uV at 195 us, since the tracking error grows with C1: 292.58 us at ss_hot,
  worse (loop_gain 162.8 / 146.9 / 154.9 dB and pm_30db 67.21 / 58.75 / 64.01 degrees at tt /
  ss_cold / ss_hot, unchanged; signoff sim loop and overload, schematic). Attempt 2: a pull-up
  PU1/PU2 (0.5u/8u from IBIAS, about 80 nA) on PX1/PX2, so that the PMOS half of the clamp is
  held off at once: the tail is gone (7 uV at 195 us, 0 after 244 us); settle_us 169.53 at
  ss_hot, 120.70 at tt, 108.98 at ff_hot (met); the block bench at tt puts the clamp at +-0.209 V
  (from 0.205) and its leakage at 0.1 V at 11.4 pA (from 15.0); ss_cold still stopped
  (trapezoidal, 18.1 us). Attempt 3: both (C1 later 265 um, attempt 4 above): 97.27 us at
  ss_hot and 107.03 at tt with the trapezoidal rule (signoff sim overload, schematic). At ss_cold every whole trapezoidal run
  stopped: 21.0 and 18.1 us into the reference run with these circuits, 78.6 us into the 150 mV
  hold at trtol 0.5 and 8.3 us at xmu 0.3 (runs cut to the first 40 us had passed with trtol 0.5,
  0.3 and 1, and with gear); the debug build put the first diverging iterate at I1's gain-boost
  output gb (XMA2/XMA4 and XSG2/XSG4 drains at -20 V, 20.06 us), as at tt before. Gear at trtol 1
  ran the whole deck at ss_cold at the first attempt (228.13 us on the circuit before the
  attempts, its PX tail included), so the bench now integrates by gear: with attempt 3 (303 um),
  settle_us 107.03 at tt, 146.09 at ss_cold, 97.27 at ss_hot and 108.98 at ff_hot, every corner at its
  first attempt, about 23 CPU-minutes each (signoff sim overload, four corners, schematic; the
  trapezoidal and gear figures agree at ss_hot and tt to the printed digit).
- **The settle figure no longer moves with the window taken as final** (design-review F13; a
  scratch copy of benches/overload.sp with 1100 us after the step, run by post/twopass.py on the
  sign-off's netlist, gear at trtol 1, schematic). Before the clamp pull-ups of sisfeed_gmc the
  chop-period mean of the load voltage drifted 55 uV from 300 to 700 us after the step at tt, and
  settle_us was 154, 183 and 187 us against the windows 300-400, 500-600 and 600-700 us. With
  them, post/overload.py's own functions against the windows 300-400, 500-600, 700-800 and
  1000-1100 us after the step give 108.98 us at every window at tt, 112.89 us at ss_hot, 116.80
  us at ss_cold and 108.98 us at ff_hot (the CI figures of the 600 us record); the 100 us means of
  the chop-period means are -632.331896 mV at tt, -632.588371 mV at ss_hot, -632.226044 mV at
  ss_cold and -632.348092 mV at ff_hot from 250 us after the step to the end, equal to the nanovolt, and the chop-period means within any 100 us
  window after 250 us lie within 1 nV of each other. At ss_cold, 4-period means of y1..y4 and
  their common modes, S5's output, the error e, the summers' tails, the clamps' PX1/PX2 (held at
  VDD by the pull-ups), N1/N2 and CMFB nodes, I1's clamp and CMFB nodes and the bias lines at 200,
  300, 500, 700 and 1090 us after the step agree to a microvolt (y4 -0.321718 mV, e 0.04 nV
  from 300 us on). No slow component is left, so no circuit change. The four records ran at the
  first attempt, with no stop (run_low 2454, 2398, 2882 and 2809 s of CPU at tt, ss_hot, ss_cold
  and ff_hot, 1350 us of chopping each). The nodes of the tt and ss_hot records were not written: the deck's
  write named two port nets of sisfeed_int by inner names, and ngspice then writes no vector. Records of every length from 150 us after the step in 1 us steps, each with its
  own last 100 us as final: the figure is the long record's from 222 us on at tt (107.03 us at
  221 us and shorter), from 203 us on at ss_hot (126.56 us at 202 us), from 219 us on at
  ss_cold and from 226 us on at ff_hot, so the 600 us after the step of the bench could be
  trimmed to about 250 us at every corner without moving the figure.
- **The oscillation check of the overload bench compared against a settling reference**
  (post/overload.py; the long records above). Its reference, the run at 20 mV with no overload,
  ramps its input to 20 mV in 10 us and was read over its last 100 us (50 to 150 us), where its
  own chop-period mean still settles by about 2 mV: its peak-to-peak there was 1693 uV at tt and
  3264 uV at ss_hot, against 18.3 and 10.1 uV of chopping ripple over its settled last 20 us, so
  a sustained oscillation of up to about 2 to 4 mV peak-to-peak would have passed (bound 1.25
  times the reference plus 20 uV). Fix: the reference's ripple is read over its last 20 us (ten
  chop periods), where its chop-period means must lie within the settling band (0.044 uV at tt,
  1.28 uV at ss_hot, 3.98 uV at ss_cold, 0.0014 uV at ff_hot, band 63 uV), else the bench fails; tests/test_posts.py plants a 1 mV
  oscillation at 40 kHz against a reference that settles in its last 100 us (caught now, passed
  before) and an unsettled reference. On the long records the overload tail's peak-to-peak, 18.2
  uV at tt, 8.8 at ss_hot, 5.6 at ss_cold and 17.1 at ff_hot (differential), against 18.3, 10.1,
  9.6 and 17.1 uV, passes.
- **Crossings of the ranges** (`make crossings`: each block bench at six crossings that the four
  sign-off corners leave out, schematic; its tables are doc/crossings.md, copied from
  build/crossings/summary.md). First run: 7 of 24 runs failed, 5 of them because the block
  bench's operating point came from the transient fallback and one (sisfeed_in at ss, -40 C, bcs)
  stopped at a clock edge of its chopping run (3.13 us). Fixes: each run now starts from the
  nodeset that a 300 us supply-ramped settling run of its circuit at that crossing leaves
  (scripts/ngsim, NGSIM_OP=ramp), and the block bench of sisfeed_in got the four corners in each
  clock edge. Second run: 21 of 24 ran cleanly, and every figure of those is in line with the
  sign-off corners (I1's knee 0.63 to 0.76 V, its CMFB margin 65.5 to 71.7 degrees, overlap at
  least 1.44 ns and non-overlap at least 0.25 ns; I5's margins at least 77 degrees). Listed, not
  mended: sisfeed_bias at ss, -40 C, bcs (its fallback state has 0.02 nA in every sink, with the
  start-up pull-up XMS1 carrying 5e-21 A into x at 5.7 mV, which no settled state at 3 V allows;
  its 40 us power-up transient ends at 5.58 uA, and its start-up time, taken against the fallback
  state's current, cannot be judged) and at fs,
  -40 C, 3.6 V (a fallback in its supply sweep: 166 %/V, against 0.35 to 0.57 %/V elsewhere); and
  the I2/I3 chain bench at ss, -40 C, bcs (every operating point from the fallback, its figures in
  line with the others). Open: an operating point for these three by Newton.
- **Bias-current health under mismatch:** each of the 13 sinks of sisfeed_bias matches its
  reference branch to about 2.3% sigma, so the worst of them leaves the 5% bound (-5.5%, -5.6% in
  tt samples 1 and 2) and offset and psrr give no passing sample. Attempt 1: units of 4x area
  (20u/4u, MN2 80u/4u): the bias cell's bench at tt was unchanged (5.14 uA, VCM 1.4806 V, start-up
  1.5 us), but the loop and power benches at tt then found no operating point by any seeding
  route; reverted. Attempt 2: the kit's mismatch on the unchanged cell measured alone (20 seeds at
  tt, 10 at ss_cold, each sink loaded to 1.0 V and 2.2 V, or 0.5 V at ss_cold): sigma of
  sink/reference 2.5 % at tt and 3.7 % at ss_cold (the cascodes make the port voltage irrelevant,
  within 0.1 %); 9 of 20 tt seeds and all 10 ss_cold seeds leave 5 %. Units 25u/5u (125 um2, W/L
  kept, MN2 100u/5u) for about 1.0 % and 1.5 %: pm_30db at ss_cold 58.8 degrees, loop_gain 151.1
  dB and power 2.545 mW at tt were measured, but at tt the loop and gain benches found no operating
  point (Newton failed, the ramped run stopped with 'timestep too small'); reverted. Attempt 3:
  the same 25u/5u units once post/twopass.py tried fresh ramped runs (above). At tt every state
  of the offset bench then converged. In samples 1 and 2 the worst sink was 1.42 % and 1.05 %
  off its reference (it had been -5.5 % and -5.6 %), and the offsets were -0.34 and 0.62 uV
  (offset row 2.16 uV, 3 sigma of 2 samples; signoff sim offset, tt, schematic). Kept. At the
  new bias, loop_gain / pm_30db were 166.0 dB / 67.2 degrees at tt, 151.1 / 58.8 at ss_cold and
  158.7 / 64.0 at ss_hot. Gain was 30.012 dB at tt, ss_cold and ff_hot and 30.0121 at ss_hot.
  The gain run at tt stopped once at 286.135 us and finished with the cap at 0.97.
- **pm_30db at ss_cold is 44.5 degrees** (lowest gain margin below crossover 4.9 dB) from a
  Newton-converged operating point; the fallback state had given 70.6 degrees at tt, the
  converged one gives 57.1. Cause: the output stage's w5 was 4.35 MHz at tt and 2.31 MHz at
  ss_cold (|T| f / beta at 1 MHz) against the 6 MHz planned: the 500 Ohm load halves the stage's
  gain (gm2 RL/(1 + gm2 RL) about 0.5), and the bias current halves at ss_cold (2.5 uA), so the
  crossover (68.7 kHz) fell onto the feedforward corners. Fix: Miller capacitors 25 um square
  (0.94 pF each, Cm 1.9 pF a side, from 2.7): pm_30db at ss_cold 57.9 degrees (7.7 dB lowest
  gain margin), loop_gain 150.1 dB (signoff sim loop, ss_cold, schematic); 22 um gave 64.3
  degrees.
- **The supply-current bound missed a current that the network forces through the output**
  (post/health.py; overload's operating point at 20 mV in: 10.74 % at tt and 26.46 % at ss_cold,
  bound 10 %). Cause: at 20 mV in, Rin and Rf carry about 158 uA a side between the source and
  the outputs, and the class-AB output carries it on top of its quiescent current, while the
  expected current counted only half of the source common mode's current (a straight share of
  0.5, INJECT_SHARE). Measured with a current forced into sisfeed_out's outputs
  (benches/blocks/sisfeed_out_force.sp: S5's inputs in a DC loop that sets OUTP-OUTN, the
  network's stand-in swept about VDD/2; schematic, scripts/ngsim): the output's supply rises
  by 0.413, 0.558, 0.451 and 0.227 times a differential current of about 158 uA a side at tt,
  ss_cold, ss_hot and ff_hot (with the stand-in at VDD/2), and the share is no constant: it grows
  with the current, about 0.07 at 24 uA and 0.48 at 195 uA at tt, since a sourced current passes
  almost whole through the supply-side device while a sunk one lowers it only to a floor. Fix:
  post/health.py takes each output's sourced current from the deck's sources (drive=vsp,vsn on
  the gain and overload decks, or half of the common source's current) and adds, for each side,
  what that current adds to its supply-side device, by one class-AB table in units of the bias
  cell's current (CLASS_AB, derived by scripts/class_ab_table from the four corners; no corner
  more than 2.6 units from it). SUPPLY_SHARE stays 10 %. The 20 mV operating point of a scratch
  copy of benches/overload.sp (20 mV from t = 0, run by post/twopass.py on the sign-off's netlist
  and on each corner's header as signoff writes it; schematic), the saved operating point judged
  by the rule before and after: 10.74 % and 1.51 % at tt, 26.46 % and 1.26 % at
  ss_cold, 4.43 % and 0.03 % at ss_hot, 2.76 % and 0.09 % at ff_hot. The zero-input operating
  point of the same deck (the sign-off benches' common mode): 2.02 % and 1.52 % at tt, 4.51 % and
  -0.42 % at ss_cold, -0.60 % and -0.18 % at ss_hot, 0.56 % and -0.11 % at ff_hot.

- **Checkpointed records: what a stop costs now** (post/records.py; runs by hand of twopass.py
  on the decks of `signoff sim`, tt, schematic). Every chopping bench (gain, power, offset,
  overload, startup) declares its records ('*> record', '*> save'); one ngspice run makes a
  record, pausing once a chop period in CLK's low phase to print every circuit node (390) with 15
  digits. A stop no longer costs the record: the next run starts from the last checkpoint before
  it (.ic, sources shifted), with another cap or integration for a bridge of two chop periods or
  more, and the record's own cap after it. First cuts that failed, each found on these runs:
  (1) the pause set after the last checkpoint stopped the run short of its end (overload's
  reference ended at 149.912 of 150 us); (2) after a stop, each remaining `resume` of the loop set
  the analysis up again (25 to 34 s a restart; 4 to 5 s once the loop leaves on a stop); (3) a
  run that stops before its first pause exits with code 1 ("no simulations run"), which failed
  the record; (4) step caps cycled over 0.91 to 1.03 of 100 ns, with restarts from the last and
  the one-before checkpoint, met the same stops (15.93 us) in a cycle of 40 runs in overload's
  150 mV hold, and a checkpoint 0.4 ns past the furthest counted as progress. Fix: bridges by
  0.97, 0.5 and 0.2 of the cap and by gear at trtol 1, doubling in length where stops follow one
  another; progress only past half a chop period. Pausing every period costs nothing measurable
  (power at tt: 45.1 s of CPU for its 59 us, against 48.3 s for the same deck's transient with no pause;
  2.5452 mW against 2.5454 mW from ngspice's .meas over the same window).
- **A pause before its own time ended a record as if it had stopped** (CI sign-off run of
  6377493: the 1 ms start-up at ff_hot gave no figure; its run ended at 714.355 us of 1041 us with
  no error). A run that stopped is told by a last point before its pause's time tk. But `stop when
  time > $&tk` reads tk as ngspice prints it, to six digits: 0.000714355 for 714.35546875 us, so
  the run paused on a point at 714.355000 us, 0.47 ns before tk, and left its loop. A first fix
  that compared within a picosecond (taking the fault for a rounding of the summed tk) ended the
  same run at the same point (signoff sim startup, ff_hot, tramp 1 ms). Fix: the run and the
  reading of its checkpoints compare a pause's time with tk within 5 ns, more than the six
  digits' rounding of any record up to 10 ms (post/records.py, TIME_SLACK; tests/test_records.py
  plants a pause 0.47 ns early, which the first cut dropped). The same run then finished in one
  run: t_us 0, 625 s of CPU (signoff sim startup, ff_hot, tramp 1 ms, schematic).
- **Gear at trtol 1 had cost 2.4 times the CPU of the trapezoidal rule** (overload's 150 us
  reference at tt: 287.3 s by gear at trtol 1, 121.5 s by the trapezoidal rule at ngspice's own
  trtol, 100 ns cap). The bench had integrated by gear only to get past the stops; it now
  integrates by the trapezoidal rule, and the records bridge its stops.
- **Shorter records where the figures do not move** (signoff sim, tt, schematic). Gain: fitted
  over 0.1 to 0.6 ms, 0.1 to 0.45 ms and 0.1 to 0.4 ms of the same record, 30.01204 dB each (0.05
  to 0.35 ms gave 30.01217, the settling still in it); the record now ends at 0.4 ms (205 chop
  periods, from 307). Start-up: the record ends 21 chop periods after the ramp and goes on only
  while post/startup.py fails (1 us ramp: 40 us instead of 251 us, 281 s of CPU before); the 1 ms
  ramp at a 100 ns cap gave t_us 0 in 751 s of CPU, against 0 in 1179 s at 20 ns for 1.25 ms.
- **Seeding: where its CPU went, and Newton from the mismatch-free point** (schematic; each
  bench deck's seeding alone, post/twopass.py's operating_points run on the sign-off's corner
  header and cells, samples 1 and 2 in turn; CPU seconds from each run's cpu.txt, with two other
  jobs sharing the machine). What the old routes cost:
  - A ramped pseudo-transient that stops ('timestep too small') costs three to seven times one
    that finishes: the first run (Newton, then the 100 ns ramp in the same run) stopped in 60 to
    63 s at tt (loop, loop0 CLK high, overload, psrr sample 1, offset sample 1) and in 181 to
    234 s at ss_cold (loop, loop0, cmfb, psrr and offset sample 1), against 15 to 21 s (tt) and
    75 s (noise, ss_cold) where it finished. Offset sample 1 at ss_cold took 1624 s, psrr
    sample 1 at ss_cold 1175 s, offset sample 1 at tt 339 s (four stopped ramps, then the
    settle route).
  - Plain Newton from ngspice's own start converged in none of 42 runs (7 benches, 4 corners).
    Alone (optran 1 0 0 0 1n 0: a step of 0 turns optran off) its failure cost 0.97 s (loop, tt,
    CLK high); the same Newton with a 2 ns pseudo-transient after it cost 58 s, which stopped:
    the 14 to 78 s that a failed Newton had been seen to cost were the pseudo-transient after it.
    A failed Newton from a seed (old seeded_STATE, with ngspice's default gmin and source
    stepping and its 10 us fallback) cost 15 to 16 s (loop, tt CLK low from CLK high's point;
    loop, ss_hot, CLK high).
  - The stop lies in the first 100 us and depends on the step (psrr without mismatch, tt, CLK
    high): 80 ns through 300 us stopped (66 s), 80 ns through 100 us stopped (66 s), 50 ns through
    100 us finished (18 s), 20 ns through 60 us finished (29 s); Newton converged from each end
    that finished. 50 ns through 60 us then finished and seeded Newton at tt in 8 to 11 s (loop0
    CLK high, offset and overload CLK low, which had stopped at 80 and 100 ns) and at ss_cold in
    22 to 37 s (loop, loop0, noise, psrr, offset, overload).
  - Newton from the other CLK state's converged point failed (loop, tt, CLK low: 14.9 s into the
    fallback). The two frozen states of a circuit without mismatch differ in the clock logic
    alone (20 nodes of I1's non-overlap logic from rail to rail, two stack nodes swapped, every
    other node within 1 mV); with the rail nodes mirrored (v to VDD - v) Newton converged in 1.3
    to 1.5 s. The clock logic's distance from the rail is a leakage voltage (at most 1.7e-9,
    1.3e-8 and 2e-10 V at tt, ss_hot, ss_cold, against at least 8.7e-8, 1.2e-6 and 2e-9 V for the
    analog nodes nearest a rail), so three bounds are tried in turn. It served at tt and ss_cold
    for every two-state bench, at ss_hot for loop0 and noise, and at ff_hot for none.
  - Newton from a converged point's own node voltages failed where Newton from its seed had
    converged (loop0, ff_hot, CLK high: the 50 ns ramp's end converged in 1.3 s; the converged
    point's nodeset failed, and the settling run that starts from it fell into the fallback), and
    a psrr sample at ss_cold failed from the mirrored seed that the mismatch-free CLK low point
    had converged from but converged from that point's own voltages.
  Fix in post/twopass.py: the shared seed of a bench and corner is its mismatch-free operating
  point (a mismatch sample's first run finds it on the nominal header and holds the lock only for
  that); every sample converges by Newton from its converged voltages, else from its seed; every
  Newton attempt is Newton alone; the other CLK state starts from the first one mirrored; the
  ramps go 50 ns through 60 us, 30 ns through 100 us, 80 ns through 300 us; plain Newton from
  ngspice's start is not tried; each route keeps the seed it converged from as the state's
  nodeset. Seeding CPU seconds of one bench run (before -> after; psrr and offset: sample 1,
  which finds the shared points, and sample 2): loop tt 103 -> 18, ss_cold 541 -> 30, ss_hot 388
  -> 98, ff_hot 50 -> 15; loop0 183 -> 13, 595 -> 41, 40 -> 101, 408 -> 148; noise 32 -> 17,
  154 -> 41, 172 -> 21, 64 -> 16; cmfb 21 -> 21, 266 -> 246, 18 -> 14, 28 -> 13; overload 85 ->
  14, 63 -> 28, 28 -> 36, 32 -> 11; psrr sample 1 236 -> 22, 1175 -> 33, 49 -> 65, 302 -> 36, sample
  2 2.5 to 4.1 s before and after; offset sample 1 339 -> 16, 1624 -> 36, 104 -> 43, 26 -> 19,
  sample 2 1.3 to 2.3 s. Every operating point met its health at every corner and state; only
  the ramps' own logs show the pseudo-transient. The nodes agree with the old routes' (y1..y4
  differential within 0.15 uV at tt, ss_cold and ff_hot without mismatch, 11 to 20 uV for noise
  and overload at ss_hot, 0.6 to 34 uV in the samples, where the old route started from another
  sample's point; the stack nodes of the clock logic within 1.3 mV); both are Newton solutions at
  reltol 1e-3. `signoff sim psrr --corner tt --samples 2` gave the same 116.073 and 120.7 dB in
  23 s of wall time; `signoff sim loop --corner ss_cold`: loop_gain 149.108 dB, pm_30db 58.77
  degrees, seeding 35 s. Open: at ss_hot Newton from the 50 ns ramp's end failed in 5 of the 9 states
  that needed a ramp (loop both, overload, psrr and offset CLK low without mismatch), and the
  loop0 CLK high ramp stopped at 50 ns (72 s),
  so loop0, psrr and overload cost more there than the old 100 ns ramp; cmfb at ss_cold stops in
  its first ramp (184 s) before the 80 ns one finishes (59 s); loop0 at ff_hot, CLK low, reaches
  its point only by the settle route (148 s in all); no mirror bound served at ff_hot.

## sisfeed_in, chopper phases (benches/blocks/sisfeed_in_tb.sp, schematic)
- **Demodulators made before they break, the input chopper breaks before it makes:** a NAND
  pair with an RC delay for pd1/pd2 and the NOR pair for pi1/pi2. Overlap 1.9 ns at tt, 2.78
  ss_cold, 2.45 ss_hot, 1.29 ff_hot; input non-overlap 0.32 to 0.48 ns; y1's common mode moves
  1.2 to 3.5 mV across edges; the tt chopping transient that stopped now runs uncapped.
- **The y1 clamp's knee** now comes from VCM over a rhigh resistor: 0.69 / 0.73 / 0.67 / 0.67 V
  (tt, ss_cold, ss_hot, ff_hot), against 0.74 / 0.54 / 0.84 / 0.96 V before.
- **I1's CMFB margin** (CMFB capacitors 2.4 to 6.1 pF): 67.1 / 71.4 / 68.6 / 60.3 degrees on the
  block bench; on the sign-off cmfb bench 67.7 at tt and 69.2 at ss_hot, no operating point at
  ss_cold and ff_hot (open).
- **Two copies of sisfeed_in in one ripple deck found no Newton solution;** the ripple bench runs
  one copy twice (clean and rippled supply). 0.17 / 0.019 / 0.020 / 0.004 uV in plain ngsim runs.

## Charge tolerance of the offset and gain records (sign-off benches, extracted sisfeed_in)
The offset and gain records at ngspice's default charge tolerance (chgtol 1e-14) and at 1e-12 at
the four sign-off corners, and the offset record at 1e-15 at tt and ss_hot as a tighter
reference: `signoff sim signoff/sisfeed.toml offset --corner C --samples 2` and `signoff sim
signoff/sisfeed.toml gain --corner C` (out folders build/study/BENCH_C_base, _chg12, _chg15), on
commit d858aa2 after `make netlists layout extracted`, so sisfeed_in ran on its extraction
(build/extracted/sisfeed_in.spice, fingers merged) and the other blocks on their schematics; each
deck as committed there, and again with the one line `.options chgtol=...` after its `.include`.
The figures are the benches' own (post/offset.py, post/gain.py), taken again from each run's
joined record to more digits than printed (gain_db printed 30.012 in all eight runs). Record CPU
is the record's ngspice run in cpu.txt (offset_000, gain_000: every record ran in one run); the
seeding runs (ramp1, seeded, shared) took 1.2 to 31 s a run, the same at either tolerance. No run
stopped: no retries.txt in any run folder and no 'timestep too small' in any log, seeding
included. Four ngspice runs at a time on the 8-core machine, which other runs shared at times.

| record, corner, sample | 1e-14 | 1e-12 | change | 1e-15 | record CPU s, 1e-14 / 1e-12 / 1e-15 | ratio | stops |
|---|---|---|---|---|---|---|---|
| offset tt 1 (uV) | -1.350 | -1.284 | +0.066 | -1.321 | 111.4 / 65.6 / 127.1 | 1.70 | 0 / 0 / 0 |
| offset tt 2 | 3.008 | 2.822 | -0.186 | 2.969 | 112.7 / 65.0 / 132.4 | 1.74 | 0 / 0 / 0 |
| offset ss_cold 1 | -0.982 | -0.688 | +0.294 | | 105.3 / 69.2 | 1.52 | 0 / 0 |
| offset ss_cold 2 | 4.597 | 4.526 | -0.071 | | 111.3 / 66.5 | 1.67 | 0 / 0 |
| offset ss_hot 1 | -1.509 | -1.562 | -0.052 | -1.444 | 105.8 / 62.5 / 123.9 | 1.69 | 0 / 0 / 0 |
| offset ss_hot 2 | 4.046 | 3.768 | -0.277 | 4.081 | 105.8 / 61.8 / 126.3 | 1.71 | 0 / 0 / 0 |
| offset ff_hot 1 | -1.495 | -1.665 | -0.171 | | 107.0 / 62.2 | 1.72 | 0 / 0 |
| offset ff_hot 2 | 1.690 | 1.508 | -0.182 | | 103.7 / 63.3 | 1.64 | 0 / 0 |
| gain tt (dB) | 30.0120435 | 30.0120434 | -1.0e-7 | | 297.7 / 210.4 | 1.42 | 0 / 0 |
| gain ss_cold | 30.0120421 | 30.0120420 | -1.1e-7 | | 316.4 / 214.5 | 1.48 | 0 / 0 |
| gain ss_hot | 30.0120395 | 30.0120395 | -0.4e-7 | | 285.2 / 188.0 | 1.52 | 0 / 0 |
| gain ff_hot | 30.0120368 | 30.0120368 | +0.03e-7 | | 281.1 / 183.5 | 1.53 | 0 / 0 |

- **Gain: chgtol 1e-12 adopted.** The figure moved by 1e-7 dB at most (the bound for adopting
  was 0.002 dB), no record stopped at either tolerance, and the records took 1.42 to 1.53 times
  less CPU (796 s against 1180 s for the four corners; 21100 to 21300 points a record against
  34600 to 36100). benches/gain.sp keeps `.options chgtol=1e-12`; as committed it gave the same
  record at tt (30.0120434 dB, 21318 points, 191 s; build/study/gain_tt_final).
- **Offset: not adopted; the deck stays at the default.** At every corner a sample moved by more
  than 0.1 uV (tt 0.186, ss_cold 0.294, ss_hot 0.277, ff_hot 0.171 and 0.182 uV), while the
  default lay within 0.029 to 0.065 uV of the 1e-15 reference at tt and ss_hot and 1e-12 within
  0.037 to 0.312 uV of it. The moves are small against the samples' spread (the two samples 3.2
  to 5.6 uV apart; the row's 3 sigma of two samples moved by 0.04 to 0.66 uV, 10.07 to 9.48 uV at
  tt) and no record stopped, but they exceed a tenth of a microvolt, so the 1.52 to 1.74 times
  less CPU a record (516 s against 863 s for the eight) is not taken. 1e-15 cost 1.14 to 1.19
  times the default. On the schematic of def9379 the same line had moved the two ss_cold samples
  by 0.006 and 0.046 uV (signoff sim offset, ss_cold, 2 samples): on the extracted input stage
  the offset record depends more on the charge tolerance.

## sisfeed_in layout (layout/sisfeed_in.tcl, Magic, the kit's KLayout deck, extracted)
- **Cuts that Magic could not place.** The first via helper painted each via as a 0.19 um
  square; Magic's GDS output found "no room for contacts" (65 places on a probe cell): its via
  cuts need a 0.2 um contact area (0.19 um cut with a 5 nm border, ihp-sg13g2-cifout.tech), and
  TopVia1 a 0.62 um one. Fix: 0.2 um contact areas, each metal 0.05 um beyond the cut along its
  wire; stacked vias with 0.4 um pads on the metals between (minimum area of metal2 to metal4).
- **Pads too close.** Square 0.3 um via pads on tracks and risers 0.5 um apart broke the metal3
  and metal4 spacing (M3.b, M4.b): each via now carries its lower metal along x and its upper
  along y, so that a pad is no wider than its wire across the pitch.
- **Nwells 0.6 um apart** (NW.b, 94 places): devices now sit 0.7 um apart, and 2 um apart where
  the body net or the device type changes (the pair's tail nwell, the CMFB sense devices' own
  nwells, an nmos ring beside an nwell).
- **Devices drawn over each other.** A mirrored row placed its second half from the axis again
  after a loop, over the first (267 CIF problems, every layer): each side is now placed once,
  outwards from the axis.
- **Ripple 124 to 295 uV on the first extraction** (signoff run signoff/sisfeed_in.toml, four
  corners; 0.04 uV on the schematic at tt). Cause: the channel tracks were in alphabetical order
  and ran only as far as their own risers, and the spines were alphabetical too, so each net of a
  pair had other neighbours and crossings than its twin: VDD 51.8 fF to OUTP against 26.4 fF to
  OUTN, 22.5 against 4.0 fF to INP and INN, pi1 0.6 against 15.6 fF to g1 and g2, IBIAS 0.4
  against 37.4 fF to OUTP and OUTN (sums of the extraction's capacitors). Fix: every pair's two
  tracks side by side between vss shield tracks across the whole row, and its two spines side by
  side between vss shield spines. Every pair-to-net capacitance then matches its mirror within
  1 fF (the largest differences: fa and fb to VSS 161.95 against 161.12 fF, ta and tb to VDD
  22.83 against 23.46 fF), and the ripple row gave 0.59 to 1.13 uV at the four corners (signoff
  run signoff/sisfeed_in.toml of the same layout).
- **One device a finger.** Magic's extraction writes each finger as a device (412 device lines
  against the schematic's 141), and the amplifier's power record at tt took 87.3 s of CPU
  against 48.5 s on the schematic. Fix: the project's own extraction, Magic's with each device's
  parallel fingers merged (layout/merge_fingers.py, make extracted): 50.6 s.
- **The demodulators' overlap stretched by the phase wiring.** The phase nets carry 166 to 250 fF
  of wiring in the extraction (pd1 250 fF, pd1d 169 fF, pi1 182 fF), where the schematic had no
  estimate on them, and the RC delay that sets the overlap (RE1/CE1, 20 kOhm and 96 fF) now sees
  CE1 plus the wiring: the overlap read 4.1 ns at ff_hot to 7.7 ns at ss_cold, 5.6 ns at tt
  (1.9 ns at tt on the schematic); the input chopper's non-overlap 1.26 to 1.96 ns (0.34 ns at tt
  on the schematic). Both stay on the right side of their rows (make before break, break before
  make); the overlap's cost is about 1 uV of offset a ns of overlap times the boosters' mismatch,
  inside the offset row's figures on the extraction. Not mended: the tracks of the clock buffer's
  local nets run from the left margin's spines across whole rows; spines beside the clock rows or
  a smaller RE would bring the overlap back to about 2 ns.

## Whole amplifier on the extracted input stage (signoff run signoff/sisfeed.toml, 55aad0a)
The sign-off's first whole run with sisfeed_in from its extraction (make extracted; the other
blocks from their schematics), 2119 s of spec on 8 cores:
- **I2's common mode at ff_hot under mismatch.** Samples 5 and 6 of offset and psrr at ff_hot
  failed the benches' own operating-point health bound: y2's common mode at -50.10 and -50.56 mV
  of +-50 mV (CLK high and low alike), where every other bound held; their figures were within
  the rows (offset -4.50 and -9.08 uV, psrr 121.4 and 122.7 dB). Over the ten ff_hot samples y2's
  common mode lay at -18.2 to -50.6 mV (ss_hot -38 mV at worst; -13 mV at tt without mismatch),
  so the margin was thin before: the cause is I2's common-mode feedback (sisfeed_sum2's currents
  into sisfeed_gmc, both schematic blocks), not the layout; the extraction only changed the
  mismatch draws (a merged device a draw, and sisfeed_in's devices in another order). Not mended
  in this run: the bound stays at 50 mV, and offset and psrr stand in signoff/pending for these
  two samples until I2's CMFB error is brought inside it (a larger CMFB loop gain in sisfeed_gmc
  or a balanced current from sisfeed_sum2 into I2).
  Mended: S2's bypass tails are 2 x 0.47 uA where S3-S5's are 1.88 uA, so I2's gm-C load took
  0.94 uA less than I3's and I4's, and its CMFB held y2 about 25 mV lower (-13 mV at tt against
  +12 for y3 and y4). Two more 0.47 uA PMOS sources in sisfeed_sum2 (MCB1, MCB2, the bypass half
  tails' size, one to OP and one to ON) give I2's load It + It/8 like the others; they add no
  differential signal, and their mismatch reaches the input divided by I1's gain. `signoff sim`
  of offset and psrr at ff_hot, 10 samples (work tree, extracted sisfeed_in): y2's common mode
  -24.5 to +22.6 mV, every sample inside the health bounds; offset 3 sigma -13.50 to 10.09 uV,
  psrr worst 114.8 dB.
- **Offset grew on the extraction.** 3 sigma about the mean -13.36 to 11.26 uV at tt, -17.98 to
  16.18 at ss_cold, -15.95 to 14.06 at ss_hot, -11.20 to 8.66 at ff_hot (10 samples each, the two
  ff_hot samples above included), against -3.11 to 3.51 ... -4.93 to 5.37 uV on the schematic in
  the CI sign-off run of facdd5b. The row holds (25 uV), with less margin. The demodulators'
  overlap, stretched from 1.9 to 5.6 ns at tt by the phase wiring (section above), lets the
  unchopped boosters' mismatch reach C1 for longer (about 1 uV a ns, doc/design.md), which fits
  the growth; the sample draws also differ from the schematic run's. Not separated in this run.

## The model's block runs and fits (model/blocks, model/extract.py, model/fit.py)
- **Block runs from zero did not converge.** The first int.sp started Newton from the default
  guess and fell to the transient fallback (6 min 47 s at tt). Cause: the bias cell's start-up
  loop and the free high-gain nodes. Fix: every block run starts beside the whole amplifier's
  Newton-converged operating point of the same corner and CLK state ('*> seed', nodes taken over
  by name); the loads' own outputs are held near VCM through 10 kOhm, so that no free high-gain
  node is left; Newton's limits raised (itl1, itl2 500). A log that shows the fallback fails.
- **A clamp sweep fell to the fallback.** Holding I4's output 0.25 V a side beyond its clamp
  stopped Newton at a sweep point. Fix: the held sweeps of the gm-C stages end at 0.15 V a side
  (0.3 V differential, past the 0.195 V knee).
- **Clamps fold back.** Beyond about 0.26 V the gm-C clamp takes less current again (it is fed
  from the stage's own current sources), so the slope at a sweep's end is no clamp conductance.
  Fix: the clamp's conductance is the chord from the knee to the largest current it takes.
- **S2's bypass pair never flattens.** Its degenerated pair is linear to 0.6 V differential, past
  y1's clamp, so its tail limit cannot be read from the ends. Fix: each pair's limit is fitted as
  I tanh(g x / I) over the whole sweep, g from a fine sweep about zero.
- **A slope taken over 20 mV of a tanh pair reads 17 % low.** I1's g/I is about 63 /V. Fix: every
  transconductance comes from a fine sweep of +-0.2 mV (tests/test_model.py).
- **The model's loop gain read 77 dB for 165.** The model's white input noise, sampled every
  10 ns (about 90 uV rms at 10 nV/rtHz), leaked into the 1 kHz projection of e, which is a few nV.
  Fix: the loop-gain and THD runs leave the input noise out (parameter NOISE = 0).
- **The output stage is no plain integrator.** Its unity-gain figure moved from 62.6e6 rad/s at
  1 kHz to 39.8e6 at 100 kHz (tt), as the 20 nF load shorts the output above 16 kHz; at ff_hot
  its DC gain was 70 dB against 89 at tt, and an integrator with an output resistance missed by
  19 %. Cause: a Miller stage's DC gain and own pole follow its load. Fix: the stage's equation
  carries a leak that the load current draws, 1/H = (j w/w5 + a)(1 + Ro/Zd) + b/Zd, fitted from
  1 Hz to 1 MHz within 0.2 % at tt, ss_hot and ff_hot.
- **Saturation left the output short of its swing.** Resetting the Miller state to the swing left
  the output below it once the load current was subtracted (2.95 V for 3.0). Fix: at the swing the
  state is set to the value that puts the output exactly there (tests/model_tb.sv, overload).

## sisfeed_bias, found when its schematic was redrawn (open)
- **MP9 is no diode.** Its netlist line is `XMP9 vc0 vc0 vc1 vc1`: the gate is on vc0, the higher
  end, so its channel is off (Vsg = 0). One operating point at tt (sisfeed_bias loaded as in its
  block bench, schematic): vc0 = VCM = 1.482 V, vc1 = 0.686 V; MP9's channel carries 0.27 uA of the
  5.2 uA, the rest flows through its forward-biased drain-to-well junction. VCM is thus a junction
  drop over MN10's Vgs, not the PMOS Vsg over it that the size note states; it holds 1.42 to
  1.48 V over the four corners in the sign-off runs. Tried: MP9 drawn as the diode (source and
  well on vc0, gate and drain on vc1): VCM 1.536 V at tt, 1.547 at ss_hot, 1.529 at ff_hot and
  1.63 V at ss_cold at the end of the bias bench's start-up transient
  (benches/blocks/sisfeed_bias_tb.sp, schematic), where the bench's own operating point fell to
  the transient fallback (its nodesets were set for the old circuit). 1.63 V at 3.0 V takes
  0.15 V more headroom from the summers' PMOS bypass pairs and the stages' outputs at the
  coldest corner, so the change needs the whole sign-off at ss_cold before it lands; reverted,
  it stands in signoff/pending.

## Whole amplifier after I2's current balance (CI sign-off run of 60a52c1, extracted sisfeed_in)
- **A bias sink at the health bound.** With two more devices in sisfeed_sum2 the mismatch draws
  of every later device moved, and ss_cold sample 8 of offset and psrr failed the benches' own
  operating-point health bound on the bias currents: one of sisfeed_bias's 5 uA sinks 5.05 % off
  the cell's reference (bound +-5 %), CLK high and low alike; its own figures were inside the
  rows (offset 8.43 uV, psrr 114.6 dB). I2's common mode held inside its bound in every sample
  (the ff_hot samples that had failed it passed). Not mended in this run: the bound stays; the
  sinks' matching is set by their area (a larger unit in sisfeed_bias), which moves every
  operating point and comes with a whole sign-off run; offset and psrr stand in signoff/pending.
- **A model block run fell to the transient fallback at ss_cold.** The first sweep of I1's input
  stepped e by 16 mV from its operating point, a step that Newton could not take at -40 C. Fix: e
  stepped by 4 mV; the released stages held through 100 MOhm a side, so that no open stage of
  141 dB is left to Newton (which adds only a real part to 1/H, so C is read the same:
  C1 108.88 pF at tt before and after); the output chain's null sought over +-0.2 mV of its
  bypass input, where +-2 mV drove it into its rails at ss_cold.
- **CI's time.** The run of 60a52c1 took its sign-off of signoff/sisfeed.toml 2530 s, against 2119
  s before the model benches: the start-up records, queued after the offset and supply-rejection
  samples, end the run, and the model and THD benches, queued after them, took cores from them.
  Tried: the model's runs, the tests and signoff/sisfeed_in.toml at a lower priority (nice 10)
  beside signoff/sisfeed.toml: starved, sisfeed_in's ripple deck passed signoff's 30-minute
  time-out at three corners (SIGNOFF FAIL). Now CI runs the tests and signoff/sisfeed_in.toml
  beside signoff/sisfeed.toml at the same priority: the CI run of 1491abc took 2741 s (45.7
  minutes) and 321.9 CPU-minutes, the offset records 113 CPU-minutes of it (71.5 in the run of
  55aad0a with the same records: the CPU time of each run grows with the machine's load). Still
  over the bound by about a minute: open (signoff/pending, ci_time).
