* JALIR column buffer: transfer from a sampled HOLD to COL on the 2 pF bus, seven levels
.include ../ip/jalir_bias.spice
.include ../ip/jalir_sample_hold.spice
.include include/jalir_reference.spice

* HOLD range, set below from SF1 at this corner
.param hold_low = 0.6
.param hold_high = 1.35
.param hold_step = {(hold_high - hold_low) / 6}

* hold capacitor charged as the sample-and-hold charges it: local inverter,
* transmission gate and a 22.2 x 22.2 um MIM
.subckt held_level VDDA VSSA SOURCE HOLD SMP
xinvn smpb SMP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp smpb SMP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xswn SOURCE SMP HOLD VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xswp SOURCE smpb HOLD VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhold HOLD VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends held_level

* one column: its own reference and bias, the block in the default mode and the bus
.subckt buffer_column VDDA VREFSUP VSSA PD HIGH LOW HOLD HOLDR COL
xreference VDDA VREFSUP VSSA ibias jalir_reference
xbias VDDA VSSA ibias PD vbn vbp vcasn jalir_bias
rsel HIGH sel 1k
rsink HIGH sink 1k
rrdr LOW rdr 1k
xbuffer VDDA VSSA HOLD HOLDR COL vbn sel rdr sink jalir_column_buffer
xbus COL VSSA sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends buffer_column

* supplies
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
vpd pd_source 0 0
rpd pd_source pd 1k
vhigh high 0 {vdd}
vlow low 0 0

* sample phase: tracking from the start, opened at 5 us with a 2 ns edge
vsmp smp_source 0 pwl(0 {vdd} 5u {vdd} 5.002u 0)
rsmp smp_source smp 1k

* SF1 at this corner: the sample-and-hold tracking VINT at 0.1 and 0.74 V
vint_low vint_low_source 0 0.1
rint_low vint_low_source vint_low 1k
vint_high vint_high_source 0 0.74
rint_high vint_high_source vint_high 1k
vtrack track_source 0 {vdd}
rtrack track_source track 1k
rtrack_off low track_off 1k
xsf1_low vdda 0 vint_low sf1_low sf1_low_reset track track_off sf1_vbp jalir_sample_hold
xsf1_high vdda 0 vint_high sf1_high sf1_high_reset track track_off sf1_vbp jalir_sample_hold
xsf1_reference vdda vrefsup 0 sf1_ibias jalir_reference
xsf1_bias vdda 0 sf1_ibias pd sf1_vbn sf1_vbp sf1_vcasn jalir_bias

* seven levels, each through 1 kOhm
vlevel1 level1_source 0 {hold_low}
vlevel2 level2_source 0 {hold_low + hold_step}
vlevel3 level3_source 0 {hold_low + 2 * hold_step}
vlevel4 level4_source 0 {hold_low + 3 * hold_step}
vlevel5 level5_source 0 {hold_low + 4 * hold_step}
vlevel6 level6_source 0 {hold_low + 5 * hold_step}
vlevel7 level7_source 0 {hold_high}
rlevel1 level1_source level1 1k
rlevel2 level2_source level2 1k
rlevel3 level3_source level3 1k
rlevel4 level4_source level4 1k
rlevel5 level5_source level5 1k
rlevel6 level6_source level6 1k
rlevel7 level7_source level7 1k

* HOLD and HOLDR of each column sampled from one level
xheld1 vdda 0 level1 hold_1 smp held_level
xheldr1 vdda 0 level1 holdr_1 smp held_level
xheld2 vdda 0 level2 hold_2 smp held_level
xheldr2 vdda 0 level2 holdr_2 smp held_level
xheld3 vdda 0 level3 hold_3 smp held_level
xheldr3 vdda 0 level3 holdr_3 smp held_level
xheld4 vdda 0 level4 hold_4 smp held_level
xheldr4 vdda 0 level4 holdr_4 smp held_level
xheld5 vdda 0 level5 hold_5 smp held_level
xheldr5 vdda 0 level5 holdr_5 smp held_level
xheld6 vdda 0 level6 hold_6 smp held_level
xheldr6 vdda 0 level6 holdr_6 smp held_level
xheld7 vdda 0 level7 hold_7 smp held_level
xheldr7 vdda 0 level7 holdr_7 smp held_level

xcolumn1 vdda vrefsup 0 pd high low hold_1 holdr_1 col_1 buffer_column
xcolumn2 vdda vrefsup 0 pd high low hold_2 holdr_2 col_2 buffer_column
xcolumn3 vdda vrefsup 0 pd high low hold_3 holdr_3 col_3 buffer_column
xcolumn4 vdda vrefsup 0 pd high low hold_4 holdr_4 col_4 buffer_column
xcolumn5 vdda vrefsup 0 pd high low hold_5 holdr_5 col_5 buffer_column
xcolumn6 vdda vrefsup 0 pd high low hold_6 holdr_6 col_6 buffer_column
xcolumn7 vdda vrefsup 0 pd high low hold_7 holdr_7 col_7 buffer_column

.control
* HOLD's range from SF1 at this corner, then the run with those levels
op
let sf1_low = v(sf1_low)
let sf1_high = v(sf1_high)
echo "hold_low_v = $&sf1_low"
echo "hold_high_v = $&sf1_high"
alterparam hold_low = $&sf1_low
alterparam hold_high = $&sf1_high
reset

save v(smp) v(hold_1) v(hold_2) v(hold_3) v(hold_4) v(hold_5) v(hold_6) v(hold_7) v(col_1) v(col_2) v(col_3) v(col_4) v(col_5) v(col_6) v(col_7)
tran 2n 15u 0 20n
set wr_singlescale
set wr_vecnames
wrdata column_buffer.dat v(smp) v(hold_1) v(hold_2) v(hold_3) v(hold_4) v(hold_5) v(hold_6) v(hold_7) v(col_1) v(col_2) v(col_3) v(col_4) v(col_5) v(col_6) v(col_7)
.endc
.end
