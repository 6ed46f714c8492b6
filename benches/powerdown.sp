GAUSE power-down current: EN low, tone and 1 MHz CLK running
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include pins/powerdown.spice

.control
set num_threads=1
tran 0.1u 150u
meas tran ipd avg i(vdd) from=50u to=150u
let ipd_na = abs(1e9 * ipd)
echo "ipd_na = $&ipd_na"

* VCM PIN
* E_low stays on ELEC, so a driven DRV would show here as electrode current.
meas tran ivcm avg i(vcm) from=50u to=150u
let ivcm_na = abs(1e9 * ivcm)
echo "ivcm_na = $&ivcm_na"
.endc
.end
