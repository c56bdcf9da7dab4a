Fan-out booster gain at its operating point
.param vdd=1.8

* supply and the bias lines from diodes at the bias generator's 1.9 uA
Vsupply vdd 0 {vdd}
Ibp vbp 0 1.9u
Xdp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibn vdd vbn 1.9u
Xdn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibc vdd vbc 1.9u
Xdc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source rail, moved by the bench so that X settles at 0.3 V, and the gate clamp's line
Vrail vs 0 0.95
Vclamp vgc 0 0.75

* cascode gate level from a diode replica of an output cascode at 10 uA, its source at 0.3 V
Ilevel vdd level 10u
Xlevel level level xset 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Vxset xset 0 0.3

* booster in a unity-gain bench loop that moves X until B reaches the level
* B sits at the level plus the distance of X from 0.3 V, and X follows the rail one for one, so
* the rail is moved until X settles at 0.3 V. The gain from X to B is then read open.
Xdut vdd 0 vs x b vbn vbc vbp 0 vgc fanout_boost
Vbase base 0 dc 0.3 ac 1
Ex x base b level 1

.control
op
repeat 4
  let rail = v(vs) + 0.3 - v(x)
  alter vrail dc = $&rail
  op
end
echo "X $&v(x) V, B $&v(b) V, level $&v(level) V, VS $&v(vs) V"
ac lin 1 10 10
let gain_db = db(mag(v(b))/mag(v(x)))
print gain_db
.endc
.end
