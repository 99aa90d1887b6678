* bombo-rail error amplifier: open-loop DC gain at the floor bias
.include ../cells/br_sense_mirror.spice
.param vdd=1.8

* supplies and bias: the floor current only
* The sense fingers' gate sits at VIN and their drain at the regulated output, so they carry
* almost nothing and the amplifier runs on the 1 uA floor. Its source pin VINS goes to VIN.
VIN vin 0 {vdd}
VEN en 0 {vdd}
IB vin ibias 1u
VSENSE vsense 0 1.4
XSM vin 0 en ibias vin vsense vbp vbn vcp vcn vin fi br_sense_mirror

* amplifier, REF at the reference voltage
VREF ref 0 0.7
XEA vin 0 ref fb out vbp vbn vcp vcn br_error_amp

* DC servo: FB settles where OUT sits near 1 V
* OUT rises with FB, so FB is fed 1.7 V less OUT through a 1e12 s low pass, open at the test frequency.
VSET vset 0 1.7
ESV fbt vset out 0 -1
RSV fbt fbs 1e6
CSV fbs 0 1e6
VAC fb fbs dc 0 ac 1

.control
save v(out) v(fb)
op
let out_dc = v(out)
let fb_dc = v(fb)
echo "operating point: OUT $&out_dc V, FB $&fb_dc V"

* the servo's loop gain at 1 mHz is below 1e-6, so this is the open-loop gain
ac lin 1 1m 1m
let gain_db = db(v(out) / v(fb))
echo "ea_gain_db = $&gain_db"
.endc
.end
