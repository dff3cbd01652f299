* JALIR read noise at 20 pA: an estimate from .noise plus sampled kT/C
*
* ngspice has no periodic noise analysis, so the clocked channel is taken apart into
* steady states. For the integration, a .noise run gives the current into VINT, with VINT
* held at mid range by a source and the current read through a zero-volt source in
* series. tools/read_noise.py weights that spectrum with the 80 us integrator window and
* adds the sampled terms: reset kT/C of the VINT capacitance, the HOLD noise while SMP
* tracks (switch, SF1 and its load), the bus noise while HOLD is held (SF2 and its sink),
* and the noise left across C_az when AZ opens, which moves the detector bias and so the
* current through R0. The REF kT/C on IN is dumped by the 300 us settle, about 20 loop
* time constants at 20 pA, and is not counted. R0 is noiseless (noisy=0), and the
* photocurrent source makes no noise in ngspice, so detector and photon noise stay out.
.include ip/jalir_input_stage.spice
.include ip/jalir_sample_hold.spice
.include ip/jalir_column_buffer.spice
.include ip/jalir_bias.spice
.include bench/include/jalir_reference.spice

.param iph = 20p
.param vmid = 0.42

* KLU breaks .noise, so keep the default solver
.option sparse

* At the default GMIN the current into VINT comes out 12% short of I_ph at ff_hot, so lower it
.option gmin=1e-15

* supplies
* Each copy has its own reference, bias and source resistors, so that their noise stays apart.
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
vdetcom detcom_source 0 1.0
vreset vrst_source 0 0.1
btemperature temperature 0 v=temper

* phase levels, each through 1 kOhm
vhigh high_source 0 {vdd}
vlow low_source 0 0

* auto-zero copy: REF and AZ on, VINT held at IN so that the injection device carries nothing
rdetcom_az detcom_source detcom_az 1k
rreset_az vrst_source vrst_az 1k
rhigh_az high_source high_az 1k
rlow_az low_source low_az 1k
xreference_az vdda vrefsup 0 ibias_az jalir_reference
xbias_az vdda 0 ibias_az low_az vbn_az vbp_az vcasn_az jalir_bias
rdetector_az in_az detcom_az 1g noisy=0
cdetector_az in_az detcom_az 1p
iphoto_az detcom_az in_az {iph}
vvint_az vint_az 0 1.0 ac 1
xinput_az vdda 0 in_az g_az detcom_az vrst_az vint_az gate_az gate_az high_az high_az low_az low_az
+ vbp_az vcasn_az jalir_input_stage

* integration copy: REF, AZ and RST off
rdetcom detcom_source detcom 1k
rreset vrst_source vrst 1k
rlow low_source low 1k
xreference vdda vrefsup 0 ibias jalir_reference
xbias vdda 0 ibias low vbn vbp vcasn jalir_bias
rdetector in detcom 1g noisy=0
cdetector in detcom 1p
iphoto detcom in {iph}
xinput vdda 0 in g detcom vrst vint gate gate low low low low vbp vcasn jalir_input_stage

* G follows IN less the auto-zero offset at DC only
* voffset takes the auto-zero copy's V(IN) less V(G) before any analysis of this copy.
* The loop bench's 1 GH would resonate with the capacitance on G near 10 Hz, inside the
* band that the 80 us window weights fully, so this bench uses 1 PH, which puts that
* resonance under 0.1 Hz, below the lowest frequency of the analysis.
voffset in g_set 0
lgset g_set g 1e15

* VINT held at mid range, current into VINT read through vsense
vmid mid 0 {vmid} ac 1
vsense vint mid 0
hsense injected 0 vsense 1

* readout chain and bus
* SMP is on for the operating point and the sampled terms, and off for the integration window
vsmp smp_source 0 {vdd}
rsmp smp_source smp 1k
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

* read phase: a second buffer with its gate at the held level, on its own bus
vheld held 0 0.6
xbuffer_read vdda 0 held held col_read vbn sel rdr sink jalir_column_buffer
xbus_read col_read 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set wr_singlescale
set wr_vecnames

* auto-zero offset
op
let offset = v(in_az) - v(g_az)
alter voffset dc = $&offset

* operating point of the integration copy
op
let in_offset = v(in) - v(detcom)
let injected_dc = i(vsense)
let temperature_c = v(temperature)
let hold_dc = v(hold)
alter vheld dc = $&hold_dc
echo "temperature_c $&temperature_c" > noise_terms.txt
echo "detector_ohm 1e9" >> noise_terms.txt
echo "photocurrent_a 20e-12" >> noise_terms.txt
echo "injection_a $&injected_dc" >> noise_terms.txt
echo "in_offset_v $&in_offset" >> noise_terms.txt

* VINT capacitance and follower gains at 10 kHz
ac lin 1 10k 10k
let c_int = abs(imag(i(vsense))) / (2 * pi * 10k)
let sh_gain = abs(v(hold))
let buffer_gain = abs(v(col)) / abs(v(hold))

echo "c_int_f $&c_int" >> noise_terms.txt
echo "sh_gain $&sh_gain" >> noise_terms.txt
echo "buffer_gain $&buffer_gain" >> noise_terms.txt

* sampling: HOLD tracking VINT
noise v(hold) vmid dec 50 1 10g
setplot previous
wrdata noise_hold.dat onoise_spectrum

* read: the bus with HOLD held
noise v(col_read) vmid dec 50 1 10g
setplot previous
wrdata noise_bus.dat onoise_spectrum

* integration: current into VINT, SMP off
alter vsmp dc = 0
noise v(injected) vmid dec 50 1 10g
setplot previous
wrdata noise_vint.dat onoise_spectrum

* auto-zero: what is left across C_az when AZ opens
noise v(in_az, g_az) vvint_az dec 50 1 10g
setplot previous
wrdata noise_autozero.dat onoise_spectrum
.endc
.end
