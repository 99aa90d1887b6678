* bombo-rail output noise at 10 mA
.include ../cells/bombo_rail.spice
.param vdd=1.8

* supplies and bench sources
VIN vin 0 dc {vdd} ac 1
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 10m

* keep every device's share, to show that the poly resistors are noisy
.option noisecontrib

.control
noise v(vout) vin dec 20 10 100e3 1

* integrate from 10 Hz to 100 kHz
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uvrms = $&vn"

* add up the poly resistor shares
let rdiv = 0
foreach part r1a r1b r1c r1d r2a r2b r2c r2d
  let rdiv = rdiv + onoise_total_r.xdut.xcore.xdv.x{$part}.rbody ^ 2
end
let rdiv = sqrt(rdiv) * 1e6
let rz = onoise_total_r.xdut.xcore.xps.xrz.rbody * 1e6
echo "vn_divider_uvrms = $&rdiv"
echo "vn_rz_uvrms = $&rz"
.endc
.end
