* JALIR sample-and-hold transfer from VINT to HOLD over the full-scale range
.include ip/jalir_sample_hold.spice
.include ip/jalir_column_buffer.spice
.include ip/jalir_bias.spice
.include bench/include/jalir_reference.spice

* One column's readout at one level, with its own reference, bias, integration
* node and bus. The photocurrent charges C_int (the input stage's 9.85 um MIM)
* from VRST once the kit nfet reset switch opens. The first frame runs at iprev,
* so that every sample starts from a held level at the other end of the range.
.subckt level VDDA VREFSUP VSS VRST_SOURCE PD_SOURCE RST_SOURCE SMP_SOURCE HIGH_SOURCE LOW_SOURCE VINT HOLD iph=0 iprev=0

* reference and bias
xreference VDDA VREFSUP VSS ibias jalir_reference
rpd PD_SOURCE pd 1k
xbias VDDA VSS ibias pd vbn vbp vcasn jalir_bias

* integration node
iphoto VSS VINT pwl(0 {iprev} 100u {iprev} 100.001u {iph})
xcint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
rvrst VRST_SOURCE vrst 1k
rrst RST_SOURCE rst 1k
xreset VINT rst vrst VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sample-and-hold, column buffer and bus, in the default mode
rsmp SMP_SOURCE smp 1k
rsmpr LOW_SOURCE smpr 1k
rrdr LOW_SOURCE rdr 1k
rsel HIGH_SOURCE sel 1k
rsink HIGH_SOURCE sink 1k
xsample VDDA VSS VINT HOLD holdr smp smpr vbp jalir_sample_hold
xbuffer VDDA VSS HOLD holdr col vbn sel rdr sink jalir_column_buffer
xbus col VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends level

* supplies
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
vvrst vrst 0 0.1
vpd pd 0 0
vhigh high 0 {vdd}
vlow low 0 0

* Two frames on the product's timing, 2 ns edges: RST falls at 10 us and 110 us,
* SMP is high for the last 5 us of each 80 us integration, and RST rises 1 us
* after SMP falls. HOLD is read 9 us after the second fall of SMP, at 199 us.
vrst rst 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 91u 0 91.002u {vdd} 110u {vdd} 110.002u 0
+ 191u 0 191.002u {vdd})
vsmp smp 0 pwl(0 0 85u 0 85.002u {vdd} 90u {vdd} 90.002u 0 185u 0 185.002u {vdd} 190u {vdd} 190.002u 0)

* Nine levels 0.25 nA apart. The top one, 2 nA, is over the 1.6 nA full scale,
* so that VINT passes 0.74 V even with the high-capacitance corner's C_int.
x0 vdda vrefsup 0 vrst pd rst smp high low vint_0 hold_0 level iph=0n iprev=2n
x1 vdda vrefsup 0 vrst pd rst smp high low vint_1 hold_1 level iph=0.25n iprev=1.75n
x2 vdda vrefsup 0 vrst pd rst smp high low vint_2 hold_2 level iph=0.5n iprev=1.5n
x3 vdda vrefsup 0 vrst pd rst smp high low vint_3 hold_3 level iph=0.75n iprev=1.25n
x4 vdda vrefsup 0 vrst pd rst smp high low vint_4 hold_4 level iph=1n iprev=1n
x5 vdda vrefsup 0 vrst pd rst smp high low vint_5 hold_5 level iph=1.25n iprev=0.75n
x6 vdda vrefsup 0 vrst pd rst smp high low vint_6 hold_6 level iph=1.5n iprev=0.5n
x7 vdda vrefsup 0 vrst pd rst smp high low vint_7 hold_7 level iph=1.75n iprev=0.25n
x8 vdda vrefsup 0 vrst pd rst smp high low vint_8 hold_8 level iph=2n iprev=0n

.control
save v(smp) v(vint_0) v(vint_1) v(vint_2) v(vint_3) v(vint_4) v(vint_5) v(vint_6) v(vint_7) v(vint_8)
+ v(hold_0) v(hold_1) v(hold_2) v(hold_3) v(hold_4) v(hold_5) v(hold_6) v(hold_7) v(hold_8)
tran 20n 200u 0 50n
set wr_singlescale
set wr_vecnames
wrdata sample_hold.dat v(smp) v(vint_0) v(vint_1) v(vint_2) v(vint_3) v(vint_4) v(vint_5) v(vint_6) v(vint_7) v(vint_8)
+ v(hold_0) v(hold_1) v(hold_2) v(hold_3) v(hold_4) v(hold_5) v(hold_6) v(hold_7) v(hold_8)
.endc
.end
