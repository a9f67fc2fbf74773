* hand-written seed: nodesets on the loops of the filter in its bench, from which newton finds the
* typical operating point; scripts/nodesets.py starts from it and writes operating_point.inc
.nodeset v(vcm)={vdd/2} v(hp)={vdd/2} v(bp)={vdd/2} v(lp)={vdd/2} v(xdut.w)={vdd/2}

* servo at rest, its power-up timer run out
.nodeset v(xdut.xservo.tm)={vdd} v(xdut.xservo.tq)={vdd} v(xdut.xservo.y)=1.2 v(xdut.xservo.ci)=1.2

* bias core and tuning loop locked
.nodeset v(xdut.xtune.ref)={vdd/2}
.nodeset v(xdut.xtune.xcore.vn)=0.79 v(xdut.xtune.xcore.vp)={vdd-1.09} v(xdut.xtune.xcore.su)=0.005
.nodeset v(xdut.xtune.xcore.rb)=0.1 v(xdut.xtune.irp)={vdd-1.1}
.nodeset v(xdut.xtune.ra)={vdd/2+0.0537} v(xdut.xtune.rb)={vdd/2-0.0537}
.nodeset v(xdut.xtune.sa)={vdd/2} v(xdut.xtune.sb)={vdd/2-0.008}
.nodeset v(xdut.xtune.ibr0)={vdd-0.94} v(xdut.xtune.ibr1)={vdd-0.94}
.nodeset v(xdut.xtune.ibr2)={vdd-0.94} v(xdut.xtune.ibr3)={vdd-0.94}
.nodeset v(xdut.xtune.vg)=0.82 v(xdut.xtune.xloop.zi)={vdd/2} v(xdut.xtune.xloop.dn)=0.79
.nodeset v(xdut.xtune.xloop.tail)={vdd/2+0.68} v(xdut.xtune.xloop.ctail)={vdd/2+0.62}
.nodeset v(xdut.xtune.xloop.cg)=0.66 v(xdut.xtune.xloop.cl)={vdd-0.08} v(xdut.xtune.xloop.clb)=0.53
.nodeset v(xdut.xtune.xloop.ph)={vdd-0.93} v(xdut.xtune.xloop.gh)={vdd/2+0.9}
.nodeset v(xdut.xtune.xloop.dh)=0.62 v(xdut.xtune.xloop.ch)=0.05 v(xdut.xtune.xloop.kd)=0.6
