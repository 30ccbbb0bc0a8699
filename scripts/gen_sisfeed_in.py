#!/usr/bin/env python3
"""Writes cells/sisfeed_in.sch, the xschem schematic of sisfeed_in (I1, the chopped
folded-cascode input integrator), from the device list below.

Each device is placed on a grid; every pin gets a short wire to a lab_pin carrying its net name,
and a text beside the device gives the reason for its size. Ports are written first, in the
netlist order of doc/design.md. Run: python3 scripts/gen_sisfeed_in.py
"""
import os

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("ipin", "CLK"),
         ("opin", "OUTP"), ("opin", "OUTN"), ("iopin", "IBIAS"), ("ipin", "VCM")]

# (kind, name, {pin: net}, size, comment)
#   kind n/p: sg13_hv_nmos / sg13_hv_pmos, pins d g s b, size (w, l, ng)
#   kind c: cap_cmim, pins a b, size (w, l); kind cp: cap_cpara, pins a b, size C
#   kind r: rhigh, pins a b, size (w, l), body VSS
D = []


def n(name, d, g, s, w, l, ng, why, b="VSS"):
    D.append(("n", name, dict(d=d, g=g, s=s, b=b), (w, l, ng), why))


def p(name, d, g, s, w, l, ng, why, b="VDD"):
    D.append(("p", name, dict(d=d, g=g, s=s, b=b), (w, l, ng), why))


def cmim(name, a, b, w, l, why):
    D.append(("c", name, dict(a=a, b=b), (w, l), why))


def cpara(name, a, c, why):
    D.append(("cp", name, dict(a=a, b="VSS"), c, why))


def rhigh(name, a, b, w, l, why):
    D.append(("r", name, dict(a=a, b=b), (w, l), why))


# ---------------------------------------------------------------- bias
# IBIAS: the bias cell sinks 5 uA; unit PMOS 8u/2u (gm/Id about 10, as the bias bench's receiver).
p("MB1", "IBIAS", "IBIAS", "VDD", "8u", "2u", 2, "MB1 8u/2u: IBIAS diode, 5 uA, the PMOS unit (gm/Id ~10)")
p("MB2", "vbn", "IBIAS", "VDD", "8u", "2u", 2, "MB2 unit: 5 uA into the NMOS reference diode")
n("MB3", "vbn", "vbn", "VSS", "4u", "4u", 1, "MB3 4u/4u: NMOS unit, 5 uA, gm/Id ~6 (quiet, matched sinks)")
n("MB4", "vbc", "vbn", "VSS", "4u", "4u", 1, "MB4 NMOS unit: 5 uA for the tail cascode bias")
p("MB5", "vbc", "vbc", "VDD", "1u", "1u", 1, "MB5 1u/1u: weak diode, Vsg ~1.15 V: tail cascode gate, MT1 keeps Vsd ~0.3 V")
# ---------------------------------------------------------------- tail (supply independent)
p("MT1", "tc", "IBIAS", "VDD", "384u", "2u", 48, "MT1 48 units: 240 uA tail, gm/Id ~10")
p("MT2", "tail", "vbc", "tc", "192u", "0.5u", 24, "MT2 192u/0.5u: tail cascode, gm/Id ~15, keeps Vsd of MT1 ~0.3 V")
cpara("CPT", "tail", "20f", "tail wiring 20 fF")
# ---------------------------------------------------------------- input chopper (TG)
# phase 1 (pi1 high): INP->g1, INN->g2; phase 2: INP->g2, INN->g1. Ron ~150 Ohm a TG at VDD/2.
# It switches a voltage, so its phases pi1/pi2 break before they make (clock buffer below).
n("SI1N", "INP", "pi1", "g1", "10u", "0.45u", 2, "SI1N 10u/0.45u: input TG NMOS, Ron and charge balanced with the PMOS")
p("SI1P", "INP", "pi1b", "g1", "20u", "0.45u", 4, "SI1P 20u/0.45u: input TG PMOS")
n("SI2N", "INN", "pi1", "g2", "10u", "0.45u", 2, "SI2N as SI1N")
p("SI2P", "INN", "pi1b", "g2", "20u", "0.45u", 4, "SI2P as SI1P")
n("SI3N", "INP", "pi2", "g2", "10u", "0.45u", 2, "SI3N as SI1N (crossed phase)")
p("SI3P", "INP", "pi2b", "g2", "20u", "0.45u", 4, "SI3P as SI1P (crossed phase)")
n("SI4N", "INN", "pi2", "g1", "10u", "0.45u", 2, "SI4N as SI1N (crossed phase)")
p("SI4P", "INN", "pi2b", "g1", "20u", "0.45u", 4, "SI4P as SI1P (crossed phase)")
cpara("CPG1", "g1", "10f", "wiring 10 fF")
cpara("CPG2", "g2", "10f", "wiring 10 fF")
# ---------------------------------------------------------------- input pair
p("M1", "fa", "g1", "tail", "800u", "0.5u", 40, "M1 800u/0.5u: 120 uA, gm/Id ~18, gm ~2.2 mS (g1 = gm/2), 400 um2 for matching", b="tail")
p("M2", "fb", "g2", "tail", "800u", "0.5u", 40, "M2 as M1 (common centroid with M1 in layout)", b="tail")
# ---------------------------------------------------------------- NMOS sinks at the folding nodes
n("MN1", "fa", "vbn", "VSS", "52u", "4u", 4, "MN1 13 units: 68 uA, gm/Id ~6: low gm keeps its noise ~1/3 of the pair's")
n("MN2", "fb", "vbn", "VSS", "52u", "4u", 4, "MN2 as MN1")
n("MN3", "fa", "vcmfb", "VSS", "26u", "2u", 2, "MN3 26u/2u: CMFB share, 68 uA (13x the CMFB diode): half the sink, so a small CM error buys the mismatch")
n("MN4", "fb", "vcmfb", "VSS", "26u", "2u", 2, "MN4 as MN3")
cpara("CPFA", "fa", "20f", "wiring 20 fF")
cpara("CPFB", "fb", "20f", "wiring 20 fF")
# ---------------------------------------------------------------- folding-node demodulator
# phase 1: fa->nsn, fb->nsp; phase 2: fa->nsp, fb->nsn (the INN-gated device feeds OUTP).
# This chopper and the two below switch currents, so their phases pd1/pd2 make before they break
# (clock buffer below): in a gap the folding nodes' 120 uA would have no path.
n("SF1", "fa", "pd1", "nsn", "4u", "0.45u", 1, "SF1 4u/0.45u: NMOS switch at 0.65 V, Ron ~200 Ohm, in series with a cascode source")
n("SF2", "fb", "pd1", "nsp", "4u", "0.45u", 1, "SF2 as SF1")
n("SF3", "fa", "pd2", "nsp", "4u", "0.45u", 1, "SF3 as SF1 (crossed phase)")
n("SF4", "fb", "pd2", "nsn", "4u", "0.45u", 1, "SF4 as SF1 (crossed phase)")
cpara("CPNSP", "nsp", "10f", "wiring 10 fF")
cpara("CPNSN", "nsn", "10f", "wiring 10 fF")
# ---------------------------------------------------------------- regulated NMOS cascodes
# The boosters sense the folding nodes (inside the chopper) and reach the cascode gates through
# a chopper of their own: their offset and 1/f move fa/fb, and that current is demodulated with
# the rest, instead of reaching y1 at DC.
n("MC1", "OUTP", "gnp", "nsp", "40u", "1u", 4, "MC1 40u/1u: NMOS cascode, 15 uA, gm/Id ~18")
n("MC2", "OUTN", "gnn", "nsn", "40u", "1u", 4, "MC2 as MC1")
n("MA1", "ga", "fa", "VSS", "40u", "4u", 4, "MA1 40u/4u: booster, weak inversion, Vgs ~0.55 V sets the folding nodes; 160 um2")
n("MA2", "gb", "fb", "VSS", "40u", "4u", 4, "MA2 as MA1")
p("MA3", "ga", "IBIAS", "VDD", "8u", "8u", 1, "MA3 8u/8u (1/4 unit): 1.25 uA booster load, long: low gm, low 1/f")
p("MA4", "gb", "IBIAS", "VDD", "8u", "8u", 1, "MA4 as MA3")
# booster-output chopper: phase 1: ga->gnn, gb->gnp; phase 2: ga->gnp, gb->gnn
n("SG1", "ga", "pd1", "gnn", "1u", "0.45u", 1, "SG1 1u/0.45u: switch at 1.6 V into a gate node, small for low injection")
n("SG2", "gb", "pd1", "gnp", "1u", "0.45u", 1, "SG2 as SG1")
n("SG3", "ga", "pd2", "gnp", "1u", "0.45u", 1, "SG3 as SG1 (crossed phase)")
n("SG4", "gb", "pd2", "gnn", "1u", "0.45u", 1, "SG4 as SG1 (crossed phase)")
cmim("CA1", "gnp", "VSS", "6u", "6u", "CA1 54 fF: sets the booster bandwidth")
cmim("CA2", "gnn", "VSS", "6u", "6u", "CA2 as CA1")
# ---------------------------------------------------------------- PMOS top sources
p("MP1", "ta", "IBIAS", "VDD", "24u", "2u", 6, "MP1 3 units: 15 uA, gm/Id ~10, gm 1/15 of the pair's")
p("MP2", "tb", "IBIAS", "VDD", "24u", "2u", 6, "MP2 as MP1")
cpara("CPTA", "ta", "10f", "wiring 10 fF")
cpara("CPTB", "tb", "10f", "wiring 10 fF")
# ---------------------------------------------------------------- top demodulator
p("ST1", "ta", "pd1b", "psp", "4u", "0.45u", 1, "ST1 4u/0.45u: PMOS switch at VDD-0.7 V, Ron ~400 Ohm, in series with a cascode source")
p("ST2", "tb", "pd1b", "psn", "4u", "0.45u", 1, "ST2 as ST1")
p("ST3", "ta", "pd2b", "psn", "4u", "0.45u", 1, "ST3 as ST1 (crossed phase)")
p("ST4", "tb", "pd2b", "psp", "4u", "0.45u", 1, "ST4 as ST1 (crossed phase)")
cpara("CPPSP", "psp", "10f", "wiring 10 fF")
cpara("CPPSN", "psn", "10f", "wiring 10 fF")
# ---------------------------------------------------------------- regulated PMOS cascodes
p("MC3", "OUTP", "gpp", "psp", "80u", "1u", 8, "MC3 80u/1u: PMOS cascode, 15 uA, gm/Id ~18")
p("MC4", "OUTN", "gpn", "psn", "80u", "1u", 8, "MC4 as MC3")
p("MA5", "gpp", "psp", "VDD", "4u", "2u", 1, "MA5 4u/2u: booster, Vsg ~0.7 V sets the top sources' Vsd")
p("MA6", "gpn", "psn", "VDD", "4u", "2u", 1, "MA6 as MA5")
n("MA7", "gpp", "vbn", "VSS", "1u", "4u", 1, "MA7 1/4 unit: 1.25 uA booster load")
n("MA8", "gpn", "vbn", "VSS", "1u", "4u", 1, "MA8 as MA7")
cmim("CA3", "gpp", "VDD", "6u", "6u", "CA3 54 fF: booster bandwidth")
cmim("CA4", "gpn", "VDD", "6u", "6u", "CA4 as CA3")
cmim("CCM1", "OUTP", "VSS", "64u", "64u", "CCM1 6.1 pF: CMFB dominant pole; 2.4 pF crossed at 16 MHz with 31 deg at ff_hot (bias 11 uA), 6.1 pF: 7.7 MHz, 60 deg")
cmim("CCM2", "OUTN", "VSS", "64u", "64u", "CCM2 as CCM1 (adds 3 pF to C1 differentially)")
cpara("CPOP", "OUTP", "20f", "wiring 20 fF")
cpara("CPON", "OUTN", "20f", "wiring 20 fF")
# ---------------------------------------------------------------- CMFB (gate-only sense)
# Two source-degenerated PMOS pairs (OUTP vs VCM, OUTN vs VCM): linear to +-0.45 V a side, so
# the clamp-limited swing of y1 leaves the common-mode sense intact. The VCM-side currents feed
# the NMOS diode vcmfb, which sets the sinks' CMFB share inside the choppers.
p("MF1", "cmx", "OUTP", "csa", "10u", "1u", 1, "MF1 10u/1u: 2.5 uA sense device, gate only on OUTP", b="csa")
p("MF2", "vcmfb", "VCM", "csb", "10u", "1u", 1, "MF2 as MF1, on VCM", b="csb")
p("MF3", "cmx", "OUTN", "csc", "10u", "1u", 1, "MF3 as MF1, on OUTN", b="csc")
p("MF4", "vcmfb", "VCM", "csd", "10u", "1u", 1, "MF4 as MF1, on VCM", b="csd")
p("MF5", "csa", "IBIAS", "VDD", "4u", "2u", 1, "MF5 half unit: 2.5 uA")
p("MF6", "csb", "IBIAS", "VDD", "4u", "2u", 1, "MF6 half unit: 2.5 uA")
p("MF7", "csc", "IBIAS", "VDD", "4u", "2u", 1, "MF7 half unit: 2.5 uA")
p("MF8", "csd", "IBIAS", "VDD", "4u", "2u", 1, "MF8 half unit: 2.5 uA")
rhigh("RF1", "csa", "csb", "0.5u", "60u", "RF1 ~180 kOhm: 2.5 uA x R = 0.45 V linear range")
rhigh("RF2", "csc", "csd", "0.5u", "60u", "RF2 as RF1")
n("MF9", "vcmfb", "vcmfb", "VSS", "2u", "2u", 1, "MF9 2u/2u: CMFB diode, 5 uA at balance; MN3, MN4 are 13x")
n("MF10", "cmx", "cmx", "VSS", "2u", "2u", 1, "MF10 2u/2u: takes the output-side sense currents")
n("MF11", "vcmfb", "cmx", "VSS", "2u", "2u", 1, "MF11 1:1: subtracts them at vcmfb (twice the CM sensitivity)")
p("MF12", "vcmfb", "IBIAS", "VDD", "8u", "2u", 2, "MF12 unit: 5 uA into vcmfb, so MF9 carries 5 uA at balance")
# ---------------------------------------------------------------- y1 clamp
# Degenerated NMOS detector (OUTP vs OUTN): the device on the low side loses y1/RK of its tail
# current It. When its mirrored current falls below It/2 the deficit flows in a PMOS diode,
# mirrored 120x to push the low output up and pull the high one down. Below the knee the diode
# and the clamp devices sit at Vgs ~ 0 (pA leakage).
# The knee is (It/2) RK + dVgs. It is not taken from IBIAS (a constant-gm current, whose I R
# follows rhigh and the mobility: the knee moved over 0.52 to 1.02 V across the corners with a
# fixed 5 uA, 0.54 to 0.96 V with the bias cell) but from VCM / RKR, forced by a one-stage loop (MKA1-MKA5, MKR1): It RK = VCM (RK / 2 RKR), a ratio
# of two rhigh resistors times VCM (1.40 to 1.60 V over the corners), plus a weak-inversion dVgs.
n("MKA1", "kx", "VCM", "kt", "4u", "2u", 1, "MKA1 4u/2u: V-I loop input on VCM, 1.25 uA")
n("MKA2", "ko", "kr", "kt", "4u", "2u", 1, "MKA2 as MKA1, on kr (across RKR)")
n("MKA3", "kt", "vbn", "VSS", "2u", "4u", 1, "MKA3 half unit: 2.5 uA loop tail")
p("MKA4", "kx", "kx", "VDD", "4u", "2u", 1, "MKA4 4u/2u: mirror diode")
p("MKA5", "ko", "kx", "VDD", "4u", "2u", 1, "MKA5 mirror output: ko drives MKR1")
cmim("CKR", "ko", "VSS", "14u", "14u", "CKR 0.3 pF: dominant pole of the V-I loop (estimate: gm ~30 uS, unity ~15 MHz; kx and kr poles above 50 MHz)")
n("MKR1", "kp", "ko", "kr", "8u", "2u", 1, "MKR1 8u/2u: follower, puts VCM on kr")
rhigh("RKR", "kr", "VSS", "0.5u", "98u", "RKR ~296 kOhm: It = VCM / RKR, 5 uA at VCM 1.48 V; same rhigh as RK")
p("MKR2", "kp", "kp", "VDD", "8u", "2u", 2, "MKR2 PMOS unit diode: carries VCM / RKR")
p("MKR3", "vbk", "kp", "VDD", "8u", "2u", 2, "MKR3 unit copy into vbk")
n("MKR4", "vbk", "vbk", "VSS", "4u", "4u", 1, "MKR4 4u/4u NMOS unit diode (as MB3): vbk sets the clamp's tails and thresholds")
n("MK1", "kd1", "OUTP", "ks1", "40u", "1u", 4, "MK1 40u/1u: detector, 5 uA in weak inversion (small dVgs in the knee), gate only on OUTP")
n("MK2", "kd2", "OUTN", "ks2", "40u", "1u", 4, "MK2 as MK1, on OUTN")
n("MK3", "ks1", "vbk", "VSS", "4u", "4u", 1, "MK3 unit: It = VCM / RKR, 5 uA")
n("MK4", "ks2", "vbk", "VSS", "4u", "4u", 1, "MK4 as MK3")
rhigh("RK1", "ks1", "ks2", "0.5u", "70u", "RK1 ~210 kOhm: knee (It/2) RK + dVgs = 0.69 V at tt, 0.67 to 0.73 V over the corners")
p("MK5", "kd1", "kd1", "VDD", "4u", "1u", 1, "MK5 4u/1u: detector load diode")
p("MK6", "kd2", "kd2", "VDD", "4u", "1u", 1, "MK6 as MK5")
p("MK7", "e1", "kd1", "VDD", "4u", "1u", 1, "MK7 1:1 copy of MK1's current")
p("MK8", "e2", "kd2", "VDD", "4u", "1u", 1, "MK8 1:1 copy of MK2's current")
n("MK9", "e1", "vbk", "VSS", "2u", "4u", 1, "MK9 half unit: It/2 threshold")
n("MK10", "e2", "vbk", "VSS", "2u", "4u", 1, "MK10 half unit: It/2 threshold")
p("MK11", "e1", "e1", "VDD", "1u", "1u", 1, "MK11 1u/1u: deficit diode (y1 < -knee)")
p("MK12", "e2", "e2", "VDD", "1u", "1u", 1, "MK12 1u/1u: deficit diode (y1 > +knee)")
p("MK13", "OUTP", "e1", "VDD", "120u", "1u", 12, "MK13 120x: pushes OUTP up, up to 300 uA")
p("MK14", "OUTN", "e2", "VDD", "120u", "1u", 12, "MK14 120x: pushes OUTN up")
p("MK15", "f1", "e1", "VDD", "1u", "1u", 1, "MK15 1x copy into the NMOS side")
p("MK16", "f2", "e2", "VDD", "1u", "1u", 1, "MK16 1x copy into the NMOS side")
n("MK17", "f1", "f1", "VSS", "1u", "1u", 1, "MK17 1u/1u: NMOS diode")
n("MK18", "f2", "f2", "VSS", "1u", "1u", 1, "MK18 1u/1u: NMOS diode")
n("MK21", "f1", "vbk", "VSS", "1u", "20u", 1, "MK21 1u/20u: ~0.2 uA bleed: keeps f1 at 0 V (MK19 off) below the knee")
n("MK22", "f2", "vbk", "VSS", "1u", "20u", 1, "MK22 as MK21")
n("MK19", "OUTN", "f1", "VSS", "120u", "1u", 12, "MK19 120x: pulls OUTN down")
n("MK20", "OUTP", "f2", "VSS", "120u", "1u", 12, "MK20 120x: pulls OUTP down")
# ---------------------------------------------------------------- clock buffer
# CLK high (static) -> pi1, pd1 high, pi2, pd2 low: every chopper direct; CLK low -> every chopper
# crossed. Two phase generators share the input inverters:
#   input chopper (voltage): cross-coupled NOR, pi1/pi2 both low for a gap (break before make);
#   demodulators (currents): cross-coupled NAND, pd1/pd2 both high for an overlap (make before
#   break). A phase falls only after the other one has risen and passed an RC delay (RE1/CE1,
#   RE2/CE2), so the overlap is the RC delay plus two gates. While both sets conduct, the PMOS
#   cascode sources are joined and the unchopped PMOS boosters' mismatch reaches C1: about 1 uV
#   of offset per ns, so the overlap is held to a few ns.
n("MD1", "ck0b", "CLK", "VSS", "1u", "0.45u", 1, "MD1 minimum inverter: CLK input")
p("MD2", "ck0b", "CLK", "VDD", "2.5u", "0.45u", 1, "MD2 minimum inverter PMOS")
n("MD3", "ck1", "ck0b", "VSS", "1u", "0.45u", 1, "MD3 minimum inverter")
p("MD4", "ck1", "ck0b", "VDD", "2.5u", "0.45u", 1, "MD4 minimum inverter PMOS")
# input chopper: NOR A = not(ck0b or pi2) -> pi1; NOR B = not(ck1 or pi1) -> pi2
n("MD5", "na", "ck0b", "VSS", "1u", "0.45u", 1, "MD5 NOR A input")
n("MD6", "na", "pi2", "VSS", "1u", "0.45u", 1, "MD6 NOR A feedback: pi1 rises only after pi2 has fallen")
p("MD7", "na1", "ck0b", "VDD", "5u", "0.45u", 1, "MD7 NOR A series PMOS (2x for the stack)")
p("MD8", "na", "pi2", "na1", "5u", "0.45u", 1, "MD8 NOR A series PMOS")
n("MD9", "nb", "ck1", "VSS", "1u", "0.45u", 1, "MD9 NOR B input")
n("MD10", "nb", "pi1", "VSS", "1u", "0.45u", 1, "MD10 NOR B feedback: pi2 rises only after pi1 has fallen")
p("MD11", "nb1", "ck1", "VDD", "5u", "0.45u", 1, "MD11 NOR B series PMOS")
p("MD12", "nb", "pi1", "nb1", "5u", "0.45u", 1, "MD12 NOR B series PMOS")
n("MD13", "pi1b", "na", "VSS", "2u", "0.45u", 1, "MD13 driver: pi1b loads ~0.2 pF of PMOS switch gates")
p("MD14", "pi1b", "na", "VDD", "5u", "0.45u", 1, "MD14 driver PMOS")
n("MD15", "pi1", "pi1b", "VSS", "2u", "0.45u", 1, "MD15 driver: pi1 loads ~0.1 pF of NMOS switch gates")
p("MD16", "pi1", "pi1b", "VDD", "5u", "0.45u", 1, "MD16 driver PMOS")
n("MD17", "pi2b", "nb", "VSS", "2u", "0.45u", 1, "MD17 as MD13")
p("MD18", "pi2b", "nb", "VDD", "5u", "0.45u", 1, "MD18 as MD14")
n("MD19", "pi2", "pi2b", "VSS", "2u", "0.45u", 1, "MD19 as MD15")
p("MD20", "pi2", "pi2b", "VDD", "5u", "0.45u", 1, "MD20 as MD16")
# demodulators: NAND A = not(ck0b and pd2d) -> pd1; NAND B = not(ck1 and pd1d) -> pd2
n("ME1", "ma", "ck0b", "ma1", "2u", "0.45u", 1, "ME1 NAND A input, series NMOS (2x for the stack)")
n("ME2", "ma1", "pd2d", "VSS", "2u", "0.45u", 1, "ME2 NAND A feedback: pd1 falls only after pd2 has risen")
p("ME3", "ma", "ck0b", "VDD", "2.5u", "0.45u", 1, "ME3 NAND A parallel PMOS")
p("ME4", "ma", "pd2d", "VDD", "2.5u", "0.45u", 1, "ME4 NAND A parallel PMOS")
n("ME5", "mb", "ck1", "mb1", "2u", "0.45u", 1, "ME5 NAND B input, series NMOS")
n("ME6", "mb1", "pd1d", "VSS", "2u", "0.45u", 1, "ME6 NAND B feedback: pd2 falls only after pd1 has risen")
p("ME7", "mb", "ck1", "VDD", "2.5u", "0.45u", 1, "ME7 NAND B parallel PMOS")
p("ME8", "mb", "pd1d", "VDD", "2.5u", "0.45u", 1, "ME8 NAND B parallel PMOS")
n("ME9", "pd1b", "ma", "VSS", "2u", "0.45u", 1, "ME9 driver: pd1b loads ~40 fF of PMOS switch gates (ST1, ST2)")
p("ME10", "pd1b", "ma", "VDD", "5u", "0.45u", 1, "ME10 driver PMOS")
n("ME11", "pd1", "pd1b", "VSS", "2u", "0.45u", 1, "ME11 driver: pd1 loads ~50 fF of NMOS switch gates and the delay")
p("ME12", "pd1", "pd1b", "VDD", "5u", "0.45u", 1, "ME12 driver PMOS")
n("ME13", "pd2b", "mb", "VSS", "2u", "0.45u", 1, "ME13 as ME9")
p("ME14", "pd2b", "mb", "VDD", "5u", "0.45u", 1, "ME14 as ME10")
n("ME15", "pd2", "pd2b", "VSS", "2u", "0.45u", 1, "ME15 as ME11")
p("ME16", "pd2", "pd2b", "VDD", "5u", "0.45u", 1, "ME16 as ME12")
rhigh("RE1", "pd1", "pd1d", "0.5u", "7u", "RE1 rhigh ~20 kOhm: overlap delay, RC 2 ns with CE1 (passive: no threshold); overlap 1.3 ns ff_hot, 1.9 tt, 2.8 ss_cold")
cmim("CE1", "pd1d", "VSS", "8u", "8u", "CE1 ~0.1 pF: overlap delay capacitor")
rhigh("RE2", "pd2", "pd2d", "0.5u", "7u", "RE2 as RE1")
cmim("CE2", "pd2d", "VSS", "8u", "8u", "CE2 as CE1")

# ---------------------------------------------------------------- writer
SYM = {"n": "sg13g2_pr/sg13_hv_nmos.sym", "p": "sg13g2_pr/sg13_hv_pmos.sym",
       "c": "sg13g2_pr/cap_cmim.sym", "cp": "sg13g2_pr/cap_cpara.sym", "r": "sg13g2_pr/rhigh.sym"}
# pin offsets from the placement point and the direction of the stub wire
PINS = {
    "n": {"d": (20, -30, 0, -20), "g": (-20, 0, -20, 0), "s": (20, 30, 0, 20), "b": (20, 0, 20, 0)},
    "p": {"d": (20, 30, 0, 20), "g": (-20, 0, -20, 0), "s": (20, -30, 0, -20), "b": (20, 0, 20, 0)},
    "c": {"a": (0, -30, 0, -20), "b": (0, 30, 0, 20)},
    "cp": {"a": (0, -30, 0, -20), "b": (0, 30, 0, 20)},
    "r": {"a": (0, -30, 0, -20), "b": (0, 30, 0, 20)},
}


def attrs(kind, name, size):
    if kind in "np":
        w, l, ng = size
        model = "sg13_hv_nmos" if kind == "n" else "sg13_hv_pmos"
        return f"name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X"
    if kind == "c":
        w, l = size
        return f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X"
    if kind == "cp":
        return f"name={name} model=cparasitic C={size} spiceprefix=X"
    w, l = size
    return f"name={name} w={w} l={l} model=rhigh body=VSS spiceprefix=X b=0 m=1"


def main():
    out = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append("T {sisfeed_in: I1, chopped folded-cascode input integrator. Generated by "
               "scripts/gen_sisfeed_in.py; edit the generator, not this file.} -400 -200 0 0 0.4 0.4 {}")
    for i, (sym, lab) in enumerate(PORTS):
        x, y = -400, 100 + 40 * i
        out.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name=p{i + 1} lab={lab}}}")
        out.append(f"N {x} {y} {x + 60} {y} {{lab={lab}}}")
    k = 0
    for j, (kind, name, nets, size, why) in enumerate(D):
        col, row = j % 8, j // 8
        x, y = col * 400, row * 240
        out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(kind, name, size)}}}")
        for pin, net in nets.items():
            px, py, dx, dy = PINS[kind][pin]
            ax, ay = x + px, y + py
            bx, by = ax + dx, ay + dy
            k += 1
            out.append(f"N {ax} {ay} {bx} {by} {{lab={net}}}")
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {bx} {by} 0 {flip} {{name=l{k} sig_type=std_logic lab={net}}}")
        out.append(f"T {{{why}}} {x - 40} {y + 70} 0 0 0.15 0.15 {{}}")
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "sisfeed_in.sch")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
