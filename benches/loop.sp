* bombo-rail loop gain, broken at FB
.include ../cells/bombo_rail.spice
.param vdd=1.8
.param cl=100p

* supplies and bench sources
VIN vin 0 {vdd}
VEN en_src 0 {vdd}
REN en_src en 1k
VREF ref_src 0 0.7
RREF ref_src vref 10k
IB vin ibias 1u
RIB vin ibias 100meg

* regulator opened at FB
XDUT vin 0 en vref ibias vout fba fbd vin vin 0 bombo_rail_open
VLOOP fba fbd dc 0 ac 0
ILOOP 0 fbd dc 0 ac 0

* load
CL vout 0 {cl}
ILOAD vout 0 0

* operating point guess, as in the accuracy deck
* At ss_cold and 1.7 V the operating point fell back to a transient without it, and one load
* found no crossover.
.nodeset v(vout)=1.4 v(fba)=0.7 v(fbd)=0.7
.nodeset v(xdut.fi)=0.63 v(xdut.vbn)=0.69 v(xdut.vbp)={vdd-1.24} v(xdut.vcn)=0.97
+ v(xdut.vcp)={0.04+0.35*(vdd-1.7)} v(xdut.vg)={vdd-1.23} v(xdut.xbs.ba)={vdd-0.12}
+ v(xdut.xbs.da)=0.77 v(xdut.xbs.ss)=1.46 v(xdut.xea.cs)=1.45 v(xdut.xea.f1)=0.18
+ v(xdut.xea.f2)=0.18 v(xdut.xea.p1)={1.31+0.46*(vdd-1.7)} v(xdut.xea.p2)={1.31+0.46*(vdd-1.7)}
+ v(xdut.xea.x2)={vdd-1.31} v(xdut.xfp.cx)={vdd} v(xdut.xfp.cxb)=0.00 v(xdut.xfp.du)={vdd-0.03}
+ v(xdut.xfp.gd)=0.61 v(xdut.xfp.gu)=0.69 v(xdut.xfp.hc)=0.00 v(xdut.xfp.kx)={vdd}
+ v(xdut.xfp.kxb)=0.00 v(xdut.xfp.nr)=0.62 v(xdut.xfp.os)=0.00 v(xdut.xfp.pd)={vdd-0.65}
+ v(xdut.xfp.vbg)=1.35 v(xdut.xfp.vbu)={vdd-1.11} v(xdut.xfp.vbw)={vdd-1.20} v(xdut.xfp.we)={vdd}
+ v(xdut.xie.ebg)=1.24 v(xdut.xie.enr)=0.56 v(xdut.xie.ep)={vdd-1.03} v(xdut.xie.epb)={vdd-1.00}
+ v(xdut.xie.ge)=0.56 v(xdut.xlm.lm)={vdd-1.13} v(xdut.xlm.ln)=0.01 v(xdut.xlm.ls)=0.69
+ v(xdut.xsm.enb)=0.00 v(xdut.xsm.fp)={vdd-1.17} v(xdut.xsm.ns)=0.07 v(xdut.xsm.sns)=1.41
+ v(xdut.xsm.vx)={0.09-0.14*(vdd-1.7)}

.control
foreach load 0 10e-6 100e-6 1e-3 3e-3 10e-3
  alter iload dc = $load
  echo "load $load A"
  .include loop_gain.ctl

  * write the datasheet curve
  wrdata loop_gain_$load loop_db loop_ph
end
.endc
.end
