* load step response measurement

* check that the transient covers both windows
* Set load_start, unload_start and step_end (s) before including this. meas max and min accept
* a window that runs past the data, so a transient that stops early is refused here.
let step_last = vecmax(time)
if step_last < step_end
  echo "Error: the transient stops at $&step_last s, before the step ends at $&step_end s"
else

  * find the levels and extremes of each window
  meas tran load_level find v(vout) at=$&load_start
  meas tran load_low min v(vout) from=$&load_start to=$&unload_start
  meas tran load_final find v(vout) at=$&unload_start
  meas tran unload_high max v(vout) from=$&unload_start to=$&step_end
  meas tran unload_final find v(vout) at=$&step_end
  meas tran load_high max v(vout) from=$&load_start to=$&unload_start
  meas tran unload_low min v(vout) from=$&unload_start to=$&step_end

  * report undershoot and overshoot in mV
  let undershoot = (load_level - load_low) * 1000
  let overshoot = (unload_high - load_final) * 1000
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"

  * report how far each edge's recovery passes the level before the edge
  * A recovery that never passes it reads zero.
  let rebound_load = (load_high - load_level) * 1000
  if rebound_load < 0
    let rebound_load = 0
  end
  let rebound_unload = (load_final - unload_low) * 1000
  if rebound_unload < 0
    let rebound_unload = 0
  end
  echo "rebound_load_mv = $&rebound_load"
  echo "rebound_unload_mv = $&rebound_unload"

  * find the last time outside the 10 mV band in each window
  * A window that never leaves the band gives a negative time, so it is clamped to zero.
  let outside_load = (abs(v(vout) - load_final) gt 0.01) * (time ge load_start) * (time le unload_start)
  let settle_load = (vecmax(time * outside_load) - load_start) * 1e6
  if settle_load < 0
    let settle_load = 0
  end
  let outside_unload = (abs(v(vout) - unload_final) gt 0.01) * (time ge unload_start) * (time le step_end)
  let settle_unload = (vecmax(time * outside_unload) - unload_start) * 1e6
  if settle_unload < 0
    let settle_unload = 0
  end
  echo "settle_load_us = $&settle_load"
  echo "settle_unload_us = $&settle_unload"

  * report the ringing ratio of each edge
  let ring_start = load_start
  let ring_stop = unload_start
  let ring_final = load_final
  .include ringing.ctl
  if ring_valid
    echo "ringing_load = $&ring_ratio"
  end
  let ring_start = unload_start
  let ring_stop = step_end
  let ring_final = unload_final
  .include ringing.ctl
  if ring_valid
    echo "ringing_unload = $&ring_ratio"
  end
end
