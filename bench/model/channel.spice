* JALIR model fit: columns at 0, 5, 20, 1000 and 1600 pA through two product frames
.include header.spice
.include cells.spice
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_fixture.spice
.include bench/include/jalir_phases.spice
.include bench/include/jalir_stimulus.spice
.param run_at = 2.2u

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

x0p vdda vrefsup 0 detcom vrst_0p pd az ref rst smp smpr rdr sel sink col_0p jalir_fixture iph=0
x5p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_5p jalir_fixture iph=5p
x20p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_20p jalir_fixture iph=20p
x1600p vdda vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_1600p jalir_fixture iph=1.6n

* The dark column's reset current is read through vsense. During the settle RST
* carries its injection current into VRST, which shows the loop's settling law,
* and its IN, G and gate give n V_T, the stored offset and the levels of the
* stage deck.
vsense vrst vrst_0p 0

* The 1 nA column runs on copies of the phases and its own detector common and
* reset level, so that the other four load the phase buffers and the references
* exactly as in the inject bench. Sharing them moved the 5 pA efficiency by
* 0.67 points at ff_hot.
epd pd_1000p 0 pd 0 1
eaz az_1000p 0 az 0 1
eref ref_1000p 0 ref 0 1
erst rst_1000p 0 rst 0 1
esmp smp_1000p 0 smp 0 1
rdetcom_1000p detcom_source detcom_1000p 1k
rreset_1000p vrst_source vrst_1000p 1k
x1000p vdda vrefsup 0 detcom_1000p vrst_1000p pd_1000p az_1000p ref_1000p rst_1000p smp_1000p smpr rdr sel sink col_1000p
+ jalir_fixture iph=1n

.control
* two frames, because the fit and the efficiencies read the second
save v(pd) v(ref) v(rst) v(smp) v(detcom)
save v(x0p.xchannel.vint) v(x5p.xchannel.vint) v(x20p.xchannel.vint) v(x1000p.xchannel.vint) v(x1600p.xchannel.vint)
save v(col_0p) v(col_1000p) v(x0p.in) v(x0p.xchannel.g) v(x0p.xchannel.gate) v(x20p.xchannel.gate) i(vsense)
tran 20n 1440u 0 50n
let vint_0p = v(x0p.xchannel.vint)
let vint_5p = v(x5p.xchannel.vint)
let vint_20p = v(x20p.xchannel.vint)
let vint_1000p = v(x1000p.xchannel.vint)
let vint_1600p = v(x1600p.xchannel.vint)
let in_0p = v(x0p.in) - v(detcom)
let g_0p = v(x0p.xchannel.g)
let gate_0p = v(x0p.xchannel.gate)
let gate_20p = v(x20p.xchannel.gate)
let reset_0p = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(pd) v(ref) v(rst) v(smp) v(detcom) vint_0p vint_5p vint_20p vint_1000p vint_1600p v(col_0p) v(col_1000p) in_0p g_0p gate_0p gate_20p reset_0p
.endc
.end
