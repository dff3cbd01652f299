* JALIR bias current step: the reference current steps within integration, against a steady column
.param run_at = 2.2u
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_fixture.spice
.include bench/include/jalir_phases.spice
.include bench/include/jalir_stimulus.spice

* Fraction by which the stepped reference's current rises, and when: about
* 40 us after RST falls at cycle 340 of the first frame.
.param step_fraction = 0.01
.param step_at = {run_at + 381u}

* The chip reference of jalir_reference, with its input current stepping by
* step_fraction in 2 ns.
.subckt stepped_reference VDDA VREFSUP VSS IBIAS NREF
iref NREF VSS pwl(0 1u {step_at} 1u {step_at + 2n} {1u * (1 + step_fraction)})
* input branch, as in jalir_reference
xpin NREF NREF VREFSUP VREFSUP sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output on VDDA, matched to the input device
xpout IBIAS NREF VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends stepped_reference

xphases clock resetn run vddd 0 pd ref az rst smp valid jalir_phases

* default mode: selected, sinking, no reset sample or reset read
vsel sel_source 0 {vddd}
rsel sel_source sel 1k
vsink sink_source 0 {vddd}
rsink sink_source sink 1k
vsmpr smpr_source 0 0
rsmpr smpr_source smpr 1k
vrdr rdr_source 0 0
rrdr rdr_source rdr 1k

* steady column, as the bias bench mounts it at 20 pA
vdda_steady vdda_steady 0 {vdd}
xsteady vdda_steady vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_steady jalir_fixture iph=20p

* stepped column: the fixture's parts, with the stepped reference
vdda_step vdda_step 0 {vdd}
xreference vdda_step vrefsup 0 ibias_step nref_step stepped_reference
rdetector in_step detcom 1g
cdetector in_step detcom 1p
iphoto detcom in_step 20p
xstep vdda_step 0 in_step detcom vrst ibias_step pd az ref rst smp smpr rdr sel sink col_step jalir_channel
xbus col_step 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
save v(rst) v(smp) v(xsteady.xreference.nref) v(nref_step)
save v(xsteady.xchannel.vint) v(xstep.vint) v(xsteady.in) v(in_step) v(xsteady.xchannel.gate) v(xstep.gate) v(col_steady) v(col_step)
tran 20n 436u 0 50n
let nref_steady = v(xsteady.xreference.nref)
let nref_step = v(nref_step)
let in_steady = v(xsteady.in)
let in_step = v(in_step)
let vint_steady = v(xsteady.xchannel.vint)
let vint_step = v(xstep.vint)
let gate_steady = v(xsteady.xchannel.gate)
let gate_step = v(xstep.gate)
set wr_singlescale
set wr_vecnames
wrdata ibias_step.dat v(rst) v(smp) nref_steady nref_step vint_steady vint_step in_steady in_step gate_steady gate_step v(col_steady) v(col_step)
.endc
.end
