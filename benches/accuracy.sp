* bombo-rail accuracy: output over load and input
.include ../cells/bombo_rail.spice
.param vdd=1.8

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* current meters on the measurement pins
* Each 0 V source sits between a pin and the bench's rail: pass supply, sense fingers, divider ground.
VPASS vin vinp 0
VSENSE vin vins 0
VDIV gdv 0 0

* regulator, its loop closed here at FB, and the load
XDUT vin 0 en vref ibias vout fb fb vinp vins gdv bombo_rail_open
CL vout 0 100p
ILOAD vout 0 0

* operating point guess
* Every sweep point starts from it (benches/guess_open.inc gives the reasons). The input is set
* through vdd and reset, so that the guess follows it.
.nodeset v(fb)=0.7
.param vguess={vdd}
.include guess_open.inc

* thermometer for kT/q
BTEMP celsius 0 v=temper

.control
save vout fb vin celsius vpass#branch vsense#branch vdiv#branch xdut.vg xdut.xea.cs xdut.xea.f1 xdut.xea.f2
let vmax = 0
let vmin = 10
let loadreg = 0
let idiv = 1
let hcs = 10
let sink = 10
let line = -1
foreach supply 1.7 1.8 1.95
  alterparam vdd = $supply
  reset
  dc iload 0 10m 0.25m

  * write the datasheet curve
  wrdata load_sweep_$supply v(vout)

  * output and load regulation
  let vo = v(vout)
  .include regulation.ctl
  let v0 = vo[0]
  let v10 = vo[40]
  echo "supply $supply: vout at 0 mA $&v0 at 10 mA $&v10"

  * divider current
  let id = i(vdiv)
  if vecmin(abs(id)) < idiv
    let idiv = vecmin(abs(id))
  end

  * tail headroom at 0 and 10 mA
  let hcs0 = v(vin)[0] - v(xdut.xea.cs)[0]
  let hcs1 = v(vin)[40] - v(xdut.xea.cs)[40]
  if hcs0 < hcs
    let hcs = hcs0
  end
  if hcs1 < hcs
    let hcs = hcs1
  end

  * folding nodes against 4 kT/q at 0 and 10 mA
  let fourkt = 4 * 1.380649e-23 * (v(celsius)[0] + 273.15) / 1.602177e-19
  foreach fold f1 f2
    foreach point 0 40
      let folded = v(xdut.xea.$fold)[$point] - fourkt
      if folded < sink
        let sink = folded
      end
    end
  end

  * sense ratio at 0.25, 1 and 10 mA
  let isns = i(vsense)
  let ipass = i(vpass)
  let r01 = 250 * isns[1] / ipass[1]
  let r1 = 250 * isns[4] / ipass[4]
  let r10 = 250 * isns[40] / ipass[40]
  echo "sense_ratio_0m25 = $&r01"
  echo "sense_ratio_1m = $&r1"
  echo "sense_ratio_10m = $&r10"

  * pass gate against the amplifier's floor at full load and 1.7 V
  * The output cascode needs a VDS of 100 mV. A schematic run with a VDSAT probe gave it at most
  * 81 mV at 10 mA over the three corners.
  let margin = v(xdut.vg)[40] - v(xdut.xea.f1)[40] - 0.1
  if $supply = 1.7
    echo "gate_margin_v = $&margin"
  end
end

let idiv_ua = idiv * 1e6
echo "vout_max_v = $&vmax"
echo "vout_min_v = $&vmin"
echo "load_mv_per_ma = $&loadreg"
echo "line_mv = $&line"
echo "idiv_min_ua = $&idiv_ua"
echo "cs_headroom_v = $&hcs"
echo "sink_margin_v = $&sink"
.endc
.end
