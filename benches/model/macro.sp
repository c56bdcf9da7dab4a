Fan-out macro with its outputs at 0.9 V
* Fields in braces are filled in by the model bench before the run.

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable held high through the resistance of a driver
Ren vdd en 2k

Xdut vdd 0 in en out1 out2 out3 out4 fanout

* outputs held at 0.9 V
Vout held 0 0.9
Vm1 held out1 0
Vm2 held out2 0
Vm3 held out3 0
Vm4 held out4 0

.control
op
let input_current = i(vin)
let input_voltage = v(in)
let output1 = i(vm1)
let output2 = i(vm2)
let output3 = i(vm3)
let output4 = i(vm4)
print input_current input_voltage output1 output2 output3 output4
.endc
.end
