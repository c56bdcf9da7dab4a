Bias fan-out output impedance, AC at 10 Hz over the output range
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable from a kit inverter
Vdrive drive 0 0
Xinv drive 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

Xdut vdd 0 in en out1 out2 out3 out4 fanout

* outputs held by one source that carries the AC test signal
Vout held 0 dc 0.6 ac 1
Vm1 held out1 0
Vm2 held out2 0
Vm3 held out3 0
Vm4 held out4 0

* top of the range as a node, to read it in the control block
Vtop top 0 {vdd-0.3}

.control
op
let stop = v(top)

* running results live in the const plot, which every analysis can reach
setplot const
let points = 9
let least = 1e13
let k = 0
let done = 0
let level = 0.6
setplot op1

while k < points
  let const.level = 0.6 + k*(op1.stop - 0.6)/(points - 1)
  alter vout dc = const.level
  ac lin 1 10 10
  let r1 = 1/mag(i(vm1))
  let r2 = 1/mag(i(vm2))
  let r3 = 1/mag(i(vm3))
  let r4 = 1/mag(i(vm4))
  let pair12 = 0.5*(r1 + r2 - abs(r1 - r2))
  let pair34 = 0.5*(r3 + r4 - abs(r3 - r4))
  let here = 0.5*(pair12 + pair34 - abs(pair12 - pair34))
  echo "output at $&const.level V: $&here Ohm"
  let const.least = 0.5*(least + here - abs(least - here))
  let const.done = done + 1 + 0*here
  let const.k = k + 1
end

* a level whose impedance could not be computed leaves the count short, and no figure is printed
if const.done eq const.points
  let min_mohm = const.least/1e6
  print min_mohm
else
  echo "rout: only $&const.done of $&const.points output levels were measured"
end
.endc
.end
