* bombo-rail model run: regulator over load and input
.include model_header.spice
.include model_cells.spice
.include model_top.spice

* supplies and bench sources
VIN vin 0 1.8
VEN en_src 0 1.8
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* current meters on the pass and sense supplies
VPASS vin vinp 0
VSENSE vin vins 0

* regulator, its loop closed at FB, and the load
XDUT vin 0 en vref ibias vout fb fb vinp vins 0 bombo_rail_open
CL vout 0 100p
ILOAD vout 0 0

.control
save v(vout) v(fb) v(xdut.vg) vin#branch vpass#branch

* output, gate and input currents at 0 and 10 mA for each input, the gate floor at 1.3 V
foreach supply 1.3 1.5 1.7 1.8 1.95
  alter vin dc = $supply
  alter ven dc = $supply
  dc iload 0 10m 1m
  foreach point 0 10
    let vo = v(vout)[$point]
    let vg = v(xdut.vg)[$point]
    let iin = -vin#branch[$point]
    let ipass = vpass#branch[$point]
    let load = $point * 1e-3
    echo "regulator $supply load $&load vout $&vo gate $&vg input $&iin pass $&ipass"
  end
end

* input current while disabled
alter vin dc = 1.8
alter ven dc = 0
op
let iin = -vin#branch
let ipass = vpass#branch
echo "disabled 1.8 input $&iin pass $&ipass"
.endc
.end
