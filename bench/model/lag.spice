* JALIR lag: a dark frame after a 1.6 nA frame, beside a column dark in both frames
.include header.spice
.include cells.spice
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_phases.spice
.include bench/include/jalir_stimulus.spice
.param run_at = 2.2u

* A column as jalir_fixture mounts it, with its photocurrent switched in the
* first power-down phase, as a scene that goes dark between frames.
.subckt lag_column VDDA VREFSUP VSS DETCOM VRST PD AZ REF RST SMP SMPR RDR SEL SINK COL first=0 second=0
xreference VDDA VREFSUP VSS ibias jalir_reference
rdetector in DETCOM 1g
cdetector in DETCOM 1p
iphoto DETCOM in pwl(0 {first} 700u {first} 700.1u {second})
xchannel VDDA VSS in DETCOM VRST ibias PD AZ REF RST SMP SMPR RDR SEL SINK COL jalir_channel
xbus COL VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.ends lag_column

xphases clock resetn run vddd 0 pd ref az rst smp valid jalir_phases

* default mode: selected, sinking, no reset sample or reset read
vsel sel_source 0 {vddd}
rsel sel_source sel 1k
vsink sink_source 0 {vddd}
rsink sink_source sink 1k
vsmpr smpr_source 0 0
rsmpr smpr_source smpr 1k
vrdr rdr_source 0 0
rrdr rdr_source rdr 1k

vdda vdda 0 {vdd}
xlit vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_lit lag_column first=1.6n second=0
xdark vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_dark lag_column first=0 second=0

.control
save v(pd) v(smp) v(col_lit) v(col_dark)
tran 20n 1440u 0 100n
set wr_singlescale
set wr_vecnames
wrdata lag.dat v(pd) v(smp) v(col_lit) v(col_dark)
.endc
.end
