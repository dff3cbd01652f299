* JALIR column buffer: native nfet follower SF2 onto the column bus

.subckt jalir_column_buffer VDDA VSSA HOLD COL VBN

* SF2, native nfet with body at VSSA
* The native bins stop at l=0.9, so the area that keeps its 1/f noise down comes from W.
* At 4/0.9 and 4 uA, COL sits 0.1 to 0.2 V under HOLD at tt and only 20 mV under it at the
* bottom of the range at ff_hot. That is harmless, because the drain is at VDDA and the sink
* still has over 0.4 V.
xsf2 VDDA HOLD COL VSSA sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 4 uA sink, four unit nfets
xsink1 COL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 COL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink3 COL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink4 COL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN decoupling, 1 pF MIM
* The bias diode's noise reaches COL through the 4x sink. Left open, it is the largest
* part of the bus noise.
xdecouple VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends jalir_column_buffer
