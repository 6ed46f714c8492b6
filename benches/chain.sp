GAUSE whole chain: loopback with no electrode through a power-down, then normal mode with E_low over 16 codes
.include fixture.spice
.include electrode.spice
* cshunt: with the T-switch ladder the wake-up at slow_cold stalled 264 ns after EN rose, inside the
* 1 ns breakpoints. 1 fF on every node and breakpoints every 0.5 ns each carried it through; the
* first, as in the loopback deck, took fewer time points.
.options klu method=gear reltol=1e-4 cshunt=1e-15

* Each record holds the other's pin waves at their first value by delaying them 1 s
.param loop_delay=0 normal_delay=1
.include pins/chain.spice

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(en) v(rst_n) v(test_en) v(test_step)
+ v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv) v(elec) v(atest) i(vel)

.control
set num_threads=1
set filetype=ascii
alterparam rs=1e12
reset
tran 1u 925u
write chain_loopback.raw
alterparam loop_delay=1
alterparam normal_delay=0
alterparam rs=10k
reset
tran 1u 2.991m
write chain_normal.raw
.endc
.end
