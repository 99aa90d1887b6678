* bombo-rail current limit loop gain, broken at the limiter's sense gate
.include ../cells/bombo_rail.spice
.param vdd=1.95
.param cl=100p
.param rload=0.1

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* core with the limiter's sense gate on fba and the pass gate on fbd
XEA vin 0 vref fb fbd vbp vbn vcp vcn br_error_amp
XSM vin 0 en ibias fbd vout vbp vbn vcp vcn vin fi br_sense_mirror
XFP vin 0 en fbd vout vbn fi br_fast_path
XPS vin fbd vout en br_pass
XDV vout fb 0 br_divider
XBS vin 0 vref fb vbp vbn br_boost
XLM vin 0 fi fba fbd vin br_limit
CWVG fbd 0 100f
CWVOUT vout 0 200f
CWFB fb 0 20f
CWVBP vbp 0 50f
CWVBN vbn 0 50f
CWVCP vcp 0 50f
CWVCN vcn 0 50f
VLOOP fba fbd dc 0 ac 0
ILOOP 0 fbd dc 0 ac 0

* overload
CL vout 0 {cl}
RLOAD vout 0 {rload}

.control
op
let iin_ma = -i(vin) * 1000
echo "limit_iin_ma = $&iin_ma"
echo "limit_vout_v = $&v(vout)"
.include loop_gain.ctl

* margins of a loop that starts at -180 degrees
* The amplifier's sink grows with the pass current, so the gate alone has a pole in the right
* half-plane and the loop gain is negative at low frequencies. It is stable while the locus
* circles -1 once: the low-frequency gain above 0 dB, the phase margin at the unity crossing and
* the gain margin where the phase next reaches -180 degrees.
let limit_low_db = loop_db[0]
let limit_ugf_mhz = loop_ugf / 1e6
let limit_k = 1
let limit_pm_deg = 0
while limit_k < loop_n
  if loop_db[limit_k - 1] > 0 and loop_db[limit_k] <= 0
    let limit_x = loop_db[limit_k - 1] / (loop_db[limit_k - 1] - loop_db[limit_k])
    let limit_pm_deg = 180 + loop_ph[limit_k - 1] + limit_x * (loop_ph[limit_k] - loop_ph[limit_k - 1])
  end
  let limit_k = limit_k + 1
end
echo "limit_low_db = $&limit_low_db"
echo "limit_ugf_mhz = $&limit_ugf_mhz"
echo "limit_pm_deg = $&limit_pm_deg"
echo "limit_gm_db = $&loop_gm"



.endc
.end
