* JALIR wake-up: 500 pA columns in short frames against one in the product frame
.param run_at = 2.2u
.include ip/jalir_channel.spice
.include bench/include/jalir_reference.spice
.include bench/include/jalir_fixture.spice
.include bench/include/jalir_stimulus.spice

* sequencers
* ngspice runs one Icarus simulation per process, so all six frames come from one
* wrapper (bench/cosim/jalir_wake_cosim.sv). The short frames wake for 4 cycles and
* settle for 2, 10, 18, 24 and 30, which puts integration 18 to 46 us after PD falls.
ain [clock resetn run] [clock_d resetn_d run_d] phase_in
.model phase_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-9 fall_delay=1e-9
aseq [clock_d resetn_d run_d] [
+ pd_product_d ref_product_d az_product_d rst_product_d smp_product_d
+ pd_short1_d ref_short1_d az_short1_d rst_short1_d smp_short1_d
+ pd_short2_d ref_short2_d az_short2_d rst_short2_d smp_short2_d
+ pd_short3_d ref_short3_d az_short3_d rst_short3_d smp_short3_d
+ pd_short4_d ref_short4_d az_short4_d rst_short4_d smp_short4_d
+ pd_short5_d ref_short5_d az_short5_d rst_short5_d smp_short5_d
+ ] wake_sequencers
.model wake_sequencers d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jalir_wake.vvp"]

* logic outputs, 2 ns edges
aout [
+ pd_product_d ref_product_d az_product_d rst_product_d smp_product_d
+ pd_short1_d ref_short1_d az_short1_d rst_short1_d smp_short1_d
+ pd_short2_d ref_short2_d az_short2_d rst_short2_d smp_short2_d
+ pd_short3_d ref_short3_d az_short3_d rst_short3_d smp_short3_d
+ pd_short4_d ref_short4_d az_short4_d rst_short4_d smp_short4_d
+ pd_short5_d ref_short5_d az_short5_d rst_short5_d smp_short5_d
+ ] [
+ pd_product_a ref_product_a az_product_a rst_product_a smp_product_a
+ pd_short1_a ref_short1_a az_short1_a rst_short1_a smp_short1_a
+ pd_short2_a ref_short2_a az_short2_a rst_short2_a smp_short2_a
+ pd_short3_a ref_short3_a az_short3_a rst_short3_a smp_short3_a
+ pd_short4_a ref_short4_a az_short4_a rst_short4_a smp_short4_a
+ pd_short5_a ref_short5_a az_short5_a rst_short5_a smp_short5_a
+ ] phase_out
.model phase_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=2e-9 t_fall=2e-9

* phase drivers, one set for each frame
.subckt phase_drivers VDDD VSS pd_in ref_in az_in rst_in smp_in PD REF AZ RST SMP
xbpd pd_in VSS VSS VDDD VDDD PD sky130_fd_sc_hd__buf_2
xbref ref_in VSS VSS VDDD VDDD REF sky130_fd_sc_hd__buf_2
xbaz az_in VSS VSS VDDD VDDD AZ sky130_fd_sc_hd__buf_2
xbrst rst_in VSS VSS VDDD VDDD RST sky130_fd_sc_hd__buf_2
xbsmp smp_in VSS VSS VDDD VDDD SMP sky130_fd_sc_hd__buf_2
.ends phase_drivers

xdrive_product vddd 0 pd_product_a ref_product_a az_product_a rst_product_a smp_product_a pd_product ref_product az_product rst_product smp_product phase_drivers
xdrive_short1 vddd 0 pd_short1_a ref_short1_a az_short1_a rst_short1_a smp_short1_a pd_short1 ref_short1 az_short1 rst_short1 smp_short1 phase_drivers
xdrive_short2 vddd 0 pd_short2_a ref_short2_a az_short2_a rst_short2_a smp_short2_a pd_short2 ref_short2 az_short2 rst_short2 smp_short2 phase_drivers
xdrive_short3 vddd 0 pd_short3_a ref_short3_a az_short3_a rst_short3_a smp_short3_a pd_short3 ref_short3 az_short3 rst_short3 smp_short3 phase_drivers
xdrive_short4 vddd 0 pd_short4_a ref_short4_a az_short4_a rst_short4_a smp_short4_a pd_short4 ref_short4 az_short4 rst_short4 smp_short4 phase_drivers
xdrive_short5 vddd 0 pd_short5_a ref_short5_a az_short5_a rst_short5_a smp_short5_a pd_short5 ref_short5 az_short5 rst_short5 smp_short5 phase_drivers

* default mode: selected, sinking, no reset sample or reset read
vsel sel_source 0 {vddd}
rsel sel_source sel 1k
vsink sink_source 0 {vddd}
rsink sink_source sink 1k
vsmpr smpr_source 0 0
rsmpr smpr_source smpr 1k
vrdr rdr_source 0 0
rrdr rdr_source rdr 1k

* a lit column and its dark twin in each frame
* Each frame gets its own detector common and reset level, each through 1 kOhm.
* Shared, they let the product frame's auto-zero (every VINT charged up to IN
* through REF) and its hand-over kick the dark columns of the short frames in
* mid-integration, which no array running one frame would see.
vdda vdda 0 {vdd}
vdetcom_product detcom_source_product 0 1.0
rdetcom_product detcom_source_product detcom_product 1k
vreset_product vrst_source_product 0 0.1
rreset_product vrst_source_product vrst_product 1k
xlit_product vdda vrefsup 0 detcom_product vrst_product pd_product az_product ref_product rst_product smp_product smpr rdr sel sink col_product jalir_fixture iph=500p
xdark_product vdda vrefsup 0 detcom_product vrst_product pd_product az_product ref_product rst_product smp_product smpr rdr sel sink dark_product jalir_fixture iph=0
vdetcom_short1 detcom_source_short1 0 1.0
rdetcom_short1 detcom_source_short1 detcom_short1 1k
vreset_short1 vrst_source_short1 0 0.1
rreset_short1 vrst_source_short1 vrst_short1 1k
xlit_short1 vdda vrefsup 0 detcom_short1 vrst_short1 pd_short1 az_short1 ref_short1 rst_short1 smp_short1 smpr rdr sel sink col_short1 jalir_fixture iph=500p
xdark_short1 vdda vrefsup 0 detcom_short1 vrst_short1 pd_short1 az_short1 ref_short1 rst_short1 smp_short1 smpr rdr sel sink dark_short1 jalir_fixture iph=0
vdetcom_short2 detcom_source_short2 0 1.0
rdetcom_short2 detcom_source_short2 detcom_short2 1k
vreset_short2 vrst_source_short2 0 0.1
rreset_short2 vrst_source_short2 vrst_short2 1k
xlit_short2 vdda vrefsup 0 detcom_short2 vrst_short2 pd_short2 az_short2 ref_short2 rst_short2 smp_short2 smpr rdr sel sink col_short2 jalir_fixture iph=500p
xdark_short2 vdda vrefsup 0 detcom_short2 vrst_short2 pd_short2 az_short2 ref_short2 rst_short2 smp_short2 smpr rdr sel sink dark_short2 jalir_fixture iph=0
vdetcom_short3 detcom_source_short3 0 1.0
rdetcom_short3 detcom_source_short3 detcom_short3 1k
vreset_short3 vrst_source_short3 0 0.1
rreset_short3 vrst_source_short3 vrst_short3 1k
xlit_short3 vdda vrefsup 0 detcom_short3 vrst_short3 pd_short3 az_short3 ref_short3 rst_short3 smp_short3 smpr rdr sel sink col_short3 jalir_fixture iph=500p
xdark_short3 vdda vrefsup 0 detcom_short3 vrst_short3 pd_short3 az_short3 ref_short3 rst_short3 smp_short3 smpr rdr sel sink dark_short3 jalir_fixture iph=0
vdetcom_short4 detcom_source_short4 0 1.0
rdetcom_short4 detcom_source_short4 detcom_short4 1k
vreset_short4 vrst_source_short4 0 0.1
rreset_short4 vrst_source_short4 vrst_short4 1k
xlit_short4 vdda vrefsup 0 detcom_short4 vrst_short4 pd_short4 az_short4 ref_short4 rst_short4 smp_short4 smpr rdr sel sink col_short4 jalir_fixture iph=500p
xdark_short4 vdda vrefsup 0 detcom_short4 vrst_short4 pd_short4 az_short4 ref_short4 rst_short4 smp_short4 smpr rdr sel sink dark_short4 jalir_fixture iph=0
vdetcom_short5 detcom_source_short5 0 1.0
rdetcom_short5 detcom_source_short5 detcom_short5 1k
vreset_short5 vrst_source_short5 0 0.1
rreset_short5 vrst_source_short5 vrst_short5 1k
xlit_short5 vdda vrefsup 0 detcom_short5 vrst_short5 pd_short5 az_short5 ref_short5 rst_short5 smp_short5 smpr rdr sel sink col_short5 jalir_fixture iph=500p
xdark_short5 vdda vrefsup 0 detcom_short5 vrst_short5 pd_short5 az_short5 ref_short5 rst_short5 smp_short5 smpr rdr sel sink dark_short5 jalir_fixture iph=0

.control
save v(pd_product) v(rst_product) v(smp_product) v(col_product) v(dark_product) v(pd_short1) v(rst_short1) v(smp_short1) v(col_short1) v(dark_short1) v(pd_short2) v(rst_short2) v(smp_short2) v(col_short2) v(dark_short2) v(pd_short3) v(rst_short3) v(smp_short3) v(col_short3) v(dark_short3) v(pd_short4) v(rst_short4) v(smp_short4) v(col_short4) v(dark_short4) v(pd_short5) v(rst_short5) v(smp_short5) v(col_short5) v(dark_short5)
tran 20n 434u 0 100n
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd_product) v(rst_product) v(smp_product) v(col_product) v(dark_product) v(pd_short1) v(rst_short1) v(smp_short1) v(col_short1) v(dark_short1) v(pd_short2) v(rst_short2) v(smp_short2) v(col_short2) v(dark_short2) v(pd_short3) v(rst_short3) v(smp_short3) v(col_short3) v(dark_short3) v(pd_short4) v(rst_short4) v(smp_short4) v(col_short4) v(dark_short4) v(pd_short5) v(rst_short5) v(smp_short5) v(col_short5) v(dark_short5)
.endc
.end
