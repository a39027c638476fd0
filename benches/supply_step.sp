tsense response to a 120 mV step of the rail at its vdd pin
.include cells/tsense.spice
.include cells/ptat_core.spice
.include cells/ota.spice
.include cells/startup.spice
.include cells/fvf_mirror.spice
.include cells/out_stage.spice
.include cells/powerdown.spice
.include cells/monitor.spice

* The rail steps up by 120 mV in 10 ns at 5 us and back down at 105 us. Its source sits
* behind 10 ohm with no decoupling, so the pin carries the whole step.
.param step=0.12
Vsup vsup 0 PWL(0 {vdd} 5u {vdd} 5.01u {vdd + step} 105u {vdd + step} 105.01u {vdd})
Rsup vsup vdd 10

* en held high from the rail's source through a logic driver's impedance
Ren vsup en 1k

* pm held low through a logic driver's impedance, for temperature mode
Rpm pm 0 1k

X1 vdd 0 en pm vout tsense
XCload vout 0 cap_cmim w=36.3u l=36.3u

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vdd) i(vsup)

* slope at this corner's supply
dc temp -20 85 105
meas dc vout_cold find v(vout) at=-20
meas dc vout_hot find v(vout) at=85
let idd = -i(vsup)
meas dc idd_min min idd
set sweep = $curplot

* both steps, from the operating point
tran 5n 205u 0 20n
meas tran vdd_high avg v(vdd) from=100u to=104u
meas tran vdd_low avg v(vdd) from=200u to=204u
meas tran settled_up avg v(vout) from=100u to=104u
meas tran settled_down avg v(vout) from=200u to=204u
wrdata supply_step.dat v(vdd) v(vout)

* Charging the pin's capacitance moves the supply current by some 9 uA during each edge,
* so the sensor's own current is read before the first step and where each level has settled.
let idd = -i(vsup)
meas tran idd_before min idd from=0 to=5u
meas tran idd_high min idd from=100u to=104u
meas tran idd_low min idd from=200u to=204u

* figures
let slope = ({$sweep}.vout_hot - {$sweep}.vout_cold) / 105
let slope_mv_per_c = slope * 1e3
let least = vector(4)
let least[0] = {$sweep}.idd_min
let least[1] = idd_before
let least[2] = idd_high
let least[3] = idd_low
let idd_min_ua = vecmin(least) * 1e6
let step_mv = (vdd_high - vdd_low) * 1e3
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "idd_min_ua = $&idd_min_ua"
echo "step_mv = $&step_mv"

* A step that did not reach the pin, or a dead core, would show no deviation, so neither may
* reach the figures. The pin must see at least 110 mV of the 120 mV. A dead sensor draws
* under 1 uA, and a running one about 20 uA or more.
if idd_min_ua < 5
  echo "Error: the sensor is off, supply current $&idd_min_ua uA"
else
  if slope <= 0
    echo "Error: the output slope is $&slope_mv_per_c mV/degC"
  else
    if step_mv < 110
      echo "Error: the pin saw a step of $&step_mv mV"
    else
      * Each window runs from its edge to the next. The time back is the first sample
      * after the last one outside 0.1 degC of the level that the window settles to.
      let band = 0.1 * slope
      let index = vector(length(time))
      let up_window = (time ge 5u) and (time lt 105u)
      let down_window = time ge 105u
      let up_deviation = (v(vout) - settled_up) * up_window
      let down_deviation = (v(vout) - settled_down) * down_window
      let up_last = vecmax((abs(up_deviation) gt band) * index)
      let down_last = vecmax((abs(down_deviation) gt band) * index)
      let up_peak_mv = vecmax(abs(up_deviation)) * 1e3
      let down_peak_mv = vecmax(abs(down_deviation)) * 1e3
      let up_peak_c = up_peak_mv * 1e-3 / slope
      let down_peak_c = down_peak_mv * 1e-3 / slope
      if (time[up_last] ge 100u) or (time[down_last] ge 200u)
        echo "Error: the output is still outside 0.1 degC where its settled level is taken"
      else
        let up_settle_us = (time[up_last + 1] - 5u) * 1e6
        let down_settle_us = (time[down_last + 1] - 105u) * 1e6
        if up_last lt 1
          let up_settle_us = 0
        end
        if down_last lt 1
          let down_settle_us = 0
        end
        let up_level_v = settled_up
        let down_level_v = settled_down
        echo "up_level_v = $&up_level_v"
        echo "up_peak_mv = $&up_peak_mv"
        echo "up_peak_c = $&up_peak_c"
        echo "up_settle_us = $&up_settle_us"
        echo "down_level_v = $&down_level_v"
        echo "down_peak_mv = $&down_peak_mv"
        echo "down_peak_c = $&down_peak_c"
        echo "down_settle_us = $&down_settle_us"
      end
    end
  end
end
.endc
.end
