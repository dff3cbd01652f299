* JALIR detector bias error after auto-zero
.include ../ip/jalir_input_stage.spice
.include ../ip/jalir_bias.spice
.include include/jalir_reference.spice

* The kit's junctions carry GMIN (1e-12 S by default), which leaks 0.6 pA per
* junction here and would discharge G during the frame. Lower it.
.option gmin=1e-15

* supplies and reference
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
xref vdda vrefsup 0 ibias jalir_reference
xbias vdda 0 ibias pd vbn vbp vcasn jalir_bias

* frame phases, 2 ns edges through 1 kOhm
vpd pdsrc 0 0
rpd pdsrc pd 1k
vref refsrc 0 pwl(0 {vdd} 42u {vdd} 42.002u 0)
rref refsrc ref 1k
vaz azsrc 0 pwl(0 0 30u 0 30.002u {vdd} 40u {vdd} 40.002u 0)
raz azsrc az 1k
vrstphase rstphasesrc 0 pwl(0 {vdd} 30u {vdd} 30.002u 0 41u 0 41.002u {vdd} 340u {vdd} 340.002u 0)
rrstphase rstphasesrc rst 1k

* detector common and reset level
vdetcom dcsrc 0 1.0
rdetcom dcsrc vdetcom 1k
vrst rstsrc 0 0.1
rrst rstsrc vrst 1k

* detector, 20 pA
iph dcsrc in 20p
rdet in dcsrc 1g
xcdet in dcsrc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* sample-and-hold input (SF1 gate), estimated
cshload vint 0 4f

xdut vdda 0 in g vdetcom vrst vint gate gate az ref rst pd vbp vcasn jalir_input_stage

.control
tran 20n 420u
let offset = v(in) - v(dcsrc)
meas tran error_v avg offset from=340u to=420u
meas tran gate_settled find v(gate) at=339u
meas tran gate_end find v(gate) at=420u
meas tran vint_start find v(vint) at=341u
meas tran vint_end find v(vint) at=420u
let gate_low = 0.2
meas tran supply find v(vdda) at=339u
let gate_high = supply - 0.3
let error_mv = error_v * 1000
echo "GATE $&gate_settled V at the end of the settle, $&gate_end V at 420 us; VINT from $&vint_start to $&vint_end V"

* the loop must hold GATE inside the amplifier's range, or the figure means nothing
if (gate_settled > gate_low) & (gate_settled < gate_high) & (gate_end > gate_low) & (gate_end < gate_high)
  echo "error_mv = $&error_mv"
else
  echo "no figure: GATE left the range 0.2 V to VDDA less 0.3 V, so the loop did not hold IN"
end
.endc
.end
