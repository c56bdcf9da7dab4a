* Finger stand-in with known ratios

* sink each branch's current in proportion to VGN, as drawn
.subckt fanout_array_fingers_drawn VSS VGN XR X1 X2 X3 X4
GR XR VSS VGN VSS {unit_s*drawn_r}
G1 X1 VSS VGN VSS {unit_s*drawn1}
G2 X2 VSS VGN VSS {unit_s*drawn2}
G3 X3 VSS VGN VSS {unit_s*drawn3}
G4 X4 VSS VGN VSS {unit_s*drawn4}
.ends

* the same branches without stress
.subckt fanout_array_fingers_flat VSS VGN XR X1 X2 X3 X4
GR XR VSS VGN VSS {unit_s*flat_r}
G1 X1 VSS VGN VSS {unit_s*flat1}
G2 X2 VSS VGN VSS {unit_s*flat2}
G3 X3 VSS VGN VSS {unit_s*flat3}
G4 X4 VSS VGN VSS {unit_s*flat4}
.ends
