* JALIR model fit: sample-and-hold and column buffer on the 2 pF bus, static levels and ramps
.include header.spice
.include cells.spice
.include bench/include/jalir_reference.spice

* supplies and bias
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
xreference vdda vrefsup 0 ibias jalir_reference
vpd pd_source 0 0
rpd pd_source pd 1k
xbias vdda 0 ibias pd vbn vbp vcasn jalir_bias

* integration node, through 1 kOhm onto C_int
* Six static levels every 20 us, then two ramps at 8 mV/us (1.6 nA on 200 fF) that
* run through their sample, as VINT does in a frame.
vint vint_source 0 pwl(0 0.1 20u 0.1 20.1u 0.22 40u 0.22 40.1u 0.34 60u 0.34 60.1u 0.46
+ 80u 0.46 80.1u 0.58 100u 0.58 100.1u 0.70 120u 0.70 120.1u 0.2 125u 0.2 135u 0.28
+ 140u 0.28 140.1u 0.4 145u 0.4 155u 0.48 160u 0.48)
rint vint_source vint 1k
xcint vint 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* sample phase, 5 us high at the end of each 20 us window, 2 ns edges through 1 kOhm
vsmp smp_source 0 pwl(0 0
+ 10u 0 10.002u {vdd} 15u {vdd} 15.002u 0
+ 30u 0 30.002u {vdd} 35u {vdd} 35.002u 0
+ 50u 0 50.002u {vdd} 55u {vdd} 55.002u 0
+ 70u 0 70.002u {vdd} 75u {vdd} 75.002u 0
+ 90u 0 90.002u {vdd} 95u {vdd} 95.002u 0
+ 110u 0 110.002u {vdd} 115u {vdd} 115.002u 0
+ 130u 0 130.002u {vdd} 135u {vdd} 135.002u 0
+ 150u 0 150.002u {vdd} 155u {vdd} 155.002u 0)
rsmp smp_source smp 1k

* chain and bus
* default mode: selected, sinking, no reset sample or reset read
vsel sel_source 0 {vdd}
rsel sel_source sel 1k
vsink sink_source 0 {vdd}
rsink sink_source sink 1k
vsmpr smpr_source 0 0
rsmpr smpr_source smpr 1k
vrdr rdr_source 0 0
rrdr rdr_source rdr 1k
xsample vdda 0 vint hold holdr smp smpr vbp jalir_sample_hold
xbuffer vdda 0 hold holdr col vbn sel rdr sink jalir_column_buffer
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
save v(vint) v(smp) v(hold) v(col)
tran 10n 165u 0 20n
set wr_singlescale
set wr_vecnames
wrdata readout.dat v(smp) v(vint) v(hold) v(col)
.endc
.end
