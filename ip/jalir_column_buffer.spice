* JALIR column buffer: native nfet follower SF2, its gate switched between HOLD and HOLDR, selected onto the column bus

.subckt jalir_column_buffer VDDA VSSA HOLD HOLDR COL VBN SEL RDR SINK

* SF2, native nfet with body at VSSA
* The native bins stop at l=0.9, so the area that keeps its 1/f noise down comes from W.
* At 4/0.9 and 4 uA, COL sits 0.1 to 0.2 V under HOLD at tt and only 20 mV under it at the
* bottom of the range at ff_hot. That is harmless, because the drain is at VDDA and the sink
* still has over 0.4 V.
xsf2 VDDA sf2_gate sf2_source VSSA sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset read: RDR and SEL together, so that an unselected column never moves its gate node
* Every local gate here is at l=0.5. At l=0.15 an off 0.84 um pfet leaks 18 nA at ff and
* 70 C, and the three inverters, whose outputs sit low in the default mode, put 54 nA on
* the power-down current.
xreadnandn1 read_resetb RDR nand_mid VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadnandn2 nand_mid SEL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadnandp1 read_resetb RDR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreadnandp2 read_resetb SEL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xreadinvn read_reset read_resetb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreadinvp read_reset read_resetb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* two-way switch at SF2's gate
* Its on resistance is in series with SF2's gate, and its thermal noise reaches the
* bus over the bus's whole bandwidth. At the sample switch's size (0.42/0.15 and
* 0.84/0.15) it raised the bus term at tt and 70 C from 129 to 143 e. Three times
* that width gives 133 e and adds under 3 fF of junction to SF2's gate node, which
* HOLD and HOLDR share at each change.
xholdn HOLD read_resetb sf2_gate VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xholdp HOLD read_reset sf2_gate VDDA sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xholdrn HOLDR read_reset sf2_gate VSSA sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xholdrp HOLDR read_resetb sf2_gate VDDA sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* select switch from SF2's source to COL, with its local inverter
* Standard devices leave a dead band near 0.85 V at ss and 0 C, where the body effect
* turns both halves off and the drop at 4 uA reached 130 mV. The lvt pair drops 1 to
* 8 mV over the range of COL at every corner. Off, the lvt nfet leaks 0.43 nA at ff and
* 70 C while the sink holds the bus at VSSA between slots, and 2 pA once COL is 0.2 V up.
* The pfet is drawn as two 4 um fingers.
xselinvn selb SEL VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xselinvp selb SEL VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xseln sf2_source SEL COL VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xselp sf2_source selb COL VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bus sink enable, static
* SINK high joins the sink's gates to VBN, SINK low parks them at VSSA and leaves
* VBN unloaded. The pass nfet is wide so that its thermal noise stays far under
* the bias diode's, which the VBN decoupling filters.
xsinkinvn sinkb SINK VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsinkinvp sinkb SINK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsinkpass VBN SINK sink_gate VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkpark sink_gate sinkb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* 4 uA bus sink on COL, four 3/12 stacks that match the VBN diode
xsink1a COL sink_gate sink1a VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink1b sink1a sink_gate sink1b VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink1c sink1b sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2a COL sink_gate sink2a VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2b sink2a sink_gate sink2b VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2c sink2b sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3a COL sink_gate sink3a VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3b sink3a sink_gate sink3b VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3c sink3b sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4a COL sink_gate sink4a VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4b sink4a sink_gate sink4b VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4c sink4b sink_gate VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* row-end dummies of the sink, every terminal on VSSA
xsinkdummy1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkdummy2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VBN decoupling, 1 pF MIM
* The bias diode's noise reaches COL through the 4x sink. Left open, it is the largest
* part of the bus noise.
xdecouple VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends jalir_column_buffer
