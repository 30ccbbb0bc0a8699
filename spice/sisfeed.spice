* sisfeed: sisfeed_amp in its inverting 30 dB network (sisfeed_gain30)
.include sisfeed_amp.spice
.include sisfeed_int.spice
.subckt sisfeed VDD VSS VIP VIN CLK OUTP OUTN
xamp VDD VSS inp inn CLK OUTP OUTN sisfeed_amp
xnet VIP VIN inp inn OUTP OUTN VSS sisfeed_gain30
.ends sisfeed
