* bombo-rail output short and release
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param release=10m

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
* The load holds 10 mA until the short ends and then moves to its release level.
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 pwl(0 10m 40u 10m 40.1u {release})

* bench short, 0.1 Ohm from 20 to 40 us
* The conductance ramps to 10 S over 100 ns at each end, in place of a switch with real edges.
VSW sw 0 pwl(0 0 20u 0 20.1u 1 40u 1 40.1u 0)
BSHORT vout 0 i = v(vout) * v(sw) * 10

.tran 10n 70u 0 20n

.control
save vout vin#branch xdut.xcore.vg
run

* input current while shorted, from 2 us after the edge until release
let iin = -i(vin)
meas tran iin_mean avg iin from=22u to=40u
meas tran iin_peak max iin from=20u to=40.1u
let iin_short_ma = iin_mean * 1000
let iin_peak_ma = iin_peak * 1000
echo "iin_short_ma = $&iin_short_ma"
echo "iin_peak_ma = $&iin_peak_ma"

* write the datasheet curve
wrdata short_wave v(vout) iin

* output after release
meas tran release_peak max v(vout) from=40u to=70u
meas tran release_low min v(vout) from=45u to=70u
meas tran vout_after find v(vout) at=60.1u
echo "release_peak_v = $&release_peak"
echo "release_low_v = $&release_low"
echo "vout_after_release_v = $&vout_after"

* ringing ratio of the release, from the end of the short until the output stays within 10 mV
let ring_start = 40u
let ring_stop = 70u
let ring_final = vout_after
.include ringing.ctl
if ring_valid
  echo "ringing_release = $&ring_ratio"
end
.endc
.end
