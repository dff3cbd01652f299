* JALIR readout chain: VINT through SF1, the sample-and-hold and SF2 onto the 2 pF bus
.include ip/jalir_sample_hold.spice
.include ip/jalir_column_buffer.spice
.include ip/jalir_bias.spice
.include bench/include/jalir_reference.spice

* supplies and bias
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
xreference vdda vrefsup 0 ibias jalir_reference
vpd pd_source 0 0
rpd pd_source pd 1k
xbias vdda 0 ibias pd vbn vbp vcasn jalir_bias

* integration node
* A source through 1 kOhm stands in for the input stage, with C_int (9.85 x 9.85 um MIM) as its load.
* Two frames: sample at 0.1 V, ramp to 0.74 V and sample, reset to 0.1 V and sample again.
vint vint_source 0 pwl(0 0.1 20u 0.1 100u 0.74 110u 0.74 110.2u 0.1) ac 1
rint vint_source vint 1k
xcint vint 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* sample phase, 2 ns edges through 1 kOhm; high at 0 so that the sweep tracks
vsmp smp_source 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 95u 0 95.002u {vdd} 100u {vdd} 100.002u 0
+ 115u 0 115.002u {vdd} 120u {vdd} 120.002u 0)
rsmp smp_source smp 1k

* chain and bus, with the S/H input current read through vinput
* Each follower has its own supply source, so that its current can be read.
vinput vint vint_sample 0
vdda_sample vdda_sample 0 {vdd}
vdda_buffer vdda_buffer 0 {vdd}
* default mode: selected, sinking, no reset sample or reset read
vsel sel_source 0 {vdd}
rsel sel_source sel 1k
vsink sink_source 0 {vdd}
rsink sink_source sink 1k
vsmpr smpr_source 0 0
rsmpr smpr_source smpr 1k
vrdr rdr_source 0 0
rrdr rdr_source rdr 1k
xsample vdda_sample 0 vint_sample hold holdr smp smpr vbp jalir_sample_hold
xbuffer vdda_buffer 0 hold holdr col vbn sel rdr sink jalir_column_buffer
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
* levels and gains, sampling switch closed
dc vint 0.1 0.8 0.01
meas dc hold_low find v(hold) at=0.1
meas dc hold_high find v(hold) at=0.74
meas dc col_low find v(col) at=0.1
meas dc col_high find v(col) at=0.74
meas dc hold_top find v(hold) at=0.8
meas dc col_top find v(col) at=0.8
meas dc vbn_level find v(vbn) at=0.42
meas dc vbp_level find v(vbp) at=0.42
let sf1_gain = (hold_high - hold_low) / 0.64
let sf2_gain = (col_high - col_low) / (hold_high - hold_low)
let chain_gain = (col_high - col_low) / 0.64
echo "hold_at_0v1 = $&hold_low"
echo "hold_at_0v74 = $&hold_high"
echo "hold_at_0v8 = $&hold_top"
echo "col_at_0v1 = $&col_low"
echo "col_at_0v74 = $&col_high"
echo "col_at_0v8 = $&col_top"
echo "sf1_gain = $&sf1_gain"
echo "sf2_gain = $&sf2_gain"
echo "chain_gain = $&chain_gain"

* S/H input capacitance at mid range, tracking
alter vint dc = 0.42
ac lin 1 10k 10k
let input_ff = abs(imag(i(vinput))) / (2 * pi * 10k) * 1e15
echo "sh_input_ff = $&input_ff"

* two frames on the bus: read windows 100 to 109 us (rising) and 120 to 129 us (falling)
* Settling counts from the fall of SMP, to within 1 mV of COL at the end of the read. Acquisition
* counts from the rise of SMP in the second frame, where VINT is already still.
tran 10n 130u 0 10n
meas tran col_rise find v(col) at=109u
meas tran col_fall find v(col) at=129u
meas tran hold_sampled find v(hold) at=100.1u
meas tran hold_read find v(hold) at=109u
meas tran hold_before find v(hold) at=99.9u
let out_rise = (abs(v(col) - col_rise) gt 1m) * (time gt 100u) * (time lt 109u)
let out_fall = (abs(v(col) - col_fall) gt 1m) * (time gt 120u) * (time lt 129u)
let acquire = (abs(v(col) - col_fall) gt 1m) * (time gt 115u) * (time lt 129u)
let acquire_us = (vecmax(acquire * time) - 115u) * 1e6
let settle_rise_us = vecmax(out_rise * abs(time - 100u)) * 1e6
let settle_fall_us = vecmax(out_fall * abs(time - 120u)) * 1e6
let droop_mv = (hold_read - hold_sampled) * 1e3
let pedestal_mv = (hold_sampled - hold_before) * 1e3
meas tran supply_bias avg i(vdda) from=30u to=90u
meas tran supply_sample avg i(vdda_sample) from=30u to=90u
meas tran supply_buffer avg i(vdda_buffer) from=30u to=90u

echo "acquire_us = $&acquire_us"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
echo "pedestal_mv = $&pedestal_mv"
echo "droop_mv = $&droop_mv"
let bias_ua = -supply_bias * 1e6
let sample_ua = -supply_sample * 1e6
let buffer_ua = -supply_buffer * 1e6
echo "bias_ua = $&bias_ua"
echo "sample_hold_ua = $&sample_ua"
echo "column_buffer_ua = $&buffer_ua"
.endc
.end
