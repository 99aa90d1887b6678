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

* regulator and load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 0

.options savecurrents
.control
save all @m.xdut.xcore.xea.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let vmax = 0
let vmin = 10
let loadreg = 0
let idiv = 1
let hcs = 10
foreach supply 1.7 1.8 1.95
  alter vin dc = $supply
  alter ven dc = $supply
  dc iload 0 10m 0.1m

  * output and load regulation
  let vo = v(vout)
  .include regulation.ctl
  let v0 = vo[0]
  let v10 = vo[100]
  echo "supply $supply: vout at 0 mA $&v0 at 10 mA $&v10"

  * divider current, from the bottom unit
  let id = @r.xdut.xcore.xdv.xr2d.rbody[i]
  if vecmin(abs(id)) < idiv
    let idiv = vecmin(abs(id))
  end

  * tail headroom at 0 and 10 mA
  let hcs0 = v(vin)[0] - v(xdut.xcore.xea.cs)[0]
  let hcs1 = v(vin)[100] - v(xdut.xcore.xea.cs)[100]
  if hcs0 < hcs
    let hcs = hcs0
  end
  if hcs1 < hcs
    let hcs = hcs1
  end

  * sense ratio at 0.1, 1 and 10 mA
  let isns = @m.xdut.xcore.xsm.xmse.msky130_fd_pr__pfet_01v8[id]
  let ipass = @m.xdut.xcore.xps.xmp.msky130_fd_pr__pfet_01v8[id]
  let r01 = 500 * isns[1] / ipass[1]
  let r1 = 500 * isns[10] / ipass[10]
  let r10 = 500 * isns[100] / ipass[100]
  echo "sense_ratio_0m1 = $&r01"
  echo "sense_ratio_1m = $&r1"
  echo "sense_ratio_10m = $&r10"

  * gate against the amplifier's floor at full load and 1.7 V
  * The floor is where the output cascode leaves saturation.
  let vdsat = @m.xdut.xcore.xea.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
  let floor = v(xdut.xcore.xea.f1)[100] + vdsat[100]
  let margin = v(xdut.xcore.vg)[100] - floor
  if $supply = 1.7
    echo "gate_margin_v = $&margin"
  end
end

let idiv_ua = idiv * 1e6
echo "vout_max_v = $&vmax"
echo "vout_min_v = $&vmin"
echo "load_mv_per_ma = $&loadreg"
echo "idiv_min_ua = $&idiv_ua"
echo "cs_headroom_v = $&hcs"
.endc
.end
