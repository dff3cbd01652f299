JALIR bias block: operating point, consumer currents, wake-up and power-down
.include include/jalir_reference.spice
.include ../ip/jalir_bias.spice

.param vdd=1.8

* supplies
vvdda vdda 0 {vdd}
vvref vrefsup 0 {vdd}
vsense vdda vdda_bias 0

* power-down through a source impedance, released at 20 us
vpd pd_s 0 pwl(0 {vdd} 20u {vdd} 20.002u 0)
rpd pd_s pd 1k

* reference and bias
xref vdda vrefsup 0 ibias_ref jalir_reference
vibias ibias_ref ibias 0
xbias vdda_bias 0 ibias pd vbn vbp vcasn jalir_bias

* consumers, drains held at their usual levels by sources
* VBP: amplifier load (3 units) and SF1 source (1 unit)
xamp1 out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp2 out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp3 out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf1 hold vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vout out 0 0.6
vhold hold 0 1.1

* VBN: SF2 sink (4 units)
xsf2a col vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf2b col vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf2c col vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsf2d col vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vcol col 0 0.6

* VCASN: a cascode gate, wire estimate beside it
xcas cas_d vcasn cas_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcasd cas_d 0 0.6
vcass cas_s 0 0.2
cwire vcasn 0 5f

.control
tran 20n 80u

* power-down, then active at the end of the run
* Currents are averaged, because trapezoidal integration leaves them ringing
* from step to step while the node voltages stand still.
meas tran pd_vdda avg i(vvdda) from=10u to=20u
meas tran pd_ibias avg i(vsense) from=10u to=20u
meas tran vdda_end find v(vdda) at=80u
meas tran vbn_end find v(vbn) at=80u
meas tran vbp_end find v(vbp) at=80u
meas tran vcasn_end find v(vcasn) at=80u
meas tran ibias_end avg i(vibias) from=70u to=80u
meas tran bias_end avg i(vsense) from=70u to=80u
meas tran amp_end avg i(vout) from=70u to=80u
meas tran sf1_end avg i(vhold) from=70u to=80u
meas tran sf2_end avg i(vcol) from=70u to=80u

* wake-up: last time each line is more than 2 mV from its final level
let vbn_error = abs(v(vbn) - vbn_end)
let vbp_error = abs(v(vbp) - vbp_end)
let vcasn_error = abs(v(vcasn) - vcasn_end)
meas tran vbn_settle when vbn_error=2m fall=last
meas tran vbp_settle when vbp_error=2m fall=last
meas tran vcasn_settle when vcasn_error=2m fall=last

* operating point check
let ibias_ua = ibias_end * 1e6
if ibias_ua < 0.95 or ibias_ua > 1.05
  echo "error: the reference delivers $&ibias_ua uA into IBIAS, not 1 uA"
  quit 1
end
if vbp_end > vdda_end - 0.9 or vbn_end > 0.9 or vcasn_end < vbn_end
  echo "error: bias lines off their levels (VBN $&vbn_end, VBP $&vbp_end, VCASN $&vcasn_end)"
  quit 1
end

let vbn_v = vbn_end
let vbp_v = vbp_end
let vcasn_v = vcasn_end
let bias_ua = bias_end * 1e6
let amp_ua = amp_end * 1e6
let sf1_ua = sf1_end * 1e6
let sf2_ua = -sf2_end * 1e6
let powerdown_na = -pd_vdda * 1e9
let wake_vbn_us = (vbn_settle - 20u) * 1e6
let wake_vbp_us = (vbp_settle - 20u) * 1e6
let wake_vcasn_us = (vcasn_settle - 20u) * 1e6
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vcasn_v = $&vcasn_v"
echo "ibias_ua = $&ibias_ua"
echo "bias_ua = $&bias_ua"
echo "amp_ua = $&amp_ua"
echo "sf1_ua = $&sf1_ua"
echo "sf2_ua = $&sf2_ua"
echo "powerdown_na = $&powerdown_na"
echo "wake_vbn_us = $&wake_vbn_us"
echo "wake_vbp_us = $&wake_vbp_us"
echo "wake_vcasn_us = $&wake_vcasn_us"
.endc

.end
