Bias fan-out loop gains, each loop opened by double injection at its port pair
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8
.param en_level=1

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source ly_in 0
Cin ly_in 0 1p

* enable from a kit inverter
Vdrive drive 0 0
* The driver's own supply sets the high level of EN, as a fraction of VDD.
Ven_supply en_supply 0 {en_level*vdd}
Xinv drive 0 0 en_supply en_supply en sky130_fd_sc_hd__inv_1

* core with its port pairs split, driver side ly_NAME and load side lx_NAME
Xdut vdd 0 ly_in lx_in en out1 out2 out3 out4
+ ly_br ly_b1 ly_b2 ly_b3 ly_b4 lx_br lx_b1 lx_b2 lx_b3 lx_b4 ly_rail lx_rail rail fanout_core

* injection sources, zero at DC so every loop stays closed for the operating point
Vz_br lx_br ly_br dc 0 ac 0
Iz_br 0 lx_br dc 0 ac 0
Vz_b1 lx_b1 ly_b1 dc 0 ac 0
Iz_b1 0 lx_b1 dc 0 ac 0
Vz_b2 lx_b2 ly_b2 dc 0 ac 0
Iz_b2 0 lx_b2 dc 0 ac 0
Vz_b3 lx_b3 ly_b3 dc 0 ac 0
Iz_b3 0 lx_b3 dc 0 ac 0
Vz_b4 lx_b4 ly_b4 dc 0 ac 0
Iz_b4 0 lx_b4 dc 0 ac 0
Vz_in lx_in ly_in dc 0 ac 0
Iz_in 0 lx_in dc 0 ac 0
Vz_rail lx_rail ly_rail dc 0 ac 0
Iz_rail 0 lx_rail dc 0 ac 0

* test current into the source rail, for its impedance with every loop closed
Itest 0 rail dc 0 ac 0

* next stages
Xload1 vdd load1 bench_load
Xload2 vdd load2 bench_load
Xload3 vdd load3 bench_load
Xload4 vdd load4 bench_load
Vm1 load1 out1 0
Vm2 load2 out2 0
Vm3 load3 out3 0
Vm4 load4 out4 0

* replica of booster 1's input device, for 1/gm against the rail impedance
* The drawn booster renames its devices, so gm comes from a copy on the same nodes, which loads none of them.
Ecopy_f1 r_f1 0 xdut.xboost1.f 0 1
Ecopy_x1 r_x1 0 xdut.x1 0 1
Ecopy_vs r_vs 0 rail 0 1
Xrep_mi r_f1 r_x1 r_vs r_vs sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
op

* write curves with one scale column and a header
set wr_singlescale
set wr_vecnames

* margins live in the const plot, which every analysis can reach
setplot const
foreach name br b1 b2 b3 b4 in rail
  let pm_{$name} = 0
end
let done = 0
setplot op1

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), from a voltage and a current injection
foreach name br b1 b2 b3 b4 in rail
  alter @vz_{$name}[acmag] = 1
  ac dec 20 100 1g
  set voltage = $curplot
  alter @vz_{$name}[acmag] = 0
  alter @iz_{$name}[acmag] = 1
  ac dec 20 100 1g
  alter @iz_{$name}[acmag] = 0
  let tv = -{$voltage}.ly_{$name}/{$voltage}.lx_{$name}
  let ti = i(vz_{$name})/(1 - i(vz_{$name}))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopmag = mag(loop)
  let phase = 180/pi*cph(loop)
  meas ac crossover when loopmag=1 fall=1
  meas ac lag find phase when loopmag=1 fall=1
  let margin = 180 + lag
  let lowgain = loopmag[0]
  echo "loop $name: gain at 100 Hz $&lowgain, crossover $&crossover Hz, margin $&margin deg"
  let const.pm_{$name} = margin
  let const.done = const.done + 1 + 0*margin

  * write output 1's booster loop and the input loop for the datasheet
  * The names are compared with strcmp because ngspice reads a bare name in an if as a vector.
  let loop_db = db(loop)
  strcmp booster1 $name b1
  strcmp input $name in
  if $booster1 = 0 or $input = 0
    wrdata loop_{$name}.dat loop_db phase
  end
end

let pair = 0.5*(const.pm_br + const.pm_b1 - abs(const.pm_br - const.pm_b1))
let pair = 0.5*(pair + const.pm_b2 - abs(pair - const.pm_b2))
let pair = 0.5*(pair + const.pm_b3 - abs(pair - const.pm_b3))
let booster_pm_deg = 0.5*(pair + const.pm_b4 - abs(pair - const.pm_b4))
let input_pm_deg = const.pm_in
let rail_pm_deg = const.pm_rail

* a loop that never crossed unity gain leaves the count short, and no margin is printed
if const.done eq 7
  print booster_pm_deg input_pm_deg rail_pm_deg
else
  echo "loop: only $&const.done of 7 loops crossed unity gain"
end

* rail impedance against 1/gm of one booster input
alter @itest[acmag] = 1
ac dec 20 100 1g
meas ac rail_ohm_1khz find vm(rail) at=1e3
meas ac rail_ohm_1mhz find vm(rail) at=1e6
let input_ohm = 1/@m.xrep_mi.msky130_fd_pr__pfet_01v8_lvt[gm]
print rail_ohm_1khz rail_ohm_1mhz input_ohm
.endc
.end
