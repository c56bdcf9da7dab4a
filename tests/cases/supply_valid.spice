* Supply-valid stand-in, a switch with hysteresis on VDD

.subckt fanout_pd VDD VSS EN TIE VGN GR G1 G2 G3 G4 VBN VBC VBP RG XK
S1 VDD VOK VDD VSS trip
Rdown VOK VSS 1meg
.model trip sw vt={trip_v} vh={half_hysteresis} ron=1 roff=1e12
.ends
