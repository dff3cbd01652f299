* JALIR power-down current: one column held in power-down by the sequencer for 300 us
.param run_at = 1
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_fixture.spice
.include bench/include/jalir_phases.spice
.include bench/include/jalir_stimulus.spice

* run stays low, so the sequencer holds the power-down state
xphases clock resetn run vddd 0 pd ref az rst smp valid jalir_phases

vdda vdda 0 {vdd}
xcolumn vdda vrefsup 0 detcom vrst pd az ref rst smp col jalir_fixture iph=20p

.control
save v(pd) v(vdda) i(vdda)
tran 50n 300u 0 200n
set wr_singlescale
set wr_vecnames
wrdata powerdown.dat v(pd) v(vdda) i(vdda)
.endc
.end
