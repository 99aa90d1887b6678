* bombo-rail output at 12 mA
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
ILOAD vout 0 12m

* operating point guess, as in the accuracy deck
.nodeset v(vout)=1.4 v(xdut.fb)=0.7
.nodeset v(xdut.xcore.fi)=0.63 v(xdut.xcore.vbn)=0.69 v(xdut.xcore.vbp)={vdd-1.24} v(xdut.xcore.vcn)=0.97
+ v(xdut.xcore.vcp)={0.04+0.35*(vdd-1.7)} v(xdut.xcore.vg)={vdd-1.23}
+ v(xdut.xcore.xbs.ba)={vdd-0.12} v(xdut.xcore.xbs.da)=0.77 v(xdut.xcore.xbs.ss)=1.46
+ v(xdut.xcore.xea.cs)=1.45 v(xdut.xcore.xea.f1)=0.18 v(xdut.xcore.xea.f2)=0.18
+ v(xdut.xcore.xea.p1)={1.31+0.46*(vdd-1.7)} v(xdut.xcore.xea.p2)={1.31+0.46*(vdd-1.7)}
+ v(xdut.xcore.xea.x2)={vdd-1.31} v(xdut.xcore.xfp.cx)={vdd} v(xdut.xcore.xfp.cxb)=0.00
+ v(xdut.xcore.xfp.du)={vdd-0.03} v(xdut.xcore.xfp.gd)=0.61 v(xdut.xcore.xfp.gu)=0.69
+ v(xdut.xcore.xfp.hc)=0.00 v(xdut.xcore.xfp.kx)={vdd} v(xdut.xcore.xfp.kxb)=0.00
+ v(xdut.xcore.xfp.nr)=0.62 v(xdut.xcore.xfp.os)=0.00 v(xdut.xcore.xfp.pd)={vdd-0.65}
+ v(xdut.xcore.xfp.vbg)=1.35 v(xdut.xcore.xfp.vbu)={vdd-1.11} v(xdut.xcore.xfp.vbw)={vdd-1.20}
+ v(xdut.xcore.xfp.we)={vdd} v(xdut.xcore.xie.ebg)=1.24 v(xdut.xcore.xie.enr)=0.56
+ v(xdut.xcore.xie.ep)={vdd-1.03} v(xdut.xcore.xie.epb)={vdd-1.00} v(xdut.xcore.xie.ge)=0.56
+ v(xdut.xcore.xlm.lm)={vdd-1.13} v(xdut.xcore.xlm.ln)=0.01 v(xdut.xcore.xlm.ls)=0.69
+ v(xdut.xcore.xsm.enb)=0.00 v(xdut.xcore.xsm.fp)={vdd-1.17} v(xdut.xcore.xsm.ns)=0.07
+ v(xdut.xcore.xsm.sns)=1.41 v(xdut.xcore.xsm.vx)={0.09-0.14*(vdd-1.7)}

.control
let vmax = -10
let vmin = 10
foreach supply 1.7 1.8 1.95
  alterparam vdd = $supply
  reset
  op
  let vo = v(vout)
  echo "supply $supply: vout at 12 mA $&vo gate $&v(xdut.xcore.vg)"
  if vo > vmax
    let vmax = vo
  end
  if vo < vmin
    let vmin = vo
  end
end
echo "vout_12m_max_v = $&vmax"
echo "vout_12m_min_v = $&vmin"
.endc
.end
