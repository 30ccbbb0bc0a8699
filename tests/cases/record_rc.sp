* record_rc: a small clocked RC circuit for the checkpointed records (tests/test_records.py)
* A 512 kHz clock with 5 ns edges, two edge-corner pulses, a sine and a ramp, each through an RC
* low pass; the optional fault source (line 'Bfault') gives ngspice an unsolvable step 3.1 us
* after the start of every run, as a NaN of the kit's compiled models does at a clock edge.
.param fchop=512k tclk=5n vamp=10m held=10m
* tight tolerances, so that the join, not the integration, sets the difference between two records
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
Vclk clks 0 pulse(0 {vdd} 0 {tclk} {tclk} {0.5/fchop-tclk} {1/fchop})
Vedge1 edge1 0 pulse(0 1 {tclk/5} {tclk/5} {tclk/5} {0.5/fchop-tclk/5} {1/fchop})
Rclk clks clk 1k
Cclk clk 0 2p
Rc clk c1 10k
Cc c1 0 100p
Vs s 0 sin(0 {vamp} 100k)
Rs s s1 1k
Cs s1 0 1n
Vp p 0 dc 0 pwl(0 0 4u {held} 12u {held} 12.1u 1m)
Rp p p1 2k
Cp p1 0 1n
Bfault f 0 V=time < 3.1u ? 0 : ln(v(c1)-5)
Rf f 0 1k
