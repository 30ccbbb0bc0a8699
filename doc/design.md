# sisfeed: block interfaces

This page fixes what each leaf cell promises to the levels above it, so that the cells can be
designed apart and joined in spice/. The requirements are in the specification; the plan of the
loop, its targets and budgets are in the architecture notes summarised in the README.

## Supplies, common mode, corners
- VDD 3.0 to 3.6 V, VSS 0 V, -40 to 85 C; corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C),
  ss_hot (3.0 V, 85 C), ff_hot (3.6 V, 85 C); passives wcs at ss, bcs at ff.
- Devices: sg13_hv_nmos / sg13_hv_pmos (ports d g s b), rhigh for bias, rsil for the gain
  network, cap_cmim for every capacitor, cap_cpara for estimated wire loads.
- VCM is made by sisfeed_bias from its supply-independent current, about 1.5 V at every corner,
  not VDD/2: its supply ripple is what the output common mode would otherwise carry into the
  supply rejection (design-review R7). Its RC filter is fast (time constant of microseconds), so
  it is up as soon as the bias is (second review, case 2). Every block's CMFB holds its
  differential output's common mode at VCM. VCM feeds only gates.
- Signal inputs INP/INN sit at the source's common mode, VDD/2 in the benches.

## Bias distribution
Every bias port IB* of a block is a current of 5 uA at tt that sisfeed_bias SINKS out of the
block (a cascoded NMOS mirror output in the bias cell). The receiving block terminates the port
in a diode-connected PMOS (source at VDD) and mirrors from it, so its PMOS tails see a gate
voltage referred to VDD (supply-independent tails). sisfeed_bias ports, in order:
`VDD VSS IBIN IBOUT IBT2 IBB2 IBG2 IBT3 IBB3 IBG3 IBT4 IBB4 IBG4 IBT5 IBB5 VCM`
(IBIN: sisfeed_in; IBOUT: sisfeed_out; IBTk/IBBk: summer k's through and bypass tails; IBGk:
integrator k's load).

## Polarity
Every stage is non-inverting from its differential input to its differential output, so that
every path from e = INP-INN to OUTP-OUTN adds (design-review R3):
- sisfeed_in: with CLK static high or static low, OUTP-OUTN = +(g1 / s C1) (INP-INN).
- sisfeed_sum, sisfeed_sum2: PMOS pairs; OP carries the drain currents of the devices gated by
  TN and BN, so TP-TN > 0 or BP-BN > 0 puts more current into OP than into ON.
- sisfeed_gmc, sisfeed_out: more current into IP than into IN makes OUTP-OUTN rise.
- The gain network inverts: VIP-Rin-INN, OUTP-Rf-INN, VIN-Rin-INP, OUTN-Rf-INP.

## Cells and ports (netlist order)
| cell | ports |
|---|---|
| sisfeed_bias | VDD VSS IBIN IBOUT IBT2 IBB2 IBG2 IBT3 IBB3 IBG3 IBT4 IBB4 IBG4 IBT5 IBB5 VCM |
| sisfeed_in | VDD VSS INP INN CLK OUTP OUTN IBIAS VCM |
| sisfeed_sum, sisfeed_sum2 | VDD VSS TP TN BP BN OP ON IBT IBB |
| sisfeed_gmc | VDD VSS IP IN OUTP OUTN IBIAS VCM |
| sisfeed_out | VDD VSS IP IN OUTP OUTN IBIAS VCM |
| sisfeed_gain30, sisfeed_gain0 | VIP VIN INP INN OUTP OUTN VSS |
| sisfeed_int, sisfeed_int2 (SPICE) | VDD VSS EP EN BP BN OUTP OUTN IBT IBB IBIAS VCM, parameter cside (um) |
| sisfeed_amp (SPICE) | VDD VSS INP INN CLK OUTP OUTN |
| sisfeed (SPICE) | VDD VSS VIP VIN CLK OUTP OUTN |

## Chopper clock (CLK)
CLK is a 0/VDD square wave at 512 kHz, driven through a source resistance (the benches use
1 kOhm and 5 ns edges); sisfeed_in buffers it into the phases of its four choppers, so the
phases inherit CLK's duty cycle D. The chopped offset of I1 then averages to
Vos1 (2D - 1) at the input instead of zero. I1's raw offset was read from mismatch samples of
sisfeed_in alone in unity feedback at tt with CLK static (operating-point runs outside the
sign-off, schematic, seeds 1 to 10; 8 of the 10 gave a figure): from 0.07 to 1.5 mV, 0.9 mV rms,
so about 3 mV is taken as its 3-sigma figure.
Allowing this term 5 uV of the 25 uV offset limit, the duty cycle must stay within
50 % +- 0.08 % (|2D - 1| <= 5 uV / 3 mV). A clock from a divide-by-two of a double-rate clock
meets that; a clock that cannot must be regenerated so. The offset row runs at D = 50 % in CI;
`make duty` runs it at both duty limits (doc/duty.md: met, mean +- 3 sigma within -5.76 to
5.84 uV at tt, 10 samples, schematic).

## sisfeed_in schematic
cells/sisfeed_in.sch is drawn by hand in xschem: the signal runs from left to right (input
chopper, pair on its cascoded tail, folding nodes with their sinks and demodulator, regulated
NMOS cascodes with their boosters and booster chopper, PMOS top sources, top demodulator and
regulated PMOS cascodes, outputs with CCM1/CCM2), VDD at the top, VSS at the bottom; the bias is
framed on the left, the CMFB and the y1 clamp right of the outputs, the clock buffer below. The
reason for each size stands beside the device. Its netlist (`make netlists`, build/netlists/sisfeed_in.spice) was compared with the
reference, the netlist of the generated cells/sisfeed_in.sch of commit def9379 (made by the same
xschem command; ref.spice below):
- device lines, sorted after normalising white space (instance, nets, model, parameters):
  `python3 -c "d=lambda p: sorted(' '.join(l.split()) for l in open(p) if l[0] in 'XMRC'); a, b = d('ref.spice'), d('new.spice'); print(len(a), len(b), a == b)"`
  printed `154 154 True`. The two files differ in their `** sch_path` comment line alone, so the
  device lines also stand in the same order.
- `netgen -batch lvs "ref.spice sisfeed_in" "new.spice sisfeed_in" $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl out.txt`
  (netgen 1.5.321): 141 devices and 69 nets a side (the kit's setup ignores cparasitic, which the
  first comparison covers), `Final result: Circuits match uniquely.`

With identical device lines the netlist is the same circuit, so no sign-off row moves; the
sign-off benches were not rerun for the redrawing. The 13 estimated wire loads (cap_cpara) then
left the schematic, since the layout's extraction carries the wiring; the other 141 device lines
stand as compared above (the same sorted comparison, against the reference less its cparasitic
lines: `141 141 True`).

## sisfeed_in layout
layout/sisfeed_in.tcl draws sisfeed_in in Magic (`make layout`, build/layout/sisfeed_in.gds) on
the kit's own device generators, one kit device a call: rows of devices, each in its own guard
ring tied to its body net; in each device the source and drain fingers reach metal3 straps
across it, the gate a metal3 strap above it (metal1 up through the ring's open top side), the
ring a metal3 strap below it; from each strap a metal4 riser goes up to its net's metal3 track in
the channel above the row; metal4 spines in the left margin join a net's tracks across channels.
Ports are labelled on their spines' metal4 in the top cell. layout/rhigh_marks.py adds the rhigh
layers that Magic leaves out of the GDS (EXTBlock, nSD). doc/sisfeed_in_layout.png is drawn from
the GDS by layout/png.py.

Matching:
- input pair: M1 and M2 each as four units of 10 fingers (20 um each), common centroid in two
  rows, ABBA above BAAB about the block's axis (x = 80 um), a two-finger dummy at each row end
  (all four terminals on the tail), every unit in its own nwell guard ring tied to the tail;
- the input chopper (SI*), the folding-node demodulator (SF*), the booster chopper (SG*) and the
  top demodulator (ST*) placed in mirror about the same axis, each switch facing its partner of
  the other side (SI1 and SI2, SI4 and SI3, SF1 and SF2, SF3 and SF4, SG and ST alike), their
  phase tracks shared by both sides;
- the folding-node sinks MN1/MN2 as single-finger units interdigitated ABBA ABBA about the
  axis, MN3/MN4 as ABBA around them; the top sources MP1/MP2 as twelve single-finger units
  ABBAAB BAABBA about the axis;
- the gain-boost amplifiers (MA1/MA2, MA3/MA4, MA5/MA6, MA7/MA8), the cascodes (MC1/MC2,
  MC3/MC4) and the clamp's and CMFB's twins placed in mirror;
- every differential pair's two tracks lie side by side between vss shield tracks, run across
  the whole row, and their two spines lie side by side between vss shield spines, so that both
  nets of a pair see the same neighbours and the same crossings.

The project's extraction (`make extracted`, build/extracted/sisfeed_in.spice) is Magic's, as
`signoff extract` writes it (flat, with the schematic's net names), with each device's parallel
fingers merged back into one multi-finger device by layout/merge_fingers.py (w summed, ng
counted, drain and source areas and perimeters summed): 397 MOS lines into 127 devices, every
wiring capacitor kept. One PSP instance a finger had made the amplifier's power record 1.8x
dearer (87.3 s of CPU against 48.5 s for the schematic, `signoff sim power --corner tt`); merged,
50.6 s. Both configurations simulate sisfeed_in from this netlist.
