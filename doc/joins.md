# Records joined from many runs against whole ones (make joins)

Each record of a chopping bench made whole, and again from runs of 10 chop periods (19.53125 us)
on two grids 5 periods apart, each run continued from the last one's checkpoint (node voltages as
.ic, every source shifted: the gain sine by its phase, the start-up's supply ramp and the overload
step by their PWL corners), by scripts/joins at tt, schematic. The whole records are those of
`signoff sim` (gain: a 0.6 ms record, fitted over 0.1 to 0.4 ms as the bench now does; start-up:
the 1 us ramp, a 251 us record) and of a run of post/twopass.py on benches/overload.sp's records
(100 us of 150 mV hold and 600 us after the step), with post/records.py as of commit edf8690 (the start-up's
joins after eaa9d27, which lets a split record go on while its post script fails, as a whole one
does), before the overload record was cut to 350 us after the step. Every figure as the bench's post script
prints it.

| bench | figure | whole | joined from 100 us (gain, overload) or 3 us (start-up) | joined from 109.77 us or 12.77 us |
|---|---|---|---|---|
| gain | gain_db | 30.012 | 30.012 | 30.012 |
| gain | phase_deg | -180 | -180 | -180 |
| startup (1 us ramp) | t_us | 6.91096 | 6.90242 | 6.90524 |
| overload | settle_us | 108.984 | 108.984 | 108.984 |
| overload | final_v | -0.632332 | -0.632332 | -0.632332 |
| overload | y1_hold_v | -0.805334 | -0.805331 | -0.805331 |
| overload | y2_hold_v / y3_hold_v / y4_hold_v | -0.250612 / -0.252604 / -0.252637 | the same | the same |
| overload | out_hold_v | -3.21949 | -3.21949 | -3.21949 |
| overload | tail_pp_differential_uv | 18.3213 | 18.3214 | 18.3213 |
| overload | tail_pp_common_uv | 105.796 | 105.797 | 105.797 |

Runs a record took when joined: gain 17 and 16, start-up 4 and 3 (it goes on while its post
script fails), overload 4 for the reference and 43 and 42 for the overload record (its stops in
the 150 mV hold bridged as in post/records.py). The start-up figures differ by 8.5 ns of 6.9 us:
t_us is taken from the first time point at which VDD passes 90 %, and the joined records place
their points on the ramp's aftermath differently.
