* JALIR detector bias error after auto-zero, one column at 20 pA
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

xcolumn vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col jalir_fixture iph=20p

.control
save v(rst) v(smp) v(detcom) v(vdda) v(vddd) v(xcolumn.in) v(xcolumn.xchannel.gate)
tran 20n 424u 0 100n

* integration window, from the fall of RST that ends the settle to the fall of SMP
let half = mean(v(vddd)) / 2
meas tran integrate_start when v(rst)=$&half fall=2
meas tran sample_end when v(smp)=$&half fall=1
let window_us = (sample_end - integrate_start) * 1e6

let offset = v(xcolumn.in) - v(detcom)
meas tran error_v avg offset from=$&integrate_start to=$&sample_end
let error_mv = error_v * 1000

* GATE just before integration and at its end
let settle_end = integrate_start - 1u
meas tran gate_settled find v(xcolumn.xchannel.gate) at=$&settle_end
meas tran gate_end find v(xcolumn.xchannel.gate) at=$&sample_end
meas tran supply find v(vdda) at=$&settle_end
let gate_low = 0.2
let gate_high = supply - 0.3
echo "GATE $&gate_settled V at the end of the settle, $&gate_end V at the end of integration; window $&window_us us"

* the loop must hold GATE inside the amplifier's range, or the figure means nothing
if (window_us < 79.9) | (window_us > 80.1)
  echo "no figure: the integration window is not 80 us"
else
  if (gate_settled > gate_low) & (gate_settled < gate_high) & (gate_end > gate_low) & (gate_end < gate_high)
    echo "error_mv = $&error_mv"
  else
    echo "no figure: GATE left the range 0.2 V to VDDA less 0.3 V, so the loop did not hold IN"
  end
end
.endc
.end
