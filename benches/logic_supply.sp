GAUSE logic supply in loopback: VDDL header current with TEST_STEP stepping codes on a 100 kHz CLK
.include fixture.spice
.options klu method=gear reltol=1e-4 cshunt=1e-15

.include pins/loopback.spice

* The header's drain current carries every VDDL load, and only the schematic keeps its name
.save @n.xdut.xbias.xmheader.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 1u 420u
meas tran iddl avg @n.xdut.xbias.xmheader.nsg13_lv_pmos[ids] from=120u to=420u
let iddl_loopback_100khz_ua = abs(1e6 * iddl)
echo "iddl_loopback_100khz_ua = $&iddl_loopback_100khz_ua"
.endc
.end
