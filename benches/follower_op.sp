Operating points of the follower alone: saturation margin of every first-stage, control and output device, idle and at 2 uA source and sink

.param level=0 load=0

Vdd vdd 0 {vdd}
Vin inp 0 {vrefn + level*(vrefp - vrefn)}
Vpd pd 0 0
Iload drv 0 {load}

.include follower_parts.spice

Xbias ibp vdd 0 follower_bias
Xf inp drv drv ibp pd vdd 0 gause_follower

.control
set num_threads=1

* Diode-connected devices, self-cascode bottoms, the input sources and the power-down devices
* are left out: they run at Vds = Vgs or in triode by design, or carry no current
set pmos = ( mtail_cas minm_drn minp_drn mtop_cas mnb_pcas mc_pcas mn_pcas mfp mpu )
set nmos = ( mout mcas mfn mbot_cas mpref_cas mnd )

let worst = 1
foreach step 0 1
  foreach index 0 1 2
    alterparam level=$step
    set case = idle
    alterparam load=0
    if $index = 1
      set case = source
      alterparam load=2e-6
    end
    if $index = 2
      set case = sink
      alterparam load=-2e-6
    end
    reset
    op
    set level_name = vrefn
    if $step = 1
      set level_name = vrefp
    end
    foreach name $pmos
      let margin = 1000 * (@n.xf.x{$name}.nsg13_lv_pmos[vds] - @n.xf.x{$name}.nsg13_lv_pmos[vdss])
      echo "margin_{$name}_{$case}_{$level_name}_mv = $&margin"
      if margin < worst
        let worst = margin
      end
    end
    foreach name $nmos
      let margin = 1000 * (@n.xf.x{$name}.nsg13_lv_nmos[vds] - @n.xf.x{$name}.nsg13_lv_nmos[vdss])
      echo "margin_{$name}_{$case}_{$level_name}_mv = $&margin"
      if margin < worst
        let worst = margin
      end
    end
    let pull_up_ua = 1e6 * abs(@n.xf.xmpu.nsg13_lv_pmos[ids])
    let pull_down_ua = 1e6 * abs(@n.xf.xmnd.nsg13_lv_nmos[ids])
    echo "pull_up_{$case}_{$level_name}_ua = $&pull_up_ua"
    echo "pull_down_{$case}_{$level_name}_ua = $&pull_down_ua"
  end
end
echo "worst_margin_mv = $&worst"
.endc

.end
