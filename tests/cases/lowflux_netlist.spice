* jalir_input_stage cut down to a few devices and wiring capacitors of known value
.subckt jalir_input_stage VDDA VSSA IN G VDETCOM VRST VINT OUT GATE AZ REF RST PD VBP VCASN
X0 G xamp_azb G VSSA sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.2436 ps=2.84 w=0.42 l=0.4
X1 OUT AZ G VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.15
X2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=2.5 ps=23.7 w=1 l=4
X3 VINT GATE IN IN sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
Cw0 IN RST 1.6e-18
Cw1 IN VINT 6.8e-16
Cw2 OUT IN 4.0e-16
Cw3 GATE IN 3.2e-16
Cw4 G OUT 2.9e-16
Cw5 RST VINT 5.0e-17
Cw6 AZ VSSA 3.2e-15
.ends jalir_input_stage
