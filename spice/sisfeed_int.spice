* sisfeed_int, sisfeed_int2: a summer into sisfeed_gmc, a gm-C integrator
* (OUTP-OUTN) = (gt (EP-EN) + gb (BP-BN)) / (2 s C_k): the floating C_k sees half the current

* I3, I4 (and I2 if it takes the S3-S5 summer): summer sisfeed_sum, gb/gt about 1/18 (tail ratio 1/8).
.subckt sisfeed_int VDD VSS EP EN BP BN OUTP OUTN IBT IBB IBIAS VCM cside=100
XS  VDD VSS EP EN BP BN FP FN IBT IBB sisfeed_sum
XG  VDD VSS FP FN OUTP OUTN IBIAS VCM sisfeed_gmc
* C_k: cside um square, 1.5 fF/um2 (cside = 116 gives 20 pF).
XC1 OUTP OUTN cap_cmim w={cside*1e-6} l={cside*1e-6}
.ends sisfeed_int

* I2: summer sisfeed_sum2 (gt/gb about 130, tail ratio 1/16): most of the 1/128 behind I1.
.subckt sisfeed_int2 VDD VSS EP EN BP BN OUTP OUTN IBT IBB IBIAS VCM cside=100
XS  VDD VSS EP EN BP BN FP FN IBT IBB sisfeed_sum2
XG  VDD VSS FP FN OUTP OUTN IBIAS VCM sisfeed_gmc
* C_k: cside um square, 1.5 fF/um2.
XC1 OUTP OUTN cap_cmim w={cside*1e-6} l={cside*1e-6}
.ends sisfeed_int2
