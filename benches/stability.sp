Stability of the loaded follower in normal and loopback mode

.param level=0
.option method=gear reltol=1e-4

* SHARED SOURCES
Vdd vdd 0 {vdd}
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 500
Vtop top_source 0 {vrefn + level*(vrefp - vrefn)}
Rtop top_source top 500
Ven en_source 0 {vdd}
Vtest_on test_on_source 0 {vdd}
Vtest_off test_off_source 0 0
Vinject inject 0 dc 0 ac 1

* NORMAL MODE, E_LOW ON ELEC
Ibias_normal 0 ibias_normal {ibias}
Rbias_normal ibias_normal 0 100meg
Cbias_normal ibias_normal 0 1p
Ren_normal en_source en_normal 1k
Xbias_normal ibias_normal en_normal ibp_normal pd_normal en_i_normal vddl_normal rdy_normal vdd 0 gause_bias
Rladder_normal top inp_normal 1.2meg
Cladder_normal inp_normal 0 0.3p
Xfollower_normal inp_normal inm_normal drv_normal ibp_normal pd_normal vdd 0 gause_follower
Cwire_normal drv_normal 0 1p
Lbreak_normal drv_normal inm_normal 1g
Cbreak_normal inm_normal inject 1
Rtest_normal test_off_source test_en_normal 1k
Xrefmux_normal drv_normal elec_normal atest_normal vcm test_en_normal vdd 0 gause_refmux
Cpad_normal elec_normal 0 1p
Crecord_normal elec_normal 0 10p
Rseries_normal elec_normal electrode_normal 10k
Rfaradic_normal electrode_normal vcm 90k
Cdouble_normal electrode_normal vcm 1.5n
Rtester_normal atest_normal 0 10meg
Ctester_normal atest_normal 0 20p

* LOOPBACK MODE, NO ELECTRODE
Ibias_loopback 0 ibias_loopback {ibias}
Rbias_loopback ibias_loopback 0 100meg
Cbias_loopback ibias_loopback 0 1p
Ren_loopback en_source en_loopback 1k
Xbias_loopback ibias_loopback en_loopback ibp_loopback pd_loopback en_i_loopback vddl_loopback rdy_loopback vdd 0 gause_bias
Rladder_loopback top inp_loopback 1.2meg
Cladder_loopback inp_loopback 0 0.3p
Xfollower_loopback inp_loopback inm_loopback drv_loopback ibp_loopback pd_loopback vdd 0 gause_follower
Cwire_loopback drv_loopback 0 1p
Lbreak_loopback drv_loopback inm_loopback 1g
Cbreak_loopback inm_loopback inject 1
Rtest_loopback test_on_source test_en_loopback 1k
Xrefmux_loopback drv_loopback elec_loopback atest_loopback vcm test_en_loopback vdd 0 gause_refmux
Cpad_loopback elec_loopback 0 1p
Crecord_loopback elec_loopback 0 10p
Rtester_loopback atest_loopback 0 10meg
Ctester_loopback atest_loopback 0 20p

.control
set num_threads=1

* LOW OUTPUT LEVEL
alterparam level=0
reset
ac dec 40 1 100meg
let gain_normal = -v(drv_normal)/v(inm_normal)
let gain_loopback = -v(drv_loopback)/v(inm_loopback)
let db_normal = db(gain_normal)
let db_loopback = db(gain_loopback)
let phase_normal = 180/pi*cph(gain_normal)
let phase_loopback = 180/pi*cph(gain_loopback)
meas ac ugf_normal when db_normal=0 fall=1
meas ac ugf_loopback when db_loopback=0 fall=1
meas ac crossing_normal find phase_normal at=ugf_normal
meas ac crossing_loopback find phase_loopback at=ugf_loopback
meas ac dc_normal find db_normal at=1
meas ac dc_loopback find db_loopback at=1
set pm_normal_low = "$&crossing_normal"
set pm_loopback_low = "$&crossing_loopback"
set ugf_normal_low = "$&ugf_normal"
set ugf_loopback_low = "$&ugf_loopback"
set dc_normal_low = "$&dc_normal"
set dc_loopback_low = "$&dc_loopback"

* HIGH OUTPUT LEVEL
alterparam level=1
reset
ac dec 40 1 100meg
let gain_normal = -v(drv_normal)/v(inm_normal)
let gain_loopback = -v(drv_loopback)/v(inm_loopback)
let db_normal = db(gain_normal)
let db_loopback = db(gain_loopback)
let phase_normal = 180/pi*cph(gain_normal)
let phase_loopback = 180/pi*cph(gain_loopback)
meas ac ugf_normal when db_normal=0 fall=1
meas ac ugf_loopback when db_loopback=0 fall=1
meas ac crossing_normal find phase_normal at=ugf_normal
meas ac crossing_loopback find phase_loopback at=ugf_loopback
meas ac dc_normal find db_normal at=1
meas ac dc_loopback find db_loopback at=1

* WORST OF BOTH LEVELS
* ngspice has no two-argument min, so (a + b - |a - b|)/2 stands in for it.
let low = $pm_normal_low
let pm_normal = 180 + (crossing_normal + low - abs(crossing_normal - low))/2
let low = $pm_loopback_low
let pm_loopback = 180 + (crossing_loopback + low - abs(crossing_loopback - low))/2
let worst_pm = (pm_normal + pm_loopback - abs(pm_normal - pm_loopback))/2
let low = $ugf_normal_low
let ugf_normal_khz = (ugf_normal + low - abs(ugf_normal - low))/2e3
let low = $ugf_loopback_low
let ugf_loopback_khz = (ugf_loopback + low - abs(ugf_loopback - low))/2e3
let low = $dc_normal_low
let gain_normal_db = (dc_normal + low - abs(dc_normal - low))/2
let low = $dc_loopback_low
let gain_loopback_db = (dc_loopback + low - abs(dc_loopback - low))/2
let loop_gain = (gain_normal_db + gain_loopback_db - abs(gain_normal_db - gain_loopback_db))/2
echo "pm_normal_deg = $&pm_normal"
echo "pm_loopback_deg = $&pm_loopback"
echo "worst_pm_deg = $&worst_pm"
echo "ugf_normal_khz = $&ugf_normal_khz"
echo "ugf_loopback_khz = $&ugf_loopback_khz"
echo "loop_gain_db = $&loop_gain"
.endc

.end
