* JALIR injection device, integration capacitor, reset and reference switch

.subckt jalir_injector VDDA VSSA IN GATE VINT VDETCOM VRST REF RST

* local inverter for the REF complement
xrefinvp refb REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrefinvn refb REF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* injection device
* Its n-well is tied to IN (own well), so there is no body effect and GATE sits
* near the amplifier trip point.
* W = 1 and L = 0.35 keep the gate's capacitance to its channel and well small.
* Both are IN, so that capacitance adds to C_ff in a dark column's settling tail,
* and halving W from 2 gave 2 to 3 points at 5 pA on the extraction.
xinj VINT GATE IN IN sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integration capacitor C_int, 200 fF
xcint VINT VSSA sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* reset switch, L = 0.5 for leakage under 0.2 pA at ff and 70 C
xrst VINT RST VRST VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference switch
xrefn IN REF VDETCOM VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrefp IN refb VDETCOM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends jalir_injector
