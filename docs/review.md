# Design review: findings, the runs that answer them, and their state

The plan's first review (R1 to R10) and its second review (cases 1 to 4), each with the bench or
run that answers it and its state now. "Shown" means the named run was made and gave the figure
quoted; "built" means the bench or circuit exists and its figure is still pending; "open" means
the fix is not yet in the circuit. Figures are from the schematic unless they say otherwise.

| # | finding | answered by | state |
|---|---|---|---|
| R1 | S2/I2 errors divided only by I1's DC gain over the attenuator: I1's own pole must sit at f1/300 or below | benches/blocks/sisfeed_in_tb.sp prints a01_db and fpole_hz; offset and noise rows | STATE_R1 |
| R2 | One output chopper leaves I1's current sources unchopped | cells/sisfeed_in.sch: demodulating choppers at the folding nodes (XSF), at the PMOS cascode sources (XST) and for the gain-boost amplifiers (XSG); benches/noise.sp lists chopped and unchopped devices | STATE_R2 |
| R3 | Feedforward signs unstated; a non-inverting hook-up passes a magnitude-only gain bench | docs/design.md, Polarity; post/loop.py checks the sign of T and of every path e -> y_k at 1 kHz and 1 MHz; post/gain.py fails unless the phase is 180 +- 5 degrees | STATE_R3 |
| R4 | Gain and offset benches ignore the source resistance; rsil end resistance | every bench states 0.1 Ohm a side; gain from the IP's pins; offset over 1 + Rf/(Rin + Rs); sisfeed_gain30 of one 10 um x 149.4 um rsil unit (Rf 19 units, Rin 3 in series x 5 in parallel) | STATE_R4 |
| R5 | The output stage's loaded gain halves w5 | benches/loop.sp and loop0.sp keep Rf and the 500 Ohm + 20 nF load on the amplifier side of the break (Middlebrook's two injections) and print the lowest gain margin below the crossover | STATE_R5 |
| R6 | Overload: windup of slow integrators; summers that neither side wins | bypass tails It/8 (sisfeed_sum) and a degenerated S2 bypass pair; integrator clamps in sisfeed_gmc and sisfeed_in; benches/overload.sp prints y1..y4 at the end of the hold, runs 600 us after the step | STATE_R6 |
| R7 | Supply rejection: frozen chopper exposes I1's load mismatch; VCM = VDD/2 carries ripple | VCM made from the bias current (about 1.48 V at tt), not from VDD; cascoded tail in sisfeed_in; benches/psrr.sp holds the source common mode on its own source | STATE_R7 |
| R8 | The start-up check can pass a bias that never starts | benches/startup.sp: whole sisfeed from VDD = 0, CLK running, 13 bias currents within 5% of the forced-start operating point, VCM and output common mode within 50 mV, load voltage within 1 mV; fails if never | STATE_R8 |
| R9 | C2..C4 counted twice | spice/sisfeed_amp.spice holds C1 only; C2..C4 are in spice/sisfeed_int.spice only; Cm in sisfeed_out | STATE_R9 |
| R10 | The offset bench assumes a settled start | post/offset.py fails when the log shows ngspice's transient fallback for the operating point | STATE_R10 |
| 2nd-1 | y1's 0.2 V clamp stops I1 from cancelling S2/I2 offset | I1's clamp moved to about +-0.75 V differential at tt; S2's bypass pair degenerated (rhigh) for a wide linear range; offset row under mismatch | STATE_C1 |
| 2nd-2 | A 10 Hz VCM filter takes tens of ms; the start-up bench passes a dead amplifier | VCM from the bias with a fast RC; the startup bench also holds VCM and the output common mode to 50 mV of the operating point | STATE_C2 |
| 2nd-3 | Clock duty error turns I1's raw offset into residual offset | CLK duty limit in the datasheet from I1's offset; the offset bench at both duty limits | STATE_C3 |
| 2nd-4 | The overload row can pass while the amplifier oscillates | post/overload.py fails if, over the last 100 us, OUTP-OUTN or the output common mode moves more than 1.25 times (plus 20 uV) a run at 20 mV with no overload | STATE_C4 |
