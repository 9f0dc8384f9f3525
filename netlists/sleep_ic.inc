* ==============================================================================
* sleep_ic.inc -- control and header nodes in the sleep state
* ==============================================================================
* The benches start from sleep with `uic`, because the operating point of a
* macro whose periphery rail floats needs hundreds of gmin steps. These set
* every node that decides the header state, including the inner plates of the
* decoupling capacitors, which would otherwise start at 0 V and pull the array
* rail down. The array and periphery rails are set by each bench.

* control outputs
.ic v(xmac.actb)={vdd} v(xmac.retb)=0 v(xmac.perb)={vdd} v(xmac.on)=0
.ic v(xmac.readyb)={vdd} v(xmac.cal)=0 v(xmac.trim2)={vdd} v(xmac.trim1)=0 v(xmac.trim0)=0

* header interlock
.ic v(xmac.xhdr.act)=0 v(xmac.xhdr.ret)={vdd} v(xmac.xhdr.na)={vdd} v(xmac.xhdr.da1)=0
.ic v(xmac.xhdr.gate_act)={vdd} v(xmac.xhdr.sa1)=0 v(xmac.xhdr.act_seen)={vdd}
.ic v(xmac.xhdr.nr)=0 v(xmac.xhdr.dr1)={vdd} v(xmac.xhdr.gate_ret)=0
.ic v(xmac.xhdr.sr1)={vdd} v(xmac.xhdr.ret_seen)=0 v(xmac.xhdr.dp1)=0 v(xmac.xhdr.gate_per)={vdd}

* decoupling capacitors, inner plates
.ic v(xmac.xhdr.xdec_m.1)={vret} v(xmac.xhdr.xdec_m2.1)={vret}
.ic v(xmac.xhdr.xdec_p.1)=0 v(xmac.xhdr.xdec_p2.1)=0
