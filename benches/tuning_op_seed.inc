* hand-written seed: nodesets of the tuning level as instance xtune, from which newton finds its
* typical operating point; scripts/nodesets.py starts from it and writes tuning_op.inc
.nodeset v(xtune.ref)={vdd/2} v(xtune.xref.rtu)={vdd*3/4} v(xtune.xref.rtd)={vdd/4}
.nodeset v(xtune.xcore.vn)=0.79 v(xtune.xcore.vp)={vdd-1.09} v(xtune.xcore.su)=0.005 v(xtune.xcore.rb)=0.1
.nodeset v(xtune.irp)={vdd-1.1} v(xtune.sa)={vdd/2} v(xtune.sb)={vdd/2-0.008}
.nodeset v(xtune.ra)={vdd/2+0.0537*(code < 18.5 ? pow(1.41, (18 - code)/18) : pow(0.717, (code - 18)/13))} v(xtune.rb)={vdd/2-0.0537*(code < 18.5 ? pow(1.41, (18 - code)/18) : pow(0.717, (code - 18)/13))}
.nodeset v(xtune.vg)=0.82 v(xtune.xloop.zi)={vdd/2} v(xtune.xloop.tail)={vdd/2+0.68} v(xtune.xloop.dn)=0.79
.nodeset v(xtune.xloop.ctail)={vdd/2+0.62} v(xtune.xloop.cg)=0.66 v(xtune.xloop.cl)={vdd-0.08} v(xtune.xloop.clb)=0.53
.nodeset v(xtune.xloop.ph)={vdd-0.93} v(xtune.xloop.gh)={vdd/2+0.9} v(xtune.xloop.dh)=0.62 v(xtune.xloop.ch)=0.05 v(xtune.xloop.kd)=0.6
.nodeset v(xtune.ibr0)={vdd-0.94} v(xtune.ibr1)={vdd-0.94} v(xtune.ibr2)={vdd-0.94} v(xtune.ibr3)={vdd-0.94}
