* JALIR sample-and-hold: pfet follower SF1, signal and reset sample switches, two matched 1 pF hold capacitors

.subckt jalir_sample_hold VDDA VSSA VINT HOLD HOLDR SMP SMPR VBP

* SF1, lvt pfet in its own n-well with body on source
* The standard pfet_01v8 needs about 0.9 V of Vsg at 1 uA, which leaves no headroom
* for HOLD at 1.7 V, so SF1 is an lvt device. 4/1 gives Vsg 0.64 V at ss and 0 C.
xsf1 source VINT VSSA source sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SF1 load, one unit pfet at 1 uA
xload source VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load dummies at the row's ends, every terminal on VDDA, so that the unit sees
* the same neighbours as the other VBP mirrors of the column
xloaddummy1 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloaddummy2 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* signal sample: local inverter for the complement
xinvn smpb SMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp smpb SMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* signal sample switch, small so that its charge injection stays well under 1 mV on C_sh
xswn source SMP HOLD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp source smpb HOLD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* C_sh, 22.2 x 22.2 um MIM, 1 pF
* 1 pF rather than 500 fF halves the kT/C and SF1 noise sampled onto HOLD. The 1 uA
* load still slews it at 1 V/us, well inside the 5 us SMP window.
xcsh HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* reset sample: inverter and switch the same as the signal's
* The difference of the two samples cancels their charge injection and
* SF1's offset only if both sides are copies, so no size here differs.
xinvrn smprb SMPR VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvrp smprb SMPR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswrn source SMPR HOLDR VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswrp source smprb HOLDR VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* C_shr, a copy of C_sh beside it
xcshr HOLDR VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* VBP decoupling, 1 pF MIM
* This filters the bias chain's noise before the load pfet puts it on HOLD.
xdecouple VDDA VBP sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends jalir_sample_hold
