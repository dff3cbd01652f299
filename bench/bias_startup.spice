* JALIR bias start-up from power-down into one column's bias loads
.include ip/jalir_bias.spice
.include bench/include/jalir_reference.spice

* supplies and reference
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
xreference vdda vrefsup 0 ibias_ref jalir_reference
vibias ibias_ref ibias 0

* PD through 1 kOhm with 2 ns edges, parked for 20 us and released
vpd pd_source 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rpd pd_source pd 1k

xbias vdda 0 ibias pd vbn vbp vcasn jalir_bias

* VBP: the amplifier's three unit loads, SF1's unit load and the VBP decoupling plate
xload1 out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2 out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3 out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf1load sf1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdecouple_vbp vdda vbp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vout out 0 0.6
vsf1 sf1 0 1.0

* VCASN: the amplifier's cascode, two fingers of 2/0.5
xcas1 out vcasn x 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas2 out vcasn x 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vx x 0 0.2

* VBN: SF2's four 3/12 sink stacks and the VBN decoupling plate
xsink1a col vbn sink1a 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink1b sink1a vbn sink1b 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink1c sink1b vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2a col vbn sink2a 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2b sink2a vbn sink2b 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink2c sink2b vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3a col vbn sink3a 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3b sink3a vbn sink3b 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink3c sink3b vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4a col vbn sink4a 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4b sink4a vbn sink4b 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink4c sink4b vbn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdecouple_vbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vcol col 0 0.6

* The run goes on 200 us past PD's fall, so that its end gives the settled levels.
.control
save v(pd) v(vbn) v(vbp) v(vcasn) i(vibias)
tran 10n 220u 0 50n
meas tran ibias_end avg i(vibias) from=200u to=220u
let ibias_ua = ibias_end * 1e6
echo "ibias_ua = $&ibias_ua"
set wr_singlescale
set wr_vecnames
wrdata bias_startup.dat v(pd) v(vbn) v(vbp) v(vcasn)
.endc
.end
