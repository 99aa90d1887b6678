* ringing ratio of one edge

* check the window and the output
* Set ring_start, ring_stop (s) and ring_final (V) before including this, and print ring_ratio
* only where ring_valid is 1. A final value that is not a number or beyond 1 kV marks a garbled
* output. The inputs are cleared at the end, so a failed assignment before the next include
* leaves them undefined rather than stale.
let ring_valid = 0
let ring_valid = length(v(vout)) eq length(time) and ring_stop gt ring_start and vecmin(time) le ring_start and vecmax(time) ge ring_stop and abs(ring_final) lt 1k
if ring_valid eq 0
  echo "Error: no ringing window, no v(vout) or no transient to measure the ringing on"
else
  let ring_ratio = 1

  * find the last sample outside the 10 mV band
  let ring_outside = (abs(v(vout) - ring_final) gt 0.01) * (time ge ring_start) * (time le ring_stop)
  let ring_end = vecmax(time * ring_outside)
  if ring_end > ring_start + 5u
    let ring_end = ring_start + 5u
  end

  * cut the window
  let ring_index = vector(length(time))
  let ring_top = length(time) - 1
  let ring_head = ring_top - vecmax((ring_top - ring_index) * (time ge ring_start))
  let ring_tail = vecmax(ring_index * (time le ring_end))
  let ring_count = ring_tail - ring_head + 1

  * refuse a window too long for the index list
  * Vector values expand with six significant digits by default, so larger indices would be rounded.
  if ring_count > 999999
    echo "Error: the ringing window holds $&ring_count samples, more than 999999"
    let ring_valid = 0
  end

  * skip a window that never leaves the band
  if ring_valid and vecmax(ring_outside) > 0 and ring_count > 1
    let ring_wave = v(vout)[ring_head, ring_tail]

    * measure one dip and its return
    let ring_opening = ring_wave[0]
    let ring_closing = ring_wave[ring_count - 1]
    let ring_extreme = vecmin(ring_wave)
    if vecmax(ring_wave) - ring_opening > ring_opening - vecmin(ring_wave)
      let ring_extreme = vecmax(ring_wave)
    end
    let ring_dip = abs(ring_opening - ring_extreme) + abs(ring_closing - ring_extreme)

    * start the zigzag where the output first moves 5 mV
    let ring_total = 0
    set ring_pivot = 0 ring_peak = 0
    let ring_position = vector(ring_count)
    let ring_away = abs(ring_wave - ring_opening) gt 5m
    if vecmax(ring_away) > 0
      let ring_depart = ring_count - 1 - vecmax((ring_count - 1 - ring_position) * ring_away)
      set ring_peak = $&ring_depart
      set ring_direction = 1 ring_opposite = -1
      if ring_wave[$ring_peak] < ring_opening
        set ring_direction = -1 ring_opposite = 1
      end

      * list the later samples where the slope changes sign
      * Only these can set a new extreme or turn the zigzag, and the loop visits nothing else
      * because every let, set or if costs about 20 us and each index into the window copies it.
      if ring_count > 2
        let ring_rise = ring_wave[1, ring_count - 1] - ring_wave[0, ring_count - 2]
        let ring_inner = ring_position[1, ring_count - 2]
        let ring_turn = ((ring_rise[0, ring_count - 3] * ring_rise[1, ring_count - 2]) le 0) * (ring_inner gt ring_depart)
        let ring_kept = floor(mean(ring_turn) * (ring_count - 2) + 0.5)
        if ring_kept > 0
          let ring_visits = sortorder(ring_inner + ring_count * (1 - ring_turn))[0, ring_kept - 1] + 1

          * walk the zigzag with 5 mV hysteresis
          foreach ring_k $&ring_visits
            if $ring_direction * (ring_wave[$ring_peak] - ring_wave[$ring_k]) > 5m
              let ring_total = ring_total + abs(ring_wave[$ring_peak] - ring_wave[$ring_pivot])
              set ring_pivot = $ring_peak ring_peak = $ring_k ring_direction = $ring_opposite ring_opposite = $ring_direction
            else
              if $ring_direction * (ring_wave[$ring_k] - ring_wave[$ring_peak]) > 0
                set ring_peak = $ring_k
              end
            end
          end
        end
      end
    end

    * close the zigzag on the last sample
    * The running extreme is a turning point only if the last sample is back by more than 5 mV.
    * Otherwise the last sample replaces it. A last sample beyond it gives the same sum either way.
    let ring_back = abs(ring_closing - ring_wave[$ring_peak])
    if ring_back > 5m
      let ring_total = ring_total + abs(ring_wave[$ring_peak] - ring_wave[$ring_pivot]) + ring_back
    else
      let ring_total = ring_total + abs(ring_closing - ring_wave[$ring_pivot])
    end
    if ring_dip > 0
      let ring_ratio = ring_total / ring_dip
    end
  end
end

* clear the inputs
unlet ring_start ring_stop ring_final
