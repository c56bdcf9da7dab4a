* Loop stand-in with two-pole amplifiers

* one loop, sensed at the load port and driven back through rout
.subckt loop_stage D L VSS gain=100 tau1=1u tau2=1n rout=10k rload=10k
Rload L VSS {rload}
Esense N1 VSS L VSS -1
R1 N1 P1 1k
C1 P1 VSS {tau1/1000}
Ebuffer N2 VSS P1 VSS 1
R2 N2 P2 1k
C2 P2 VSS {tau2/1000}
Egain N3 VSS P2 VSS {gain}
Rout N3 D {rout}
.ends

* booster 1's input and fold nodes at fixed levels, for the bench's replica of its input device
.subckt input_nodes VDD VSS X
Rx VDD X 1meg
Rxs X VSS 200k
Rf VDD F 1meg
Rfs F VSS 300k
.ends

.subckt fanout_core VDD VSS DR TIE EN OUT1 OUT2 OUT3 OUT4 BR B1 B2 B3 B4 GR G1 G2 G3 G4 RA RG VS

* booster loops
XloopR BR GR VSS loop_stage gain={gain_br} tau1={tau1_br} tau2={tau2_br} rout={rout_br} rload={rload_br}
Xloop1 B1 G1 VSS loop_stage gain={gain_b1} tau1={tau1_b1} tau2={tau2_b1} rout={rout_b1} rload={rload_b1}
Xloop2 B2 G2 VSS loop_stage gain={gain_b2} tau1={tau1_b2} tau2={tau2_b2} rout={rout_b2} rload={rload_b2}
Xloop3 B3 G3 VSS loop_stage gain={gain_b3} tau1={tau1_b3} tau2={tau2_b3} rout={rout_b3} rload={rload_b3}
Xloop4 B4 G4 VSS loop_stage gain={gain_b4} tau1={tau1_b4} tau2={tau2_b4} rout={rout_b4} rload={rload_b4}

* input and rail loops
Xinput DR TIE VSS loop_stage gain={gain_in} tau1={tau1_in} tau2={tau2_in} rout={rout_in} rload={rload_in}
Xrail RA RG VSS loop_stage gain={gain_rail} tau1={tau1_rail} tau2={tau2_rail} rout={rout_rail} rload={rload_rail}

* outputs, enable and source rail
Rout1 OUT1 VSS 100k
Rout2 OUT2 VSS 100k
Rout3 OUT3 VSS 100k
Rout4 OUT4 VSS 100k
Ren EN VSS 1meg
Rvs VS VSS 10k
Xboost1 VDD VSS X1 input_nodes
.ends
