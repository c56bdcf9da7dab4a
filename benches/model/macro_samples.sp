Fan-out macros, each drawing its own mismatch, outputs at 0.9 V
* Fields in braces are filled in by the model bench before the run, and the lines between the
* unit markers are repeated once for each unit, numbered from 1.

* draw every device's mismatch, or none in the nominal run that gives the samples their start
.param MC_MM_SWITCH={mismatch}

* Solve with KLU: with SPARSE the thirty macros need gmin stepping and twice the time.
.options klu

* supply, enable and output level shared by every macro
Vsupply vdd 0 {vdd}
Ren vdd en 2k
Vout held 0 {level}

* unit begin
Xref_{unit} vdd source_{unit} bench_reference
Vin_{unit} source_{unit} in_{unit} 0
Cin_{unit} in_{unit} 0 1p
Xdut_{unit} vdd 0 in_{unit} en out1_{unit} out2_{unit} out3_{unit} out4_{unit} fanout
Vm1_{unit} held out1_{unit} 0
Vm2_{unit} held out2_{unit} 0
Vm3_{unit} held out3_{unit} 0
Vm4_{unit} held out4_{unit} 0
* unit end

* every node's start, the nominal macro's operating point: at ff_cold the thirty macros otherwise
* need source stepping and four times the whole bench's time
{nodesets}

.control
op
set wr_singlescale
set wr_vecnames
wrdata {table} {vectors}
* the nominal run also keeps every node, to start the samples there
{write_nodes}
.endc
.end
