GAUSE reference mux alone in loopback: DRV stepped from VREFN to VREFP and back, tester on ATEST
.options klu method=gear reltol=1e-4

* SUPPLY, VCM AND LOOPBACK ENABLE
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vtest_en test_en 0 {vdd}

* DRV STEPS
* Each plateau lasts 100 us, about 100 time constants of the 20 pF tester capacitance behind
* the 50 kOhm of the two strings, and every level is read 1 us before the next edge.
Vdrv drv 0 pwl(0 {vrefn} 100u {vrefn} 100.1u {vrefp} 200u {vrefp} 200.1u {vrefn} 300u {vrefn})

* TESTER ON ATEST, NOTHING ON ELEC
Ratest atest 0 10Meg
Catest atest 0 20p

Xdut drv elec atest vcm test_en vdd 0 gause_refmux

.save v(drv) v(atest) v(elec)

.control
set num_threads=1
set filetype=ascii
tran 0.1u 300u
write refmux_loopback.raw

* LEVELS
meas tran drv_low find v(drv) at=99u
meas tran drv_high find v(drv) at=199u
meas tran drv_end find v(drv) at=299u
meas tran atest_low find v(atest) at=99u
meas tran atest_high find v(atest) at=199u
meas tran atest_end find v(atest) at=299u

* RATIO ERRORS
let rising = (atest_high - atest_low) / (drv_high - drv_low)
let falling = (atest_high - atest_end) / (drv_high - drv_end)
let rising_error_pct = 100 * abs(rising / 0.5 - 1)
let falling_error_pct = 100 * abs(falling / 0.5 - 1)
let worst_ratio_error_pct = (rising_error_pct + falling_error_pct + abs(rising_error_pct - falling_error_pct)) / 2
echo "rising_ratio = $&rising"
echo "falling_ratio = $&falling"
echo "worst_ratio_error_pct = $&worst_ratio_error_pct"

* SETTLING to 0.01 % of each step
let band = 1e-4 * (atest_high - atest_low)
let rise_mark = atest_high - band
let fall_mark = atest_end + band
meas tran rise_settled when v(atest)=$&rise_mark rise=1 from=100u to=199u
meas tran fall_settled when v(atest)=$&fall_mark fall=1 from=200u to=299u
let rise_settle_us = 1e6 * (rise_settled - 100u)
let fall_settle_us = 1e6 * (fall_settled - 200u)
echo "rise_settle_us = $&rise_settle_us"
echo "fall_settle_us = $&fall_settle_us"
.endc
.end
