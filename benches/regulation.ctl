* output extremes, load and line regulation of one load sweep
* The including deck sweeps the load from 0 to 10 mA in 0.25 mA steps into the vector vo, lowest
* input first, and sets vmax, vmin, loadreg and line (to -1) before its first sweep. Droop and
* line are taken as magnitudes before the worst input is chosen, so a rising output counts as
* much as a falling one.

* refuse a sweep of another shape
let reg_points = length(vo)
if reg_points ne 41
  echo "Error: the load sweep has $&reg_points points, not 41"
end

* keep the extremes
if vecmax(vo) > vmax
  let vmax = vecmax(vo)
end
if vecmin(vo) < vmin
  let vmin = vecmin(vo)
end

* keep the largest droop, in mV/mA
let reg_drop = abs(vo[0] - vo[40]) * 1000 / 10
if reg_drop > loadreg
  let loadreg = reg_drop
end

* keep the largest change against the first input at one load, in mV
if line < 0
  set reg_reference = $curplot
  let line = 0
else
  let reg_line = vecmax(abs(vo - {$reg_reference}.vo)) * 1000
  if reg_line > line
    let line = reg_line
  end
end
