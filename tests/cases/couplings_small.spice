* Hand-written extraction of the input stage with known couplings
.subckt jalir_input_stage VDDA VSSA IN G VDETCOM VRST VINT OUT GATE AZ REF RST PD VBP VCASN
X0 OUT AZ G VSSA sky130_fd_pr__nfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X1 G xamp_azb G VSSA sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.25
X2 G IN sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Cw0 RST IN 0.4e-18
Cw1 IN RST 0.8e-18
Cw2 G RST 0.3a
Cw3 AZ G 5.0e-17
Cw4 G xamp_azb 0.07f
Cw5 G VSSA 7f
Cw6 AZ RST 90e-18
Cw7 OUT G 0.15f
Cw8 G OUT 40a
Cw9 OUT AZ 60a
Cw10 VINT IN 0.45f
Cw11 IN OUT 300a
Cw12 GATE IN 2e-16
Cw13 VINT OUT 0.1f
.ends jalir_input_stage
