GAUSE supply current by branch: the supply bench's record, averaged over code 0 with E_low, 10 kHz tone and 1 MHz CLK
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include pins/supply.spice

* Each branch is the DC terminal current of its devices on VDD (or on VDDL behind the header),
* from the PSP operating-point values, which are negated for a PMOS: a PMOS draws -(ise + ibe)
* through its source and well. The drawn follower and ladder keep their device names only with
* --schematic.

* FOLLOWER
.save @n.xdut.xfollower.xmtail_src.nsg13_lv_pmos[ise] @n.xdut.xfollower.xmtail_src.nsg13_lv_pmos[ibe]
.save @n.xdut.xfollower.xmtop_src.nsg13_lv_pmos[ise] @n.xdut.xfollower.xmtop_src.nsg13_lv_pmos[ibe]
.save @n.xdut.xfollower.xmnb_psrc.nsg13_lv_pmos[ise] @n.xdut.xfollower.xmnb_psrc.nsg13_lv_pmos[ibe]
.save @n.xdut.xfollower.xmc_psrc.nsg13_lv_pmos[ise] @n.xdut.xfollower.xmc_psrc.nsg13_lv_pmos[ibe]
.save @n.xdut.xfollower.xmn_psrc.nsg13_lv_pmos[ise] @n.xdut.xfollower.xmn_psrc.nsg13_lv_pmos[ibe]
.save @n.xdut.xfollower.xmpref_pu.nsg13_lv_pmos[ise] @n.xdut.xfollower.xmpref_pu.nsg13_lv_pmos[ibe]
.save @n.xdut.xfollower.xmpu.nsg13_lv_pmos[ise] @n.xdut.xfollower.xmpu.nsg13_lv_pmos[ibe]
.save @n.xdut.xfollower.xminm_src.nsg13_lv_pmos[ibe] @n.xdut.xfollower.xminp_src.nsg13_lv_pmos[ibe]
.save @n.xdut.xfollower.xminm_drn.nsg13_lv_pmos[ibe] @n.xdut.xfollower.xminp_drn.nsg13_lv_pmos[ibe]

* BIAS
.save @n.xdut.xbias.xmdiode.nsg13_lv_pmos[ise] @n.xdut.xbias.xmdiode.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xmsense_ref.nsg13_lv_pmos[ise] @n.xdut.xbias.xmsense_ref.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xmsense.nsg13_lv_pmos[ise] @n.xdut.xbias.xmsense.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xminv3p.nsg13_lv_pmos[ise] @n.xdut.xbias.xminv3p.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xmnor_p1.nsg13_lv_pmos[ise] @n.xdut.xbias.xmnor_p1.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xmnor_p2.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xminv1p.nsg13_lv_pmos[ise] @n.xdut.xbias.xminv1p.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xminv2p.nsg13_lv_pmos[ise] @n.xdut.xbias.xminv2p.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xmpullup.nsg13_lv_pmos[ise] @n.xdut.xbias.xmpullup.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xmheader.nsg13_lv_pmos[ise] @n.xdut.xbias.xmheader.nsg13_lv_pmos[ibe]
.save @n.xdut.xbias.xmheader.nsg13_lv_pmos[ide]

* LADDER HOLD INVERTERS ON VDDL
.save @n.xdut.xladder.xmi8p.nsg13_lv_pmos[ise] @n.xdut.xladder.xmi8p.nsg13_lv_pmos[ibe]
.save @n.xdut.xladder.xmi9p.nsg13_lv_pmos[ise] @n.xdut.xladder.xmi9p.nsg13_lv_pmos[ibe]
.save @n.xdut.xladder.xmi10p.nsg13_lv_pmos[ise] @n.xdut.xladder.xmi10p.nsg13_lv_pmos[ibe]
.save @n.xdut.xladder.xmi11p.nsg13_lv_pmos[ise] @n.xdut.xladder.xmi11p.nsg13_lv_pmos[ibe]
.save @n.xdut.xladder.xmi12p.nsg13_lv_pmos[ise] @n.xdut.xladder.xmi12p.nsg13_lv_pmos[ibe]
.save @n.xdut.xladder.xmi13p.nsg13_lv_pmos[ise] @n.xdut.xladder.xmi13p.nsg13_lv_pmos[ibe]
.save @n.xdut.xladder.xmi14p.nsg13_lv_pmos[ise] @n.xdut.xladder.xmi14p.nsg13_lv_pmos[ibe]
.save @n.xdut.xladder.xmi15p.nsg13_lv_pmos[ise] @n.xdut.xladder.xmi15p.nsg13_lv_pmos[ibe]

* CHOPPER
.save @n.xdut.xchopper.xmp1.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp1.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp2.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp2.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp3.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp3.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp4.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp4.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp5.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp5.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp6.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp6.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp7.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp7.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp8.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp8.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp9.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp9.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp10.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp10.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp11.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp11.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp12.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp12.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp13.nsg13_lv_pmos[ibe] @n.xdut.xchopper.xmp14.nsg13_lv_pmos[ibe]
.save @n.xdut.xchopper.xmp15.nsg13_lv_pmos[ibe] @n.xdut.xchopper.xmp16.nsg13_lv_pmos[ibe]

* REFMUX
.save @n.xdut.xrefmux.xmp_inv.nsg13_lv_pmos[ise] @n.xdut.xrefmux.xmp_inv.nsg13_lv_pmos[ibe]
.save @n.xdut.xrefmux.xmp_ref.nsg13_lv_pmos[ibe] @n.xdut.xrefmux.xmp_test.nsg13_lv_pmos[ibe]

.save i(vdd) v(xdut.vddl)

.control
set num_threads=1
set filetype=ascii
tran 0.1u 341.25u

* TOTAL, AS THE SUPPLY BENCH READS IT
meas tran idd avg i(vdd) from=241.25u to=341.25u
let idd_ua = -1e6 * idd
echo "idd_ua = $&idd_ua"
unlet idd idd_ua

* An extracted follower or ladder has renumbered devices and leaves its vectors empty. Any let
* or write that names an empty vector stops the run, so remzerovec drops them, these two blocks
* are written device by device, and the post script reads whichever are there.
remzerovec

* BIAS, CHOPPER AND REFMUX, SUMMED
* Only the sums go into the record, which keeps it near 40 MB
let bias_ibp_leg = -(@n.xdut.xbias.xmdiode.nsg13_lv_pmos[ise] + @n.xdut.xbias.xmdiode.nsg13_lv_pmos[ibe])
let bias_rdy_reference = -(@n.xdut.xbias.xmsense_ref.nsg13_lv_pmos[ise] + @n.xdut.xbias.xmsense_ref.nsg13_lv_pmos[ibe])
let bias_rdy_gates = -(@n.xdut.xbias.xminv3p.nsg13_lv_pmos[ise] + @n.xdut.xbias.xminv3p.nsg13_lv_pmos[ibe]
+ + @n.xdut.xbias.xmnor_p1.nsg13_lv_pmos[ise] + @n.xdut.xbias.xmnor_p1.nsg13_lv_pmos[ibe]
+ + @n.xdut.xbias.xmnor_p2.nsg13_lv_pmos[ibe] + @n.xdut.xbias.xmsense.nsg13_lv_pmos[ibe])
let bias_enable = -(@n.xdut.xbias.xminv1p.nsg13_lv_pmos[ise] + @n.xdut.xbias.xminv1p.nsg13_lv_pmos[ibe]
+ + @n.xdut.xbias.xminv2p.nsg13_lv_pmos[ise] + @n.xdut.xbias.xminv2p.nsg13_lv_pmos[ibe]
+ + @n.xdut.xbias.xmpullup.nsg13_lv_pmos[ise] + @n.xdut.xbias.xmpullup.nsg13_lv_pmos[ibe])
let header = -(@n.xdut.xbias.xmheader.nsg13_lv_pmos[ise] + @n.xdut.xbias.xmheader.nsg13_lv_pmos[ibe])
let vddl = @n.xdut.xbias.xmheader.nsg13_lv_pmos[ide]
let rdy_sense = -@n.xdut.xbias.xmsense.nsg13_lv_pmos[ise]
foreach device xmdiode xmsense_ref xminv3p xmnor_p1 xminv1p xminv2p xmpullup xmheader xmsense
  unlet @n.xdut.xbias.{$device}.nsg13_lv_pmos[ise]
end
foreach device xmdiode xmsense_ref xminv3p xmnor_p1 xmnor_p2 xminv1p xminv2p xmpullup xmheader xmsense
  unlet @n.xdut.xbias.{$device}.nsg13_lv_pmos[ibe]
end
unlet @n.xdut.xbias.xmheader.nsg13_lv_pmos[ide]

let chopper_logic = -(@n.xdut.xchopper.xmp1.nsg13_lv_pmos[ise] + @n.xdut.xchopper.xmp1.nsg13_lv_pmos[ibe])
unlet @n.xdut.xchopper.xmp1.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp1.nsg13_lv_pmos[ibe]
foreach device 2 3 4 5 6 7 8 9 10 11 12
  let chopper_logic = chopper_logic - @n.xdut.xchopper.xmp{$device}.nsg13_lv_pmos[ise] - @n.xdut.xchopper.xmp{$device}.nsg13_lv_pmos[ibe]
  unlet @n.xdut.xchopper.xmp{$device}.nsg13_lv_pmos[ise] @n.xdut.xchopper.xmp{$device}.nsg13_lv_pmos[ibe]
end
let chopper_wells = -(@n.xdut.xchopper.xmp13.nsg13_lv_pmos[ibe] + @n.xdut.xchopper.xmp14.nsg13_lv_pmos[ibe]
+ + @n.xdut.xchopper.xmp15.nsg13_lv_pmos[ibe] + @n.xdut.xchopper.xmp16.nsg13_lv_pmos[ibe])
foreach device 13 14 15 16
  unlet @n.xdut.xchopper.xmp{$device}.nsg13_lv_pmos[ibe]
end

let refmux_inverter = -(@n.xdut.xrefmux.xmp_inv.nsg13_lv_pmos[ise] + @n.xdut.xrefmux.xmp_inv.nsg13_lv_pmos[ibe])
let refmux_wells = -(@n.xdut.xrefmux.xmp_ref.nsg13_lv_pmos[ibe] + @n.xdut.xrefmux.xmp_test.nsg13_lv_pmos[ibe])
unlet @n.xdut.xrefmux.xmp_inv.nsg13_lv_pmos[ise] @n.xdut.xrefmux.xmp_inv.nsg13_lv_pmos[ibe]
unlet @n.xdut.xrefmux.xmp_ref.nsg13_lv_pmos[ibe] @n.xdut.xrefmux.xmp_test.nsg13_lv_pmos[ibe]

settype current bias_ibp_leg bias_rdy_reference bias_rdy_gates bias_enable header vddl rdy_sense
settype current chopper_logic chopper_wells refmux_inverter refmux_wells
write supply_branches.raw
.endc
.end
