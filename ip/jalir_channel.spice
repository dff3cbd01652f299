* JALIR readout column, one channel
.include jalir_input_stage.spice
.include jalir_sample_hold.spice
.include jalir_column_buffer.spice
.include jalir_bias.spice

.subckt jalir_channel VDDA VSSA IN VDETCOM VRST IBIAS PD AZ REF RST SMP SMPR RDR SEL SINK COL

* bias
xbias VDDA VSSA IBIAS PD vbn vbp vcasn jalir_bias

* input stage, loop closed here; G is a test port and stays open
xinput VDDA VSSA IN g VDETCOM VRST vint gate gate AZ REF RST PD vbp vcasn jalir_input_stage

* readout
xsample VDDA VSSA vint hold holdr SMP SMPR vbp jalir_sample_hold
xbuffer VDDA VSSA hold holdr COL vbn SEL RDR SINK jalir_column_buffer

.ends jalir_channel
