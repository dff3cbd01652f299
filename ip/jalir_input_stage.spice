* JALIR input stage: FEDI amplifier and injector
.include jalir_amp.spice
.include jalir_injector.spice

.subckt jalir_input_stage VDDA VSSA IN G VDETCOM VRST VINT OUT GATE AZ REF RST PD VBP VCASN
xamp VDDA VSSA IN G OUT AZ PD VBP VCASN jalir_amp
xinjector VDDA VSSA IN GATE VINT VDETCOM VRST REF RST jalir_injector
.ends jalir_input_stage
