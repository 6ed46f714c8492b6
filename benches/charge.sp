GAUSE electrode charge: 16 codes stepped down by ATT at the electrode's mean crossing, 10 kHz, E_low, CLK held low
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include pins/charge.spice

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) i(vel)

.control
set num_threads=1
set filetype=ascii
tran 1u 2.991m
write charge.raw
.endc
.end
