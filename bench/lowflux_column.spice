* JALIR low-flux column: dark, 5 pA, 20 pA and 1.6 nA frames on one column and one mismatch draw
.param run_at = 2.2u
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_phases.spice
.include bench/include/jalir_stimulus.spice

xphases clock resetn run vddd 0 pd ref az rst smp valid jalir_phases

* Five frames of 1 ms: a dark frame that HOLD starts from its power-up level
* (not read), then dark, 5 pA, 20 pA and 1.6 nA. The photocurrent changes
* 700 us into each frame, in the middle of power-down, with 2 ns edges.
.param change_at = {run_at + 700u}
.param edge = 2n

vdda vdda 0 {vdd}
xreference vdda vrefsup 0 ibias jalir_reference

* detector, 1 GOhm in parallel with 1 pF
rdetector in detcom 1g
cdetector in detcom 1p
iphoto detcom in pwl(0 0 {change_at + 1000u} 0 {change_at + 1000u + edge} 5p
+ {change_at + 2000u} 5p {change_at + 2000u + edge} 20p
+ {change_at + 3000u} 20p {change_at + 3000u + edge} 1.6n)

* default mode: selected, sinking, no reset sample or reset read
vsel sel_source 0 {vddd}
rsel sel_source sel 1k
vsink sink_source 0 {vddd}
rsink sink_source sink 1k
vsmpr smpr_source 0 0
rsmpr smpr_source smpr 1k
vrdr rdr_source 0 0
rrdr rdr_source rdr 1k

xchannel vdda 0 in detcom vrst ibias pd az ref rst smp smpr rdr sel sink col jalir_channel

* column bus, 2 pF
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
save v(rst) v(smp) v(xchannel.vint) v(in) v(detcom)
tran 20n 4425u 0 50n
let vint = v(xchannel.vint)
let offset = v(in) - v(detcom)
set wr_singlescale
set wr_vecnames
wrdata lowflux_column.dat v(rst) v(smp) vint offset
.endc
.end
