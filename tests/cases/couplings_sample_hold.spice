* Hand-written extraction of the sample-and-hold with known couplings
.subckt jalir_sample_hold VDDA VSSA VINT HOLD HOLDR SMP SMPR VBP
X0 VSSA VINT source source sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 smpb SMP VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 source smpb HOLD VDDA sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X6 HOLD SMP source VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 HOLD VSSA sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X8 smprb SMPR VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 source smprb HOLDR VDDA sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X10 HOLDR SMPR source VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X11 HOLDR VSSA sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
Cw0 HOLD SMP 6.0e-17
Cw1 SMP HOLD 30a
Cw2 smpb HOLD 0.07f
Cw3 HOLD VINT 1.5e-18
Cw4 HOLD VSSA 47f
Cw5 SMP smpb 0.16f
Cw6 VINT source 0.67f
Cw7 HOLDR SMPR 4.0e-17
Cw8 SMPR HOLDR 20a
Cw9 smprb HOLDR 0.11f
Cw10 HOLD HOLDR 3a
Cw11 SMPR HOLD 0.5a
.ends jalir_sample_hold
