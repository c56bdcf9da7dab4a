Fan-out booster with its input set by the bench, beside the bias and power-down cells
* Fields in braces are filled in by the model bench before the run.

* bias generator on the array gate level, rail follower closed as in the macro
Vsupply vdd 0 {vdd}
Vgate vgn 0 {gate}
Xbias vdd 0 vgn vbp vbn vbc vxt vs rail rail fanout_bias

* five boosters, as in the macro, each on its own bench loop
* Each loop moves the booster's input until its output reaches the cascode gate level. The loop is
* a unity-gain source, so the booster's own gain sets the input to within its offset over that gain.
Vbase base 0 dc {vx} ac 1
Vlevel level 0 {cascode_gate}
Xboost1 vdd 0 vs x1 b1 vbn vbc vbp 0 vgc fanout_boost
Ex1 x1 base b1 level 1
Xboost2 vdd 0 vs x2 b2 vbn vbc vbp 0 vgc fanout_boost
Ex2 x2 base b2 level 1
Xboost3 vdd 0 vs x3 b3 vbn vbc vbp 0 vgc fanout_boost
Ex3 x3 base b3 level 1
Xboost4 vdd 0 vs x4 b4 vbn vbc vbp 0 vgc fanout_boost
Ex4 x4 base b4 level 1
Xboost5 vdd 0 vs x5 b5 vbn vbc vbp 0 vgc fanout_boost
Ex5 x5 base b5 level 1

* power-down switches on the same nets, enable held high through the resistance of a driver
Ren vdd en 2k
Xpd vdd 0 en vgn vgn b5 b1 b2 b3 b4 vbn vbc vbp rail xk vgc fanout_pd

.control
* Every analysis makes a plot of its own, so the results are kept in the const plot.
setplot const
let output = 0
let input = 0
let gain = 0

op
let switch_leakage = -i(vgate)
let target = v(vxt)
let rail = v(vs)
print switch_leakage target rail

* gain from input to output well below the booster's pole, at output levels around the cascode gate, in mV
foreach shift {level_shifts}
  alter Vlevel dc = {cascode_gate} + $shift/1000
  op
  let const.output = v(b1)
  let const.input = v(x1)
  ac lin 1 {frequency} {frequency}
  let const.gain = mag(v(b1))/mag(v(x1))
  print const.output const.input const.gain
end
.endc
.end
