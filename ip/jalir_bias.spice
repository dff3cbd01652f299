* JALIR bias: VBN, VBP and VCASN from the 1 uA reference, parked in power-down

.subckt jalir_bias VDDA VSSA IBIAS PD VBN VBP VCASN

* local inverter for the power-down complement
* long L keeps its leakage low, and the load is only two gates
xinvp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn pdb PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* series switch that opens IBIAS in power-down
* An nfet is enough because the pin sits near VBN (about 0.75 V). Once it opens,
* the reference mirror pulls the pin up to VDDA and its current falls to this
* device's leakage, so L is kept at 1.
xsw IBIAS pdb VBN VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN diode, 1 uA
* Three 3/4 nfets in series make a 3/12 diode with the unit's W/L and nine times its
* area, which cuts the 1/f noise that every VBN mirror copies. Wider devices alone
* mirror into a unit about 20% low and stacks of unit devices about 15% high. This mix
* stays within 6% of a unit diode over the corners. The SF2 sink uses the same stack.
xdn1 VBN VBN dn1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn2 dn1 VBN dn2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn3 dn2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VBP diode, fed by a 1 uA sink built like the VBN diode
xmn1 VBP VBN mn1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 mn1 VBN mn2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn3 mn2 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdp VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCASN branch, about 0.5 uA
* Two unit pfets in series halve the unit current. Four unit nfets in series form
* one diode of L = 16, which at 0.5 uA sits about 0.1 V above VBN and tracks the
* cascode's threshold across corners.
xcp1 vcp VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp2 VCASN VBP vcp VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd1 VCASN VCASN vc1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd2 vc1 VCASN vc2 VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd3 vc2 VCASN vc3 VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcd4 vc3 VCASN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* row-end dummies of the 3/12 stacks (one row each) and of the unit pfets, every terminal on a rail
xvbndummy1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xvbndummy2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkdummy1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkdummy2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xunitdummy1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitdummy2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xpkn VBN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkc VCASN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpkp VBP pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends jalir_bias
