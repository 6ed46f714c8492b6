# Settings of the synthetic records and the figures they must give

namespace eval answers {
    variable vrefp 0.275
    variable vrefn 0.125
    variable vcm 0.2
    variable delay 0.3e-6

    # Target law of the codes, 1:500^(n/15)
    variable ratios [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set ratios $code [expr {pow(500.0, -$code / 15.0)}]
    }

    # Amplitude errors in percent: the worst early, then the worst late
    variable errors_early {0.1 -0.2 1.5 0.3 0.0 -0.4 0.2 0.1 0.0 0.3 -0.1 0.2 0.0 -0.8 0.1 0.0}
    variable errors_late  {0.1 -0.2 0.6 0.3 0.0 -0.4 0.2 0.1 0.0 0.3 -0.1 0.2 0.0 -1.7 0.1 0.0}
    variable errors_bad   {0.1 -0.2 0.6 0.3 2.5 -0.4 0.2 0.1 0.0 0.3 -0.1 0.2 0.0 -1.7 0.1 0.0}
    variable worst_error_early 1.5
    variable worst_error_late 1.7

    # Output ramp after each edge, seconds: settles 0.99 of the ramp after the delay
    variable rise_early [lreplace [lrepeat 16 2e-6] 1 1 6e-6]
    variable fall_early [lreplace [lrepeat 16 2e-6] 10 10 4e-6]
    variable rise_late  [lreplace [lrepeat 16 2e-6] 1 1 3e-6]
    variable fall_late  [lreplace [lrepeat 16 2e-6] 14 14 7e-6]
    variable settle_rise_01_early_us 6.24
    variable settle_fall_10_early_us 4.26
    variable settle_fall_14_late_us 7.23
    variable settle_plain_us 2.28

    # Mean electrode current of each code, nA
    variable means_early {0 1 0 12 0 0 0 0 0 -25 0 0 0 0 0 1}
    variable means_late  {0 1 0 -31 0 0 0 0 0 5 0 0 18 0 0 1}
    variable means_bad   {0 1 0 -31 0 0 0 0 0 45 0 0 18 0 0 1}
    variable worst_mean_early 25
    variable worst_mean_late 31

    # Periods each code holds in the falling-code records, codes 14 down to 0
    variable falling_holds {1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5 2 2 2.5 2.5 3.5}

    # Code 15 with CLK running: error in the period after the step, then in the next, in percent
    variable clock_first_error 1.1
    variable clock_error -0.6
    variable clock_error_bad 2.4

    # Loopback ratio errors in percent
    variable loop_errors_early {0 0.1 0 0 2.2 0 0 0.3 0 0 0 -0.5 0 0 0 0.1}
    variable loop_errors_late  {0 0.1 0 0 0.9 0 0 0.3 0 0 0 -2.6 0 0 0 0.1}
    variable worst_loop_early 2.2
    variable worst_loop_late 2.6

    # Start-up: EN rises at 15 us and the envelope grows from 15 us to 105 us, so the output
    # enters the 1 % band (98 % of the envelope) at 103.2 us
    variable startup_enable 15e-6
    variable startup_envelope {15e-6 105e-6}
    variable wake_us 88.2

    # Ladder logs, ratio errors in percent by code against the declared table: worst low first,
    # then worst high second
    variable ladder_low  {3 -0.5 12 0.2}
    variable ladder_high {3 -0.2 12 0.6}
    variable worst_ladder_low 0.5
    variable worst_ladder_high 0.6

    # Three mismatch samples: code 5 at +0.1, -0.1 and +0.3 % gives a mean of 0.1 %, a sigma of
    # 0.2 % and a 3-sigma error of 0.7 %; code 11 sits at -0.2 % in all three (3-sigma 0.2 %)
    variable ladder_samples {{5 0.1 11 -0.2} {5 -0.1 11 -0.2} {5 0.3 11 -0.2}}
    variable sigma_code_5 0.2
    variable three_sigma_code_5 0.7
    variable three_sigma_code_11 0.2
    # The low and high logs as two samples: code 3 gives 0.35 + 3 * 0.2121 = 0.9864 %, code 12
    # gives 0.4 + 3 * 0.2828 = 1.2485 %, the worst
    variable three_sigma_pair [expr {0.4 + 3.0 * sqrt(0.08)}]

    # Supply branches in nA: the deck's sums, then the PMOS terminals of the follower and of the
    # ladder's hold inverters. VDDL less the RDY sense leg and the ladder leaves 35 nA of logic,
    # the header keeps 2 nA, and the branches on VDD add up to 3200 nA, 5 nA short of the total.
    variable branch_sums {
        bias_ibp_leg 400 bias_rdy_reference 100 bias_rdy_gates 1 bias_enable 1 header 140
        vddl 138 rdy_sense 100 chopper_logic 5 chopper_wells 0.5 refmux_inverter 2 refmux_wells 0
    }
    variable follower_terminals {
        xfollower.xmtail_src ise 200 xfollower.xmtail_src ibe 0
        xfollower.xmtop_src ise 150 xfollower.xmtop_src ibe 0
        xfollower.xmnb_psrc ise 50 xfollower.xmnb_psrc ibe 0
        xfollower.xmc_psrc ise 50 xfollower.xmc_psrc ibe 0
        xfollower.xmn_psrc ise 50 xfollower.xmn_psrc ibe 0
        xfollower.xmpref_pu ise 50 xfollower.xmpref_pu ibe 0
        xfollower.xmpu ise 2000 xfollower.xmpu ibe 0
        xfollower.xminm_src ibe 0.125 xfollower.xminp_src ibe 0.125
        xfollower.xminm_drn ibe 0.125 xfollower.xminp_drn ibe 0.125
    }
    variable ladder_terminals {}
    foreach step {8 9 10 11 12 13 14 15} {
        lappend ladder_terminals xladder.xmi${step}p ise 0.375 xladder.xmi${step}p ibe 0
    }
    variable branches_total_na 3205
    variable vddl_drift_uv 20
    variable logic_na 35
    variable header_own_na 2
    variable branches_na 3200
    variable left_na 5
    # Without the follower's and the ladder's devices the follower stays in the remainder and
    # the ladder in the logic
    variable left_extracted_na 2555.5
    variable logic_extracted_na 38
}
