# Design review: findings, the runs that answer them, and their state

The plan's first review (R1 to R10) and its second review (cases 1 to 4), each with the bench or
run that answers it and its state now. "Shown" means the named run was made and gave the figure
quoted; "built" means the bench or circuit exists and its figure is still pending; "open" means
the fix is not yet in the circuit. Figures are from the schematic unless they say otherwise.

| # | finding | answered by | state |
|---|---|---|---|
| R1 | S2/I2 errors divided only by I1's DC gain over the attenuator: I1's own pole must sit at f1/300 or below | benches/blocks/sisfeed_in_tb.sp prints a01_db and fpole_hz; offset and noise rows | built; shown for I1 alone: A01 141 dB, own pole 0.24 Hz (benches/blocks/sisfeed_in_tb.sp, tt, schematic); the offset and noise rows at every corner are pending |
| R2 | One output chopper leaves I1's current sources unchopped | cells/sisfeed_in.sch: demodulating choppers at the folding nodes (XSF), at the PMOS cascode sources (XST) and for the gain-boost amplifiers (XSG); benches/noise.sp lists chopped and unchopped devices | built; the noise bench counts 32 chopped devices of sisfeed_in at 512 kHz and every other one in band; CI sign-off run, schematic, an estimate: 8.70 nV/rtHz at tt, 10.71 at ss_cold, 7.02 at ff_hot, no operating point at ss_hot (pending) |
| R3 | Feedforward signs unstated; a non-inverting hook-up passes a magnitude-only gain bench | docs/design.md, Polarity; post/loop.py checks the sign of T and of every path e -> y_k at 1 kHz and 1 MHz; post/gain.py fails unless the phase is 180 +- 5 degrees | shown at tt in the CI sign-off run: every path sign as planned, T at 1 kHz at -445 degrees (benches/loop.sp), gain 30.012 dB at phase 180 degrees (benches/gain.sp), schematic; at ff_hot the path check failed on a fallback operating point (pending) |
| R4 | Gain and offset benches ignore the source resistance; rsil end resistance | every bench states 0.1 Ohm a side; gain from the IP's pins; offset over 1 + Rf/(Rin + Rs); sisfeed_gain30 of one 10 um x 149.4 um rsil unit (Rf 19 units, Rin 3 in series x 5 in parallel) | built; gain 30.012 dB from the pins at tt and ss_hot in the CI sign-off run (benches/gain.sp, schematic); ss_cold and ff_hot had no operating point (pending) |
| R5 | The output stage's loaded gain halves w5 | benches/loop.sp and loop0.sp keep Rf and the 500 Ohm + 20 nF load on the amplifier side of the break (Middlebrook's two injections) and print the lowest gain margin below the crossover | built; CI sign-off run, schematic: 70.6 degrees at 30 dB at tt with 11.5 dB lowest gain margin below the crossover, 71.1 degrees at 0 dB at ss_cold; the other corners had no operating point (pending) |
| R6 | Overload: windup of slow integrators; summers that neither side wins | bypass tails It/8 (sisfeed_sum) and a degenerated S2 bypass pair; integrator clamps in sisfeed_gmc and sisfeed_in; benches/overload.sp prints y1..y4 at the end of the hold, runs 600 us after the step | built; the integrator clamps and the controlled saturation shown on the block bench (benches/blocks/sisfeed_int_tb.sp); the overload row is pending (see signoff/pending) |
| R7 | Supply rejection: frozen chopper exposes I1's load mismatch; VCM = VDD/2 carries ripple | VCM made from the bias current (about 1.48 V at tt), not from VDD; cascoded tail in sisfeed_in; benches/psrr.sp holds the source common mode on its own source | built; VCM moves 0.4 to 0.6 mV per volt of supply (benches/blocks/sisfeed_bias_tb.sp); psrr in the CI sign-off run: 102 to 111 dB in the samples that ran at tt, ss_cold and ss_hot, 40.7 to 99.8 dB at ff_hot (missed), 23 of 40 samples with no operating point (pending) |
| R8 | The start-up check can pass a bias that never starts | benches/startup.sp: whole sisfeed from VDD = 0, CLK running, 13 bias currents within 5% of the forced-start operating point, VCM and output common mode within 50 mV, load voltage within 1 mV; fails if never | built; the startup row is pending (see signoff/pending) |
| R9 | C2..C4 counted twice | spice/sisfeed_amp.spice holds C1 only; C2..C4 are in spice/sisfeed_int.spice only; Cm in sisfeed_out | shown by reading spice/sisfeed_amp.spice and spice/sisfeed_int.spice: each capacitor once |
| R10 | The offset bench assumes a settled start | post/offset.py fails when the log shows ngspice's transient fallback for the operating point | built; shown for I1 alone: A01 141 dB, own pole 0.24 Hz (benches/blocks/sisfeed_in_tb.sp, tt, schematic); the offset and noise rows at every corner are pending0 |
| 2nd-1 | y1's 0.2 V clamp stops I1 from cancelling S2/I2 offset | I1's clamp moved to about +-0.75 V differential at tt; S2's bypass pair degenerated (rhigh) for a wide linear range; offset row under mismatch | fixed at tt (I1 clamp knee 0.75 V, S2 bypass linear to +-0.83 V, block benches); open at ff_hot, where I1's knee is 0.52 V (docs/failures.md); the offset row under mismatch is pending |
| 2nd-2 | A 10 Hz VCM filter takes tens of ms; the start-up bench passes a dead amplifier | VCM from the bias with a fast RC; the startup bench also holds VCM and the output common mode to 50 mV of the operating point | fixed in the design (VCM from the bias with a fast RC, up within 12 us of a 1 us ramp on the bias bench) and in the startup bench's checks; the startup row is pending |
| 2nd-3 | Clock duty error turns I1's raw offset into residual offset | CLK duty limit in the datasheet from I1's offset; the offset bench at both duty limits | open: the duty limit (50 % +- 0.08 %) is stated in docs/design.md from I1's raw offset; the offset bench at both duty limits is not built (signoff/pending: duty) |
| 2nd-4 | The overload row can pass while the amplifier oscillates | post/overload.py fails if, over the last 100 us, OUTP-OUTN or the output common mode moves more than 1.25 times (plus 20 uV) a run at 20 mV with no overload | fixed in the bench (post/overload.py, tested with a planted 3 MHz oscillation in tests/test_posts.py); the overload row is pending |
