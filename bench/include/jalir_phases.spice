* JALIR phases: the sequencer in d_cosim, driven onto VDDD through kit buffers

* The sequencer is the Icarus build that make leaves in build/rtl. Its path is
* given from the project root as $ROOT, which signoff replaces in every deck it
* runs. signoff also supplies the kit's buffer netlist, so a run by hand must
* include the kit's sky130_fd_sc_hd library and spell the path out.
.subckt jalir_phases CLK RSTN RUN VDDD VSS PD REF AZ RST SMP VALID

* logic inputs
* One threshold, because adc_bridge gives an unknown between in_low and in_high,
* and Icarus takes both 0 to x and x to 1 as a rising clock edge.
ain [CLK RSTN RUN] [clk_d rstn_d run_d] phase_in
.model phase_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-9 fall_delay=1e-9

* sequencer
aseq [clk_d rstn_d run_d] [pd_d ref_d az_d rst_d smp_d valid_d] phase_sequencer
.model phase_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/jalir_sequencer.vvp"]

* logic outputs, 2 ns edges
aout [pd_d ref_d az_d rst_d smp_d valid_d] [pd_a ref_a az_a rst_a smp_a valid_a] phase_out
.model phase_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=2e-9 t_fall=2e-9

* phase drivers
xbpd pd_a VSS VSS VDDD VDDD PD sky130_fd_sc_hd__buf_2
xbref ref_a VSS VSS VDDD VDDD REF sky130_fd_sc_hd__buf_2
xbaz az_a VSS VSS VDDD VDDD AZ sky130_fd_sc_hd__buf_2
xbrst rst_a VSS VSS VDDD VDDD RST sky130_fd_sc_hd__buf_2
xbsmp smp_a VSS VSS VDDD VDDD SMP sky130_fd_sc_hd__buf_2
xbvalid valid_a VSS VSS VDDD VDDD VALID sky130_fd_sc_hd__buf_2

.ends jalir_phases
