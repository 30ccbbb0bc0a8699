* sisfeed: the IP. sisfeed_amp in the inverting 30 dB network (sisfeed_gain30: 63.2 Ohm in,
* 2 kOhm feedback on each side, feedback taken at the amplifier outputs).
* OUTP-OUTN = -(Rf/Rin) (VIP-VIN) in band.
.include sisfeed_amp.spice
.include sisfeed_int.spice
.subckt sisfeed VDD VSS VIP VIN CLK OUTP OUTN
xamp VDD VSS inp inn CLK OUTP OUTN sisfeed_amp
xnet VIP VIN inp inn OUTP OUTN VSS sisfeed_gain30
.ends sisfeed
