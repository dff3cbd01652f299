* JALIR model fit: the input stage at a dark column's levels, leakage into G and the capacitances at IN and G
.include header.spice
.include cells.spice
.include bench/include/jalir_reference.spice

* the dark column's levels at the end of integration, written by the model bench
.include levels.spice

* supplies and bias
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
xreference vdda vrefsup 0 ibias jalir_reference
vpd pd 0 0
xbias vdda 0 ibias pd vbn vbp vcasn jalir_bias

* One input stage with PD, AZ, REF and RST low and every other pin on its own
* source, so that the current into IN and G can be read. OUT and GATE are one
* net, as in the channel.
.subckt stage_at_levels VDDA VBP VCASN in_ac=0 rst_ac=0 vint_ac=0 gate_ac=0
vin in 0 dc {level_in} ac {in_ac}
vg g 0 dc {level_g}
vgate gate 0 dc {level_gate} ac {gate_ac}
vint vint 0 dc {level_vint} ac {vint_ac}
vrstphase rst 0 dc 0 ac {rst_ac}
vdetcom detcom 0 dc {level_detcom}
vrst vrst 0 dc {level_vrst}
vlow low 0 0

* The bias lines reach each copy at DC only, so that no copy's drive reaches
* another through them.
lbp VBP vbp_held 1g
cbp vbp_held 0 1u
lcasn VCASN vcasn_held 1g
ccasn vcasn_held 0 1u

xstage VDDA 0 in g detcom vrst vint gate gate low low rst low vbp_held vcasn_held jalir_input_stage
.ends stage_at_levels

* IN and the gate move together, as they do at a steady current; then RST, VINT and the gate alone
xin vdda vbp vcasn stage_at_levels in_ac=1 gate_ac=1
xrst vdda vbp vcasn stage_at_levels rst_ac=1
xvint vdda vbp vcasn stage_at_levels vint_ac=1
xgate vdda vbp vcasn stage_at_levels gate_ac=1

* A source counts the current that enters it from the node as positive, so
* i(vg) is the current that the stage's junctions put into G, and a driven pin's
* coupling to a held one is the imaginary part of the held source's current
* over omega. Three frequencies, because ngspice's ac lin 2 gives only one, and
* the fit checks that they agree.
.control
op
let g_leak = i(v.xin.vg)
ac lin 3 1meg 2meg
let omega = 2 * pi * real(frequency)
let c_in = -imag(i(v.xin.vin)) / omega
let c_az = imag(i(v.xin.vg)) / omega
let g_leak = 0 * c_az + op1.g_leak
let c_rst_in = imag(i(v.xrst.vin)) / omega
let c_rst_g = imag(i(v.xrst.vg)) / omega
let c_vint_in = imag(i(v.xvint.vin)) / omega
let c_vint_g = imag(i(v.xvint.vg)) / omega
let c_gate_in = imag(i(v.xgate.vin)) / omega
let c_gate_vint = imag(i(v.xgate.vint)) / omega
set wr_singlescale
set wr_vecnames
wrdata stage.dat g_leak c_in c_az c_rst_in c_rst_g c_vint_in c_vint_g c_gate_in c_gate_vint
.endc
.end
