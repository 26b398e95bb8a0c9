* Park count filled, as after eight clock periods with pd low, so the output park is open. Decks that
* start from .ic include this. Masters and slaves are both set, because the slaves are transparent
* while p2 is high and would copy a master that the operating point left empty.
.ic v(xdut.xphases.master1)={vdd} v(xdut.xphases.master2)={vdd} v(xdut.xphases.master3)={vdd}
.ic v(xdut.xphases.master4)={vdd} v(xdut.xphases.master5)={vdd} v(xdut.xphases.master6)={vdd}
.ic v(xdut.xphases.master7)={vdd} v(xdut.xphases.master8)={vdd}
.ic v(xdut.xphases.count1)={vdd} v(xdut.xphases.count2)={vdd} v(xdut.xphases.count3)={vdd}
.ic v(xdut.xphases.count4)={vdd} v(xdut.xphases.count5)={vdd} v(xdut.xphases.count6)={vdd}
.ic v(xdut.xphases.count7)={vdd} v(xdut.xphases.count8)={vdd}
