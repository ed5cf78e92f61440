* level shifter switch-line edges
.csparam half = {vdd/2}
.csparam halfl = {vddl/2}

* supplies
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* one pointer bit from a logic buffer, high 20 ns as in a write slot
Vpointer pointer 0 pulse(0 {vddl} 2n 0.2n 0.2n 20n 50n)
Xbuffer in pointer vddl 0 sg13g2_buf_2

Xsense vddl logic_off vdda 0 vddl_sense
Xshifter in sw swb vddl vdda 0 logic_off level_shifter

* line load: this channel's write switch, seven more channels and the wire
Xcell wbus rbus sw swb 0 vdda vdda 0 storage_cell
Xother wbus rbus sw swb 0 vdda vdda 0 storage_cell m=7
Cwire_sw sw 0 50f
Cwire_swb swb 0 50f
Vwbus wbus 0 2.1
Vrbus rbus 0 1.6

.control
set num_threads=1
save in sw swb
tran 5p 30n

* A measure that fails keeps its old value, so every crossing starts at -1 and is checked.
let in_rise = -1
let in_fall = -1
let sw_rise = -1
let sw_fall = -1
let swb_fall = -1
let swb_rise = -1
meas tran in_rise when v(in)=$&halfl rise=1
meas tran in_fall when v(in)=$&halfl fall=1
meas tran sw_rise when v(sw)=$&half rise=1
meas tran sw_fall when v(sw)=$&half fall=1
meas tran swb_fall when v(swb)=$&half fall=1
meas tran swb_rise when v(swb)=$&half rise=1

* gap on turn-off
if sw_fall > 0 & swb_rise > 0
  let gap_ns = (swb_rise - sw_fall) * 1e9
  echo "gap_ns = $&gap_ns"
end

* worst delay of both lines on both edges
if in_rise > 0 & in_fall > 0 & sw_rise > 0 & sw_fall > 0 & swb_fall > 0 & swb_rise > 0
  let on_sw = sw_rise - in_rise
  let on_swb = swb_fall - in_rise
  let off_sw = sw_fall - in_fall
  let off_swb = swb_rise - in_fall
  let worst = on_sw
  if on_swb > worst
    let worst = on_swb
  end
  if off_sw > worst
    let worst = off_sw
  end
  if off_swb > worst
    let worst = off_swb
  end
  let delay_ns = worst * 1e9
  echo "delay_ns = $&delay_ns"
end
.endc

.end
