Fan-out mismatch samples, mirror units and boosters
* Fields in braces are filled in by the model bench before the run, and the lines between the
* unit markers are repeated once for each unit, numbered from 1.

* draw every device's mismatch
.param MC_MM_SWITCH=1

* mirrors on one gate, every drain at the booster's level, cascodes off
Vgate gate 0 {gate}
Vsupply vdd 0 {vdd}

* bias generator on the same gate, rail follower closed
Xbias vdd 0 gate vbp vbn vbc vxt vs rail rail fanout_bias
Vlevel level 0 {cascode_gate}
Vbase base 0 {vx}

* unit begin
Vr_{unit} r_{unit} 0 {vx}
V1_{unit} d1_{unit} 0 {vx}
V2_{unit} d2_{unit} 0 {vx}
V3_{unit} d3_{unit} 0 {vx}
V4_{unit} d4_{unit} 0 {vx}
Xarray_{unit} 0 gate r_{unit} d1_{unit} d2_{unit} d3_{unit} d4_{unit} r_{unit} d1_{unit} d2_{unit} d3_{unit} d4_{unit} 0 0 0 0 0 fanout_array
Xboost_{unit} vdd 0 vs x_{unit} b_{unit} vbn vbc vbp 0 gate fanout_boost
Ex_{unit} x_{unit} base b_{unit} level 1
* unit end

.control
op
set wr_singlescale
set wr_vecnames
wrdata samples.data {vectors}
.endc
.end
