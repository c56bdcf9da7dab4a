Fan-out power-down cell, supply current with EN low
.param vdd=1.8

* supply and EN held low
Vsupply vdd 0 {vdd}
Ven en 0 0

* lines that the cell clamps, held at their clamped levels
* IN stands at VDD in power-down, where the reference source pushes it once the tie switch opens.
Vtie tie 0 {vdd}
Vvgn vgn 0 0
Vgr gr 0 {vdd}
Vg g 0 0
Vvbn vbn 0 0
Vvbc vbc 0 0
Vvbp vbp 0 {vdd}
Vrg rg 0 0
Vvgc vgc 0 0

Xdut vdd 0 en tie vgn gr g g g g vbn vbc vbp rg xk vgc fanout_pd

.control
op
echo "XK $&v(xk) V"
let leakage_na = -1e9*i(vsupply)
print leakage_na
.endc
.end
