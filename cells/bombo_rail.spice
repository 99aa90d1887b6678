* bombo-rail regulator
.include br_error_amp.spice
.include br_sense_mirror.spice
.include br_pass.spice
.include br_divider.spice

.subckt bombo_rail VIN GND EN VREF IBIAS VOUT
XEA VIN GND VREF FB VG VBP VBN VCP VCN br_error_amp
XSM VIN GND EN IBIAS VG VOUT VBP VBN VCP VCN br_sense_mirror
XPS VIN VG VOUT EN br_pass
XDV VOUT FB GND br_divider

* estimated wire loads
* Each leaves when the block that owns its net is drawn and extracted.
CWVG VG GND 100f
CWVOUT VOUT GND 200f
CWFB FB GND 20f
CWVBP VBP GND 50f
CWVBN VBN GND 50f
CWVCP VCP GND 50f
CWVCN VCN GND 50f
.ends bombo_rail
