GAUSE electrode charge: 16 codes stepped down by ATT at the electrode's mean crossing, 10 kHz, E_low, CLK held low
.include fixture.spice
.include electrode.spice
* trtol=20: 115 s against 142 s at tt. Code 0's mean reads 0.42 nA against 0.48 nA at the default
* and 0.53 nA at reltol 1e-5, and every other code within 0.04 nA of the default, all far under the
* 40 nA limit.
.options klu method=gear reltol=1e-4 trtol=20

.include pins/charge.spice

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) i(vel)

.control
set num_threads=1
set filetype=ascii
tran 1u 2.991m
write charge.raw
.endc
.end
