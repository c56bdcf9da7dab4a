Length-of-diffusion stress of the drawn mirror fingers, drains at 0.3 V
.param vdd=1.8
.include ../build/layout/fanout_array_fingers.spice

* This bench exists because Magic's extraction carries no SA or SB, so no bench on the extracted
* array sees the kit's length-of-diffusion terms. The layout script writes every mirror finger with
* its drawn SA and SB, and again with both at zero, where the kit's model applies no such term.

* tighten the tolerance, since the figure is a ratio of ratios near 1e-4
.options reltol=1e-7 abstol=1e-15 vntol=1e-9

* common drain level, near the boosters' X target
Vlevel level 0 0.3

* fingers as drawn: MR at 10 uA, its gate servoed until XR sits at the common level
Iref_drawn 0 feed_drawn 10u
Vr_drawn feed_drawn xr_drawn 0
Eservo_drawn vgn_drawn 0 xr_drawn level 1e6
V1_drawn level x1_drawn 0
V2_drawn level x2_drawn 0
V3_drawn level x3_drawn 0
V4_drawn level x4_drawn 0
Xdrawn 0 vgn_drawn xr_drawn x1_drawn x2_drawn x3_drawn x4_drawn fanout_array_fingers_drawn

* the same fingers without SA and SB
Iref_flat 0 feed_flat 10u
Vr_flat feed_flat xr_flat 0
Eservo_flat vgn_flat 0 xr_flat level 1e6
V1_flat level x1_flat 0
V2_flat level x2_flat 0
V3_flat level x3_flat 0
V4_flat level x4_flat 0
Xflat 0 vgn_flat xr_flat x1_flat x2_flat x3_flat x4_flat fanout_array_fingers_flat

.nodeset v(vgn_drawn)=0.6 v(vgn_flat)=0.6

.control
op

* gate voltages, to show the operating point
echo "VGN drawn $&v(vgn_drawn) V, flat $&v(vgn_flat) V, XR drawn $&v(xr_drawn) V, flat $&v(xr_flat) V"

* each output's shift of its ratio to MR
* A vector that is missing leaves shift_pct undefined, so no figure is printed.
let s1 = abs((i(v1_drawn)/i(vr_drawn)) / (i(v1_flat)/i(vr_flat)) - 1)
let s2 = abs((i(v2_drawn)/i(vr_drawn)) / (i(v2_flat)/i(vr_flat)) - 1)
let s3 = abs((i(v3_drawn)/i(vr_drawn)) / (i(v3_flat)/i(vr_flat)) - 1)
let s4 = abs((i(v4_drawn)/i(vr_drawn)) / (i(v4_flat)/i(vr_flat)) - 1)

* worst output
let pair12 = 0.5*(s1 + s2 + abs(s1 - s2))
let pair34 = 0.5*(s3 + s4 + abs(s3 - s4))
let shift_pct = 100*0.5*(pair12 + pair34 + abs(pair12 - pair34)) + 0*v(vgn_drawn) + 0*v(vgn_flat)
print shift_pct
.endc
.end
