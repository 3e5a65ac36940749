Charge pump into the loop filter
.include header.spice
.include ../blocks/cp.sp
.include ../blocks/lpf.sp
.include ../blocks/bias.sp
.csparam vddc={vdd}

* SUPPLY AND BIAS
Vsupply vdd 0 {vdd}
* Stand-in for the bias block, which sources a fraction of vdd over an ideal resistor
Ibias vdd ibias {10u*vdd/0.7/rspread}
* The bias block has a supply of its own and runs and joins ibias in the cold starts only
Vbias_en bias_en bias_en_step {bias_level}
Vbias_en_step bias_en_step 0 pwl(0 {-bias_drop} 10p 0)
Vbias_supply vdd_bias 0 {vdd}
Xbias bias_en ibias_block ibias_vco vdd_bias 0 bias
Nbias_vco_load ibias_vco ibias_vco 0 0 nmos_lvt l=40n nfin=2 $ the regulator's mirror
Rbias_link ibias_block ibias 1e9

* CONTROLS
* Static levels through 1 kohm, as from the logic's drivers
Vup up_s 0 0
Vupb upb_s 0 {vdd}
Vdn dn_s 0 0
Vdnb dnb_s 0 {vdd}
Vicp3 icp3_s 0 {vdd}
Vicp2 icp2_s 0 0
Vicp1 icp1_s 0 0
Vicp0 icp0_s 0 0
* The cold starts hold en and bias_en low for the first 10 ps through the series steps
.param en_drop=0 bias_level=0 bias_drop=0 preset_at=5n start_level=0.1
Ven en_s en_step {vdd}
Ven_step en_step en_late pwl(0 {-en_drop} 10p 0)
* The standby exit holds en low until late_at through this step
.param late_drop=0 late_at=20n
Ven_late en_late 0 pwl(0 {-late_drop} {late_at} {-late_drop} {late_at+2e-11} 0)
.param preset1_level=0 preset0_level=0
Vpreset1 preset1_s 0 pwl(0 0 {preset_at} 0 {preset_at+3e-11} {preset1_level})
Vpreset0 preset0_s 0 pwl(0 0 {preset_at} 0 {preset_at+3e-11} {preset0_level})
Rup up_s up 1k
Rupb upb_s upb 1k
Rdn dn_s dn 1k
Rdnb dnb_s dnb 1k
Ricp3 icp3_s icp3 1k
Ricp2 icp2_s icp2 1k
Ricp1 icp1_s icp1 1k
Ricp0 icp0_s icp0 1k
Ren en_s en 1k
Rpreset1 preset1_s preset1 1k
Rpreset0 preset0_s preset0 1k

* PUMP AND FILTER
Xcp up upb dn dnb icp3 icp2 icp1 icp0 en preset1 preset0 ibias vctrl vdd 0 cp
Xlpf vctrl vdd 0 lpf
* DC points hold vctrl through this source; the preset transients raise the resistor to 10 Mohm,
* which starts vctrl at 0.1 V and loads the preset by under 0.1 uA
Vhold hold 0 0.35
Rhold hold vctrl 1m
* The servo's level is held at its parked value through Rservo while a DC point steers a source
Vservo servo 0 0
Rservo servo xcp.hold 1e15
* Transients start vctrl and C1 here; the op of the preset levels holds them at 0.1 V
.ic v(vctrl)={start_level} v(xlpf.zero)={start_level}

.control
let supply = vddc

* OPERATING POINTS
* At ss and -40 C Newton fails on most of these operating points, though the pump has one operating point
* there (doc/failures.md, Model bench). Each is the last of a sweep of temperature from 25 C, each step
* starting from the one before; a sweep's currents are vectors, and each reading takes the last value.
let corner_temp = $temp
let sweep_step = 5
if corner_temp < 25
  let sweep_step = -5
end
let points = vector(3)
let points[0] = 0.15
let points[1] = supply / 2
let points[2] = supply - 0.15
set wherename = ( low mid high )

* PUMP CURRENTS
foreach code 0 8 15
  if $code = 0
    alter Vicp3 dc = 0
    alter Vicp2 dc = 0
    alter Vicp1 dc = 0
    alter Vicp0 dc = 0
  end
  if $code = 8
    alter Vicp3 dc = $&supply
  end
  if $code = 15
    alter Vicp3 dc = $&supply
    alter Vicp2 dc = $&supply
    alter Vicp1 dc = $&supply
    alter Vicp0 dc = $&supply
  end
  foreach k 1 2 3
    let v = points[$k - 1]
    alter Vhold dc = $&v
    alter Vup dc = 0
    alter Vupb dc = $&supply
    alter Vdn dc = 0
    alter Vdnb dc = $&supply
    alter Rservo = 1e15
    if corner_temp = 25
      op
    else
      dc temp 25 $&corner_temp $&sweep_step
    end
    let servo_value = v(xcp.hold)
    if length(servo_value) > 1
      let servo_value = servo_value[length(servo_value) - 1]
    end
    set servo_level = "$&servo_value"
    alter Vservo dc = $servo_level
    alter Rservo = 1e-3
    alter Vup dc = $&supply
    alter Vupb dc = 0
    alter Vdn dc = 0
    alter Vdnb dc = $&supply
    if corner_temp = 25
      op
    else
      dc temp 25 $&corner_temp $&sweep_step
    end
    let hold_current = i(Vhold)
    if length(hold_current) > 1
      let hold_current = hold_current[length(hold_current) - 1]
    end
    let iup = hold_current * 1e6
    set iup_value = $&iup
    alter Vup dc = 0
    alter Vupb dc = $&supply
    alter Vdn dc = $&supply
    alter Vdnb dc = 0
    if corner_temp = 25
      op
    else
      dc temp 25 $&corner_temp $&sweep_step
    end
    let hold_current = i(Vhold)
    if length(hold_current) > 1
      let hold_current = hold_current[length(hold_current) - 1]
    end
    let idn = -hold_current * 1e6
    set idn_value = $&idn
    echo "iup_code{$code}_{$wherename[$k]}_ua = $iup_value"
    echo "idn_code{$code}_{$wherename[$k]}_ua = $idn_value"
    if $code = 8
      if $k = 2
        let mismatch = 200 * ($iup_value - $idn_value) / ($iup_value + $idn_value)
        echo "mismatch_pct = $&mismatch"
      end
    end
  end
end
alter Vdn dc = 0
alter Vdnb dc = $&supply

* POWER, CODE 15, BOTH CURRENTS PARKED
let v = points[1]
alter Vhold dc = $&v
alter Rservo = 1e15
if corner_temp = 25
  op
else
  dc temp 25 $&corner_temp $&sweep_step
end
let supply_current = i(Vsupply)
if length(supply_current) > 1
  let supply_current = supply_current[length(supply_current) - 1]
end
let power = -supply_current * supply * 1e6
echo "power_code15_uw = $&power"

* STANDBY LEAKAGE
* The servo keeps its parked level through standby
* The standby points' sweep stops on ibias at ss and -35 C with the DAC of 1-fin instances; a gmin of 0.1 nS
* carries it. On the pump before the DAC was split, which converges at ss both ways, the leakage is the same
* to six figures with and without it.
option gmin=1e-10
let servo_value = v(xcp.hold)
if length(servo_value) > 1
  let servo_value = servo_value[length(servo_value) - 1]
end
set servo_level = "$&servo_value"
alter Vservo dc = $servo_level
alter Rservo = 1e-3
alter Ven dc = 0
foreach k 1 2 3
  let v = points[$k - 1]
  alter Vhold dc = $&v
  if corner_temp = 25
    op
  else
    dc temp 25 $&corner_temp $&sweep_step
  end
  let hold_current = i(Vhold)
  if length(hold_current) > 1
    let hold_current = hold_current[length(hold_current) - 1]
  end
  let leak = abs(hold_current) * 1e9
  if $k = 2
    echo "standby_leak_na = $&leak"
  else
    echo "standby_leak_{$wherename[$k]}_na = $&leak"
  end
end
alter Ven dc = $&supply
alter Rservo = 1e15
option gmin=1e-12

* PRESET LEVELS
* Each preset starts from vctrl at 0.1 V and runs five filter time constants at the slow corner. The
* transient's operating point fails at ss and -40 C as the ones above do, so each starts with uic, the
* pump's nodes at 0 V, and the preset bits rise 50 ns later, once the pump has settled. A step above 20 ps
* stops on ibias as the bits rise at the typical_cold crossing, with a 30 ps or a 0.5 ns edge alike.
alterparam preset_at = 50n
alter Rhold = 1e7
alter Vhold dc = 0.1
alter Vicp3 dc = $&supply
alter Vicp2 dc = 0
alter Vicp1 dc = 0
alter Vicp0 dc = 0
foreach code 1 2 3
  if $code = 1
    alterparam preset1_level = 0
    alterparam preset0_level = $&supply
  end
  if $code = 2
    alterparam preset1_level = $&supply
    alterparam preset0_level = 0
  end
  if $code = 3
    alterparam preset1_level = $&supply
    alterparam preset0_level = $&supply
  end
  reset
  alter Rhold = 1e7
  alter Vhold dc = 0.1
  tran 1n 850n 0 20p uic
  let level = v(vctrl)[length(v(vctrl)) - 1]
  if $code = 1
    echo "preset_low_v = $&level"
  end
  if $code = 2
    echo "preset_mid_v = $&level"
  end
  if $code = 3
    echo "preset_high_v = $&level"
  end
end

* COLD START
* The whole loop deck starts with uic, so the preset must work with every node of the pump at 0 V
* and the bias block starting at the same time. C1 and vctrl start at the level.
alter Ibias dc = 0
foreach code 1 2 3
  if $code = 1
    alterparam preset1_level = 0
    alterparam preset0_level = $&supply
    let start = supply * 2 / 7
    set where = low
  end
  if $code = 2
    alterparam preset1_level = $&supply
    alterparam preset0_level = 0
    let start = supply / 2
    set where = mid
  end
  if $code = 3
    alterparam preset1_level = $&supply
    alterparam preset0_level = $&supply
    let start = supply * 5 / 7
    set where = high
  end
  alterparam start_level = $&start
  alterparam preset_at = 10p
  alterparam bias_level = $&supply
  alterparam bias_drop = $&supply
  foreach enable 1 0
    if $enable = 1
      alterparam en_drop = $&supply
    else
      alterparam en_drop = 0
    end
    reset
    alter Ibias dc = 0
    alter Rbias_link = 1e-3
    alter Rhold = 1e12
    if $enable = 0
      alter Ven dc = 0
    end
    tran 2p 5n uic
    let cold = v(vctrl)[length(v(vctrl)) - 1]
    if $enable = 1
      echo "preset_cold_{$where}_v = $&cold"
    else
      echo "preset_cold_standby_{$where}_v = $&cold"
    end
  end
end
* EN SETTLING
* Code 1 at mid-window, one source steered to vctrl and the other parked. The cold start is the loop
* deck's: every node at 0 V and the bias block starting with en. The standby exit raises en 20 ns after
* the bias block, with the buffer up and bias_n low. Each figure is the current's error 3 and 9 ns
* after en rises, and 32 ns after, where the logic's wake starts the detector, against its value 60 ns
* after en.
alterparam preset1_level = 0
alterparam preset0_level = 0
let v = points[1]
alterparam start_level = $&v
foreach exit 0 1
  if $exit = 0
    set case = cold
    alterparam en_drop = $&supply
    alterparam late_drop = 0
    set early = 3.01e-9
    set late = 9.01e-9
    set wake = 32.01e-9
    set settled = 60.01e-9
    set stop = 60.1e-9
  else
    set case = exit
    alterparam en_drop = 0
    alterparam late_drop = $&supply
    set early = 23e-9
    set late = 29e-9
    set wake = 52e-9
    set settled = 80e-9
    set stop = 80.1e-9
  end
  foreach down 0 1
    reset
    alter Ibias dc = 0
    alter Rbias_link = 1e-3
    alter Rhold = 1e-3
    alter Ven dc = $&supply
    alter Vicp3 dc = 0
    alter Vicp0 dc = $&supply
    alter Vhold dc = $&v
    if $down = 0
      set source = up
      alter Vup dc = $&supply
      alter Vupb dc = 0
      alter Vdn dc = 0
      alter Vdnb dc = $&supply
    else
      set source = dn
      alter Vup dc = 0
      alter Vupb dc = $&supply
      alter Vdn dc = $&supply
      alter Vdnb dc = 0
    end
    tran 5p $stop 0 5p uic
    meas tran current_early find i(Vhold) at=$early
    meas tran current_late find i(Vhold) at=$late
    meas tran current_wake find i(Vhold) at=$wake
    meas tran current_settled find i(Vhold) at=$settled
    let error_early = 100 * (current_early - current_settled) / current_settled
    let error_late = 100 * (current_late - current_settled) / current_settled
    let error_wake = 100 * (current_wake - current_settled) / current_settled
    echo "{$source}_{$case}_3ns_pct = $&error_early"
    echo "{$source}_{$case}_9ns_pct = $&error_late"
    echo "{$source}_{$case}_32ns_pct = $&error_wake"
  end
end
.endc
.end
