* JALIR injection efficiency: dark, 5 pA, 20 pA and 1.6 nA columns through one frame
.param run_at = 2.2u
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_fixture.spice
.include bench/include/jalir_phases.spice
.include bench/include/jalir_stimulus.spice

xphases clock resetn run vddd 0 pd ref az rst smp valid jalir_phases

vdda vdda 0 {vdd}
* default mode: selected, sinking, no reset sample or reset read
vsel sel_source 0 {vddd}
rsel sel_source sel 1k
vsink sink_source 0 {vddd}
rsink sink_source sink 1k
vsmpr smpr_source 0 0
rsmpr smpr_source smpr 1k
vrdr rdr_source 0 0
rrdr rdr_source rdr 1k

x0p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_0p jalir_fixture iph=0
x5p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_5p jalir_fixture iph=5p
x20p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_20p jalir_fixture iph=20p
x1600p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_1600p jalir_fixture iph=1.6n

.control
* two frames, because the measurement reads the second
save v(rst) v(smp) v(x0p.xchannel.vint) v(x5p.xchannel.vint) v(x20p.xchannel.vint) v(x1600p.xchannel.vint)
tran 20n 1425u 0 50n
let vint_0p = v(x0p.xchannel.vint)
let vint_5p = v(x5p.xchannel.vint)
let vint_20p = v(x20p.xchannel.vint)
let vint_1600p = v(x1600p.xchannel.vint)
set wr_singlescale
set wr_vecnames
wrdata inject.dat v(rst) v(smp) vint_0p vint_5p vint_20p vint_1600p
.endc
.end
