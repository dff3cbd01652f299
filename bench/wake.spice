* JALIR wake-up: 500 pA columns woken at different times before auto-zero
* Each column has its own PD, falling w us before AZ rises, and shares every
* other phase with the sequencer. The frame starts at 202.5 us, so AZ rises at
* 232.5 us and the 200 us wake starts at 32.5 us.
.param run_at = 202.2u
.param auto_zero = 232.5u
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_fixture.spice
.include bench/include/jalir_phases.spice
.include bench/include/jalir_stimulus.spice

xphases clock resetn run vddd 0 pd ref az rst smp valid jalir_phases

.subckt wake_driver VDDD VSS PD wake=1u
vsource source VSS pwl(0 {vddd} {auto_zero - wake} {vddd} {auto_zero - wake + 2n} 0)
rsource source input 1k
xbuffer input VSS VSS VDDD VDDD PD sky130_fd_sc_hd__buf_2
.ends wake_driver

vdda vdda 0 {vdd}
xpd_w2 vddd 0 pd_w2 wake_driver wake=2u
xpd_w5 vddd 0 pd_w5 wake_driver wake=5u
xpd_w10 vddd 0 pd_w10 wake_driver wake=10u
xpd_w1 vddd 0 pd_w1 wake_driver wake=1u
xpd_w30 vddd 0 pd_w30 wake_driver wake=30u
xpd_w200 vddd 0 pd_w200 wake_driver wake=200u
xw2 vdda vrefsup 0 detcom vrst pd_w2 az ref rst smp col_w2 jalir_fixture iph=500p
xw5 vdda vrefsup 0 detcom vrst pd_w5 az ref rst smp col_w5 jalir_fixture iph=500p
xw10 vdda vrefsup 0 detcom vrst pd_w10 az ref rst smp col_w10 jalir_fixture iph=500p
xw1 vdda vrefsup 0 detcom vrst pd_w1 az ref rst smp col_w1 jalir_fixture iph=500p
xw30 vdda vrefsup 0 detcom vrst pd_w30 az ref rst smp col_w30 jalir_fixture iph=500p
xw200 vdda vrefsup 0 detcom vrst pd_w200 az ref rst smp col_w200 jalir_fixture iph=500p
xdark vdda vrefsup 0 detcom vrst pd_w200 az ref rst smp col_dark jalir_fixture iph=0

.control
save v(az) v(smp) v(col_dark) v(pd_w2) v(pd_w5) v(pd_w10) v(pd_w1) v(pd_w30) v(pd_w200) v(col_w2) v(col_w5) v(col_w10) v(col_w1) v(col_w30) v(col_w200)
tran 20n 625u 0 100n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(az) v(smp) v(col_dark) v(pd_w2) v(pd_w5) v(pd_w10) v(pd_w1) v(pd_w30) v(pd_w200) v(col_w2) v(col_w5) v(col_w10) v(col_w1) v(col_w30) v(col_w200)
.endc
.end
