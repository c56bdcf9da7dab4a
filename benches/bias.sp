Fan-out bias generator, X target against the mirror device's VDSAT
.param vdd=1.8

* supply, and the mirror gate from a diode-connected mirror device at 10 uA
Vsupply vdd 0 {vdd}
Iref vdd vgn 10u
Xdiode vgn vgn 0 0 sky130_fd_pr__nfet_01v8 L=20 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* bias generator with the rail follower closed as in the macro, the five booster inputs on the rail
Xdut vdd 0 vgn vbp vbn vbc vxt vs rail rail fanout_bias
Iinputs vs 0 9u

* mirror device with its drain at the X target, for its VDSAT
* The copy loads none of the real nodes.
Ecopy drain 0 vxt 0 1
Xmirror drain vgn 0 0 sky130_fd_pr__nfet_01v8 L=20 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
op
echo "VGN $&v(vgn) V, VXT $&v(vxt) V, VS $&v(vs) V, VBP $&v(vbp) V, VBN $&v(vbn) V, VBC $&v(vbc) V"
let target_margin_mv = 1e3*(v(vxt) - @m.xmirror.msky130_fd_pr__nfet_01v8[vdsat])
print target_margin_mv
.endc
.end
