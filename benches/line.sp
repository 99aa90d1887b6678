* bombo-rail line step: 1.7 to 1.95 V and back in 1 us edges
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param load=0.1m

* supplies and bench sources
* The input rises at 20 us and falls at 41 us, 0.25 V/us each way. EN follows the input.
VIN vin 0 pwl(0 1.7 20u 1.7 21u 1.95 41u 1.95 42u 1.7)
REN vin en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator and load
XDUT vin 0 en vref ibias vout bombo_rail
CL vout 0 100p
ILOAD vout 0 {load}

* operating point guess, as in the accuracy deck, at the 1.7 V input that the deck starts from
* At ss_cold and 10 mA the operating point fell back to a transient without it.
.nodeset v(vout)=1.4 v(xdut.fb)=0.7
.nodeset v(xdut.xcore.fi)=0.63 v(xdut.xcore.vbn)=0.69 v(xdut.xcore.vbp)=0.46 v(xdut.xcore.vcn)=0.97
+ v(xdut.xcore.vcp)=0.04 v(xdut.xcore.vg)=0.47 v(xdut.xcore.xbs.ba)=1.58 v(xdut.xcore.xbs.da)=0.77
+ v(xdut.xcore.xbs.ss)=1.46 v(xdut.xcore.xea.cs)=1.45 v(xdut.xcore.xea.f1)=0.18
+ v(xdut.xcore.xea.f2)=0.18 v(xdut.xcore.xea.p1)=1.31 v(xdut.xcore.xea.p2)=1.31
+ v(xdut.xcore.xea.x2)=0.39 v(xdut.xcore.xfp.cx)=1.70 v(xdut.xcore.xfp.cxb)=0.00
+ v(xdut.xcore.xfp.du)=1.67 v(xdut.xcore.xfp.gd)=0.61 v(xdut.xcore.xfp.gu)=0.69
+ v(xdut.xcore.xfp.hc)=0.00 v(xdut.xcore.xfp.kx)=1.70 v(xdut.xcore.xfp.kxb)=0.00
+ v(xdut.xcore.xfp.nr)=0.62 v(xdut.xcore.xfp.os)=0.00 v(xdut.xcore.xfp.pd)=1.05
+ v(xdut.xcore.xfp.vbg)=1.35 v(xdut.xcore.xfp.vbu)=0.59 v(xdut.xcore.xfp.vbw)=0.50
+ v(xdut.xcore.xfp.we)=1.70 v(xdut.xcore.xie.ebg)=1.24 v(xdut.xcore.xie.enr)=0.56
+ v(xdut.xcore.xie.ep)=0.67 v(xdut.xcore.xie.epb)=0.70 v(xdut.xcore.xie.ge)=0.56
+ v(xdut.xcore.xlm.lm)=0.57 v(xdut.xcore.xlm.ln)=0.01 v(xdut.xcore.xlm.ls)=0.69
+ v(xdut.xcore.xsm.enb)=0.00 v(xdut.xcore.xsm.fp)=0.53 v(xdut.xcore.xsm.ns)=0.07
+ v(xdut.xcore.xsm.sns)=1.41 v(xdut.xcore.xsm.vx)=0.09

.tran 10n 62u 0 20n

.control
save vout
run

* deviation from the level before each edge
meas tran rise_level find v(vout) at=20u
meas tran rise_high max v(vout) from=20u to=41u
meas tran rise_low min v(vout) from=20u to=41u
meas tran fall_level find v(vout) at=41u
meas tran fall_high max v(vout) from=41u to=62u
meas tran fall_low min v(vout) from=41u to=62u
let rise_dev = max(rise_high - rise_level, rise_level - rise_low) * 1000
let fall_dev = max(fall_high - fall_level, fall_level - fall_low) * 1000
let line_step = max(rise_dev, fall_dev)
echo "line_step_mv = $&line_step"
.endc
.end
