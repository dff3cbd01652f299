* JALIR integration linearity: six columns from 20 pA to 1.6 nA through one frame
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

x20p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_20p jalir_fixture iph=20p
x60p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_60p jalir_fixture iph=60p
x200p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_200p jalir_fixture iph=200p
x500p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_500p jalir_fixture iph=500p
x1000p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_1000p jalir_fixture iph=1n
x1600p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_1600p jalir_fixture iph=1.6n

.control
save v(pd) v(smp) v(col_20p) v(col_60p) v(col_200p) v(col_500p) v(col_1000p) v(col_1600p)
tran 20n 434u 0 100n
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(pd) v(smp) v(col_20p) v(col_60p) v(col_200p) v(col_500p) v(col_1000p) v(col_1600p)
.endc
.end
