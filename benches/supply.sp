GAUSE supply current: normal mode with E_low, 10 kHz tone and 1 MHz CLK
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include pins/supply.spice

* The logic's supply is the VDDL header's drain current
.save i(vdd) @n.xdut.xbias.xmheader.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 0.1u 300u
meas tran idd avg i(vdd) from=100u to=300u
meas tran iddl avg @n.xdut.xbias.xmheader.nsg13_lv_pmos[ids] from=100u to=300u
let idd_ua = -1e6 * idd
let iddl_normal_ua = abs(1e6 * iddl)
echo "idd_ua = $&idd_ua"
echo "iddl_normal_ua = $&iddl_normal_ua"
.endc
.end
