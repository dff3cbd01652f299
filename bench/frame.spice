* JALIR frame: a dark and a 1 nA column through one frame from power-down
.param run_at = 2.2u
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_fixture.spice
.include bench/include/jalir_phases.spice
.include bench/include/jalir_stimulus.spice

xphases clock resetn run vddd 0 pd ref az rst smp valid jalir_phases

* columns, each on its own VDDA so that its current can be read
vdda_dark vdda_dark 0 {vdd}
vdda_lit vdda_lit 0 {vdd}
* default mode: selected, sinking, no reset sample or reset read
vsel sel_source 0 {vddd}
rsel sel_source sel 1k
vsink sink_source 0 {vddd}
rsink sink_source sink 1k
vsmpr smpr_source 0 0
rsmpr smpr_source smpr 1k
vrdr rdr_source 0 0
rrdr rdr_source rdr 1k

xdark vdda_dark vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_dark jalir_fixture iph=0
xlit vdda_lit vrefsup 0 detcom vrst pd az ref rst smp smpr rdr sel sink col_lit jalir_fixture iph=1n

.control
save v(pd) v(smp) v(col_dark) v(col_lit) v(vdda_lit) i(vdda_lit)
save v(ref) v(az) v(rst) v(xlit.in) v(xlit.xchannel.gate) v(xlit.xchannel.vint) v(xlit.xchannel.hold)
tran 20n 440u 0 100n
set wr_singlescale
set wr_vecnames
wrdata frame.dat v(pd) v(smp) v(col_dark) v(col_lit) v(vdda_lit) i(vdda_lit)

* lit column's nodes, for the datasheet's frame plot
let in = v(xlit.in)
let gate = v(xlit.xchannel.gate)
let vint = v(xlit.xchannel.vint)
let hold = v(xlit.xchannel.hold)
wrdata frame_nodes.dat v(pd) v(ref) v(az) v(rst) v(smp) in gate vint hold v(col_lit)
.endc
.end
