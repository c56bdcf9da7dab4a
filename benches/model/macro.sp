Fan-out macro with its outputs held at the levels set by the bench
* Fields in braces are filled in by the model bench before the run.

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable held high through the resistance of a driver
Ren vdd en 2k

Xdut vdd 0 in en out1 out2 out3 out4 fanout

* outputs held by one source, which carries the AC test signal
Vout held 0 dc 0.9 ac 1
Vm1 held out1 0
Vm2 held out2 0
Vm3 held out3 0
Vm4 held out4 0

.control
* Every analysis makes a plot of its own, so the results are kept in the const plot.
setplot const
let level = 0
let input_current = 0
let input_voltage = 0
let output1 = 0
let output2 = 0
let output3 = 0
let output4 = 0
let rout_level = 0
let rout1 = 0
let rout2 = 0
let rout3 = 0
let rout4 = 0

* currents at each output level
foreach value {levels}
  alter Vout dc = $value
  op
  let const.level = v(held)
  let const.input_current = i(vin)
  let const.input_voltage = v(in)
  let const.output1 = i(vm1)
  let const.output2 = i(vm2)
  let const.output3 = i(vm3)
  let const.output4 = i(vm4)
  print const.level const.input_current const.input_voltage const.output1 const.output2 const.output3 const.output4
end

* output resistance well below every loop's pole, at the ends of the range
foreach value {ends}
  alter Vout dc = $value
  ac lin 1 {frequency} {frequency}
  let const.rout_level = $value
  let const.rout1 = 1/mag(i(vm1))
  let const.rout2 = 1/mag(i(vm2))
  let const.rout3 = 1/mag(i(vm3))
  let const.rout4 = 1/mag(i(vm4))
  print const.rout_level const.rout1 const.rout2 const.rout3 const.rout4
end
.endc
.end
