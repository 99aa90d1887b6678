* bombo-rail operating point guess, for a deck whose XDUT is bombo_rail_open
* Included by the decks that solve an operating point of the whole regulator. Under the sign-off's
* HSPICE-compatible mode the step from one DC sweep point to the next fails at nearly every point,
* so each point starts from this guess; without it the points needed gmin or source stepping, and
* some fell back to a transient operating point (design notes: operating points of the accuracy
* deck with the limiter in). The values are every named inner node of the blocks in an operating
* point of the extracted core at ss_cold, 1.7 V and 5 mA, written as offsets from the input where
* the node follows it one for one, less ERU, EFD and PU, which rest in the dead zones of the
* input-edge path and the limiter, where mismatch moves them by hundreds of millivolts.
* The including deck sets vguess to the input that its operating point sees.
.nodeset v(vout)=1.4
.nodeset v(xdut.fi)=0.63 v(xdut.vbn)=0.69 v(xdut.vbp)={vguess-1.24} v(xdut.vcn)=0.97
+ v(xdut.vcp)={0.04+0.35*(vguess-1.7)} v(xdut.vg)={vguess-1.23} v(xdut.xbs.ba)={vguess-0.12}
+ v(xdut.xbs.da)=0.77 v(xdut.xbs.ss)=1.46 v(xdut.xea.cs)=1.45 v(xdut.xea.f1)=0.18
+ v(xdut.xea.f2)=0.18 v(xdut.xea.p1)={1.31+0.46*(vguess-1.7)}
+ v(xdut.xea.p2)={1.31+0.46*(vguess-1.7)} v(xdut.xea.x2)={vguess-1.31} v(xdut.xfp.cx)={vguess}
+ v(xdut.xfp.cxb)=0.00 v(xdut.xfp.du)={vguess-0.03} v(xdut.xfp.gd)=0.61 v(xdut.xfp.gu)=0.69
+ v(xdut.xfp.hc)=0.00 v(xdut.xfp.kx)={vguess} v(xdut.xfp.kxb)=0.00 v(xdut.xfp.nr)=0.62
+ v(xdut.xfp.os)=0.00 v(xdut.xfp.pd)={vguess-0.65} v(xdut.xfp.vbg)=1.35
+ v(xdut.xfp.vbu)={vguess-1.11} v(xdut.xfp.vbw)={vguess-1.20} v(xdut.xfp.we)={vguess}
+ v(xdut.xie.ebg)=1.25 v(xdut.xie.enr)=0.56 v(xdut.xie.ep)={vguess-1.06}
+ v(xdut.xie.esn)=0.56 v(xdut.xie.esp)={vguess-1.07}
+ v(xdut.xie.epb)={vguess-1.02} v(xdut.xie.ge)=0.56 v(xdut.xlm.lm)={vguess-1.13}
+ v(xdut.xlm.ln)=0.01 v(xdut.xlm.ls)=0.69 v(xdut.xsm.enb)=0.00 v(xdut.xsm.fp)={vguess-1.17}
+ v(xdut.xsm.ns)=0.07 v(xdut.xsm.sns)=1.41 v(xdut.xsm.vx)={0.09-0.14*(vguess-1.7)}
