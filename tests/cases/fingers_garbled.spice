* Finger stand-in with a truncated element line

.subckt fanout_array_fingers_drawn VSS VGN XR X1 X2 X3 X4
GR XR VSS VGN VSS 1e-5
G1 X1 VSS
.ends

.subckt fanout_array_fingers_flat VSS VGN XR X1 X2 X3 X4
GR XR VSS VGN VSS 1e-5
G1 X1 VSS
.ends
