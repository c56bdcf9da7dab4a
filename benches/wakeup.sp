Bias fan-out wake-up from the enable edge, 2 pF and a PMOS diode on each output
.include ../spice/fanout.spice
.include fixture.spice
.param vdd=1.8
.param en_level=1
* 1 ns: at 2 ns the ring after the aid's share reads up to 13 % short in time_us at ff_hot,
* against 1 % between 1 ns and 0.5 ns
.param tstep=1n

* supply and reference
Vsupply vdd 0 {vdd}
Xref vdd source bench_reference
Vin source in 0
Cin in 0 1p

* enable from a kit inverter, rising at 1 us
Vdrive drive 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
* The driver's own supply sets the high level of EN, as a fraction of VDD.
Ven_supply en_supply 0 {en_level*vdd}
Xinv drive 0 0 en_supply en_supply en sky130_fd_sc_hd__inv_1

Xdut vdd 0 in en out1 out2 out3 out4 fanout

* next stages
Xload1 vdd load1 bench_load
Xload2 vdd load2 bench_load
Xload3 vdd load3 bench_load
Xload4 vdd load4 bench_load
Vm1 load1 out1 0
Vm2 load2 out2 0
Vm3 load3 out3 0
Vm4 load4 out4 0

* half supply as a node, to read it in the control block
Vhalf half 0 {vdd/2}

* gear integration, because the trapezoidal rule rings on the 1 % band
.options method=gear
.tran {tstep} 11.5u

.control
run

* write the curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat v(en) i(vm1) i(vm2) i(vm3) i(vm4) v(xdut.vs)

let threshold = v(half)[0]
meas tran edge when v(en)=$&threshold rise=1

* settled values over the last 0.5 us, 10 us after the edge
meas tran final1 avg i(vm1) from=11u to=11.5u
meas tran final2 avg i(vm2) from=11u to=11.5u
meas tran final3 avg i(vm3) from=11u to=11.5u
meas tran final4 avg i(vm4) from=11u to=11.5u

* last time each output is 1% away from its final value
let away1 = abs(i(vm1)/final1 - 1)
let away2 = abs(i(vm2)/final2 - 1)
let away3 = abs(i(vm3)/final3 - 1)
let away4 = abs(i(vm4)/final4 - 1)
meas tran last1 when away1=0.01 cross=last
meas tran last2 when away2=0.01 cross=last
meas tran last3 when away3=0.01 cross=last
meas tran last4 when away4=0.01 cross=last
let pair12 = 0.5*(last1 + last2 + abs(last1 - last2))
let pair34 = 0.5*(last3 + last4 + abs(last3 - last4))
let time_us = 1e6*(0.5*(pair12 + pair34 + abs(pair12 - pair34)) - edge)

* overshoot and the pin voltage once the tie has closed
let peak12 = 0.5*(vecmax(i(vm1)) + vecmax(i(vm2)) + abs(vecmax(i(vm1)) - vecmax(i(vm2))))
let peak34 = 0.5*(vecmax(i(vm3)) + vecmax(i(vm4)) + abs(vecmax(i(vm3)) - vecmax(i(vm4))))
let peak_out_ua = 1e6*0.5*(peak12 + peak34 + abs(peak12 - peak34))
meas tran peak_in_v max v(in) from=1.05u to=11.5u

* mirror gate while the charge aid shares, against its final value
* The aid shares within 0.2 us of the edge, and the outputs start well after 0.3 us.
meas tran gate_final avg v(xdut.xcore.vgn) from=11u to=11.5u
let share_end = edge + 0.3u
meas tran gate_shared max v(xdut.xcore.vgn) from=$&edge to=$&share_end
let aid_margin_mv = 1e3*(gate_final - gate_shared)

* source rail over the whole run, power-down included
meas tran vs_least min v(xdut.vs)
let vs_over = v(xdut.vs) - v(vdd)
meas tran vs_most max vs_over
let vs_min_mv = 1e3*vs_least
let vs_over_vdd_mv = 1e3*vs_most
print time_us peak_out_ua peak_in_v vs_min_mv vs_over_vdd_mv aid_margin_mv final1
.endc
.end
