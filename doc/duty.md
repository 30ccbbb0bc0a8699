# Offset at the ends of CLK's allowed duty range (make duty)

The offset row (post/offset.py: mean of OUTP-OUTN over 20 chop periods after 100 us, over the
network's noise gain) at both ends of CLK's allowed duty range, 50 % +- 0.08 % (doc/design.md),
10 mismatch samples at tt, schematic: `signoff sim signoff/sisfeed.toml offset --corner tt
--samples 10 --at duty=0.4992,0.5008` (`make duty`, outside CI since the locked rows alone fill
CI's CPU aim). Run of commit e1e7753's benches and records, 41.8 CPU-minutes of ngspice; every
record finished in one run. Limit: +-25 uV at 3 sigma about the mean.

| duty | samples 1 to 10 (uV) | mean (uV) | mean +- 3 sigma (uV) | state |
|---|---|---|---|---|
| 49.92 % | -0.05, -2.69, -1.31, 0.51, 1.61, 1.45, 2.85, 0.38, 1.64, -0.76 | 0.36 | -4.55 to 5.28 | met |
| 50.08 % | 0.83, 2.35, -0.68, -1.69, 1.48, 0.53, -1.62, -3.78, 1.94, 1.01 | 0.04 | -5.76 to 5.84 | met |
