* regulation check: largest line change in the middle of the inputs

* known regulator
VIN vin 0 1.8
BREG vout 0 v = (v(vin) < 1.75) ? (1.400 - 0.1*i(vmeter)) : ((v(vin) < 1.9) ? (1.415 - 0.1*i(vmeter)) : (1.405 - 0.1*i(vmeter)))
VMETER vout meter 0
ILOAD meter 0 0

.control
set num_threads=1
let vmax = 0
let vmin = 10
let loadreg = 0
let line = -1
foreach supply 1.7 1.8 1.95
  alter vin dc = $supply
  dc iload 0 10m 0.25m
  let vo = v(vout)
  .include ../../benches/regulation.ctl
end
echo "vout_max_v = $&vmax"
echo "vout_min_v = $&vmin"
echo "load_mv_per_ma = $&loadreg"
echo "line_mv = $&line"
.endc
.end
