* bombo-rail regulator
.include br_error_amp.spice
.include br_sense_mirror.spice
.include br_pass.spice
.include br_divider.spice
.include br_boost.spice
.include br_fast_path.spice
.include br_input_edge.spice
.include br_limit.spice

.subckt bombo_rail VIN GND EN VREF IBIAS VOUT
XCORE VIN GND EN VREF IBIAS VOUT FB FB VIN VIN GND bombo_rail_open
.ends bombo_rail

* loop opened at FB, for loop-gain and current benches
* FBA is the amplifier's input and FBD the divider's tap. VINP feeds the pass device, VINS the
* sense fingers and GDV is the divider's ground, so a bench can read each current at a source of its own.
.subckt bombo_rail_open VIN GND EN VREF IBIAS VOUT FBA FBD VINP VINS GDV
XEA VIN GND VREF FBA VG VBP VBN VCP VCN br_error_amp
XSM VIN GND EN IBIAS VG VOUT VBP VBN VCP VCN VINS FI br_sense_mirror
XFP VIN GND EN VG VOUT VBN FI br_fast_path
XIE VIN GND EN VG FI br_input_edge
XPS VINP VG VOUT EN br_pass
XDV VOUT FBD GDV br_divider
XBS VIN GND VREF FBA VBP VBN br_boost
XLM VIN GND FI VG VG VIN br_limit

* estimated wire loads
* These nets run between blocks, and the top level is not drawn, so they stay estimates while
* each drawn block's own wiring comes from its extraction.
CWVG VG GND 100f
CWVOUT VOUT GND 200f
CWFB FBD GND 20f
CWVBP VBP GND 50f
CWVBN VBN GND 50f
CWVCP VCP GND 50f
CWVCN VCN GND 50f
.ends bombo_rail_open
