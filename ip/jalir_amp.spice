* JALIR auto-zeroed amplifier

.subckt jalir_amp VDDA VSSA IN G OUT AZ PD VBP VCASN

* local inverters for the AZ and PD complements
xazinvp azb AZ VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xazinvn azb AZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdinvp pdb PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdinvn pdb PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* input device, weak inversion at 3 uA for the most gm per current; trip point about 0.55 V at tt
* 16/1 rather than 8/0.5 gives four times the area at the same W/L, because its 1/f noise
* leads the read noise. The longer channel lowers the trip point by about 30 mV.
xin x G VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode, keeps the Miller capacitance off G so that k stays near 0.86
xcas OUT VCASN x VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load, 3 uA as three unit mirrors of VBP
xload1 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* auto-zero switch and dummy
* The dummy holds more channel than half the switch, so G ends high when AZ opens
* and IN settles about 1 mV below VDETCOM at tt. That forward offset sends about
* 1 pA from R0 through a dark column's injection device, so the dark column repays
* every charge that reaches IN during integration as a lit one does, and the
* efficiency's subtraction cancels it. l = 0.42 keeps the offset plus three sigma
* under 2 mV at ff_hot, where the offset is largest.
* The switch's two halves and the dummy share one diffusion, OUT | AZ | G | AZB | G | AZ | OUT,
* so G has two stripes, each split here between a half and the dummy. G's junction
* leakage, which C_az passes on to IN, is what costs efficiency when hot.
xaz OUT AZ G VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.84 ps=1.42
xazdummy G azb G VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 ad=0.06 as=0.06 pd=0.71 ps=0.71

* hold capacitor C_az, 500 fF, bottom plate on IN
xcaz G IN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* feedforward capacitor, 2.6 fF, the smallest MIM
* It gives the loop a zero near the injection device's gm over C_ff, which holds the
* phase margin at 1.6 nA even though the unit-mirror load sets the gain near 1300.
* Keep it small: the loop multiplies it onto IN, so a dark column's injection current
* decays only as n V_T C_ff / t after REF opens, and the lit frame repays that tail.
xcff OUT IN sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* power-down clamp, turns the injection device off
xclamp OUT pdb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends jalir_amp
