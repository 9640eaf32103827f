* The operating point's starting levels for the IP as instance xdut (every bench of the whole IP includes this
* file; notch/fixture.py reads it too). The integrating nodes and out sit at vcm; the bias chain's nodes at a
* diode's drop from their rail, the buffer's Miller node cc at its mirror's level. Started with the bias nodes at
* 0 V, Newton and gmin stepping failed at slow_cold and fell back to a transient operating point
* (docs/failures.md, entry 11).
.nodeset v(xdut.n1)=0.4 v(xdut.y)=0.4 v(out)=0.4 v(ibias)=0.6 v(xdut.xbias.ni)=0.3 v(xdut.xbias.nt)=0.25
+ v(xdut.vbp)={vdd-0.35} v(xdut.vbp3)={vdd-0.5} v(xdut.vbpb)={vdd-0.35} v(xdut.xbias.dref)={vdd-0.35} v(xdut.cc)=0.3
