* JALIR column buffer: native nfet follower SF2 onto the column bus

.subckt jalir_column_buffer VDDA VSSA HOLD COL VBN

* SF2, native nfet with body at VSSA
* The native bins stop at l=0.9, so the area that keeps its 1/f noise down comes from W.
* At 4/0.9 and 4 uA, COL sits 0.1 to 0.2 V under HOLD at tt and only 20 mV under it at the
* bottom of the range at ff_hot. That is harmless, because the drain is at VDDA and the sink
* still has over 0.4 V.
xsf2 VDDA HOLD COL VSSA sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 4 uA sink, four 3/12 stacks that match the VBN diode
xsink1a COL VBN sink1a VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink1b sink1a VBN sink1b VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink1c sink1b VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2a COL VBN sink2a VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2b sink2a VBN sink2b VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2c sink2b VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3a COL VBN sink3a VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3b sink3a VBN sink3b VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3c sink3b VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4a COL VBN sink4a VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4b sink4a VBN sink4b VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4c sink4b VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* row-end dummies of the sink, every terminal on VSSA
xsinkdummy1 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsinkdummy2 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* VBN decoupling, 1 pF MIM
* The bias diode's noise reaches COL through the 4x sink. Left open, it is the largest
* part of the bus noise.
xdecouple VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends jalir_column_buffer
