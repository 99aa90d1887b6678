* bombo-rail operating point guess, for a deck whose XDUT is bombo_rail
* Included by the decks that solve an operating point of the whole regulator. Under the sign-off's
* HSPICE-compatible mode the step from one DC sweep point to the next fails at nearly every point,
* so each point starts from this guess; without it the points needed gmin or source stepping, and
* some fell back to a transient operating point (design notes: operating points of the accuracy
* deck with the limiter in). The values are every named inner node of the blocks in an operating
* point of the extracted core at ss_cold, 1.7 V and 5 mA, written as offsets from the input where
* the node follows it one for one, less ERU, EFD and PU, which rest in the dead zones of the
* input-edge path and the limiter, where mismatch moves them by hundreds of millivolts.
* The including deck sets vguess to the input that its operating point sees.
.nodeset v(vout)=1.4 v(xdut.fb)=0.7
.nodeset v(xdut.xcore.fi)=0.63 v(xdut.xcore.vbn)=0.69 v(xdut.xcore.vbp)={vguess-1.24}
+ v(xdut.xcore.vcn)=0.97 v(xdut.xcore.vcp)={0.04+0.35*(vguess-1.7)} v(xdut.xcore.vg)={vguess-1.23}
+ v(xdut.xcore.xbs.ba)={vguess-0.12} v(xdut.xcore.xbs.da)=0.77 v(xdut.xcore.xbs.ss)=1.46
+ v(xdut.xcore.xea.cs)=1.45 v(xdut.xcore.xea.f1)=0.18 v(xdut.xcore.xea.f2)=0.18
+ v(xdut.xcore.xea.p1)={1.31+0.46*(vguess-1.7)} v(xdut.xcore.xea.p2)={1.31+0.46*(vguess-1.7)}
+ v(xdut.xcore.xea.x2)={vguess-1.31} v(xdut.xcore.xfp.cx)={vguess} v(xdut.xcore.xfp.cxb)=0.00
+ v(xdut.xcore.xfp.du)={vguess-0.03} v(xdut.xcore.xfp.gd)=0.61 v(xdut.xcore.xfp.gu)=0.69
+ v(xdut.xcore.xfp.hc)=0.00 v(xdut.xcore.xfp.kx)={vguess} v(xdut.xcore.xfp.kxb)=0.00
+ v(xdut.xcore.xfp.nr)=0.62 v(xdut.xcore.xfp.os)=0.00 v(xdut.xcore.xfp.pd)={vguess-0.65}
+ v(xdut.xcore.xfp.vbg)=1.35 v(xdut.xcore.xfp.vbu)={vguess-1.11}
+ v(xdut.xcore.xfp.vbw)={vguess-1.20} v(xdut.xcore.xfp.we)={vguess} v(xdut.xcore.xie.ebg)=1.25
+ v(xdut.xcore.xie.enr)=0.56 v(xdut.xcore.xie.ep)={vguess-1.06}
+ v(xdut.xcore.xie.esn)=0.56 v(xdut.xcore.xie.esp)={vguess-1.07}
+ v(xdut.xcore.xie.epb)={vguess-1.02} v(xdut.xcore.xie.ge)=0.56 v(xdut.xcore.xlm.lm)={vguess-1.13}
+ v(xdut.xcore.xlm.ln)=0.01 v(xdut.xcore.xlm.ls)=0.69 v(xdut.xcore.xsm.enb)=0.00
+ v(xdut.xcore.xsm.fp)={vguess-1.17} v(xdut.xcore.xsm.ns)=0.07 v(xdut.xcore.xsm.sns)=1.41
+ v(xdut.xcore.xsm.vx)={0.09-0.14*(vguess-1.7)}
