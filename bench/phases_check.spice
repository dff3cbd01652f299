JALIR phase drivers: edge times of one frame from the co-simulated sequencer
.include include/jalir_phases.spice

.param vddd=1.8

* supplies
vvddd vddd 0 {vddd}

* clock, reset and run through a source impedance
* The clock rises on the half microsecond, so run (raised at 4.8 us) is first
* seen at 5.5 us, which is cycle 0 of the frame.
vclk clk_s 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclk clk_s clk 1k
vrstn rstn_s 0 pwl(0 0 2.3u 0 2.302u {vddd})
rrstn rstn_s rstn 1k
vrun run_s 0 pwl(0 0 4.8u 0 4.802u {vddd})
rrun run_s run 1k

* sequencer and drivers
xphases clk rstn run vddd 0 pd ref az rst smp valid jalir_phases

* wire estimates on the phase lines
cpd pd 0 20f
cref ref 0 20f
caz az 0 20f
crst rst 0 20f
csmp smp 0 20f
cvalid valid 0 20f

.control
* adc_bridge samples the clock only at the solver's time points, so a step over a
* clock edge delays that cycle's phases by the step (10 ns on RST's rise without
* a limit). 2 ns keeps every edge within 2 ns of its true time.
tran 100n 456u 0 2n

* frame start: the first clock edge that sees run high
let half = mean(v(vddd)) / 2
meas tran t_run when v(run)=$&half rise=1
meas tran t_start when v(clk)=$&half rise=1 td=$&t_run

* phase edges
meas tran t_pd when v(pd)=$&half fall=1 td=$&t_start
meas tran t_az when v(az)=$&half fall=1 td=$&t_start
meas tran t_rst_on when v(rst)=$&half rise=1 td=$&t_start
meas tran t_ref when v(ref)=$&half fall=1 td=$&t_start
meas tran t_rst_off when v(rst)=$&half fall=2 td=$&t_start
meas tran t_smp_on when v(smp)=$&half rise=1 td=$&t_start
meas tran t_smp_off when v(smp)=$&half fall=1 td=$&t_start
meas tran t_pd_again when v(pd)=$&half rise=1 td=$&t_start

let pd_fall_us = (t_pd - t_start) * 1e6
let az_fall_us = (t_az - t_start) * 1e6
let rst_rise_us = (t_rst_on - t_start) * 1e6
let ref_fall_us = (t_ref - t_start) * 1e6
let rst_fall_us = (t_rst_off - t_start) * 1e6
let smp_rise_us = (t_smp_on - t_start) * 1e6
let smp_fall_us = (t_smp_off - t_start) * 1e6
let pd_rise_us = (t_pd_again - t_start) * 1e6
echo "pd_fall_us = $&pd_fall_us"
echo "az_fall_us = $&az_fall_us"
echo "rst_rise_us = $&rst_rise_us"
echo "ref_fall_us = $&ref_fall_us"
echo "rst_fall_us = $&rst_fall_us"
echo "smp_rise_us = $&smp_rise_us"
echo "smp_fall_us = $&smp_fall_us"
echo "pd_rise_us = $&pd_rise_us"
.endc

.end
