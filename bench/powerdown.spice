* JALIR power-down current: the power-down phase that follows a 1.6 nA frame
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

xcolumn vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col jalir_fixture iph=1.6n

* The next frame wakes at 1002.5 us, so the run stops just short of it.
.control
save v(pd) v(vdda) i(vdda)
tran 50n 1002u 0 200n
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(pd) v(vdda) i(vdda)
.endc
.end
