GAUSE supply current: normal mode with E_low, 10 kHz tone and 1 MHz CLK, two tone periods at code 15, then one at code 0
.include fixture.spice
.include electrode.spice
* trtol=20: over the first 100 us at tt, 135 s against 175 s at the default, with the VDD
* current 0.02 % and the VDDL current 0.5 % apart
.options klu method=gear reltol=1e-4 trtol=20

.include pins/supply.spice

.save i(vdd)
.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 0.1u 342u
meas tran idd avg i(vdd) from=241.25u to=341.25u
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
write supply.raw v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv)
.endc
.end
