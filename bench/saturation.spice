* JALIR saturation margins at the integration operating point
.include ip/jalir_input_stage.spice
.include ip/jalir_sample_hold.spice
.include ip/jalir_column_buffer.spice
.include ip/jalir_bias.spice
.include bench/include/jalir_reference.spice

.option gmin=1e-15

* supplies
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
vdetcom detcom_source 0 1.0
vreset vrst_source 0 0.1
vhigh high_source 0 {vdd}
vlow low_source 0 0

* auto-zero copy: REF and AZ on, VINT at IN so that the injection device carries nothing
rdetcom_az detcom_source detcom_az 1k
rreset_az vrst_source vrst_az 1k
rhigh_az high_source high_az 1k
rlow_az low_source low_az 1k
xreference_az vdda vrefsup 0 ibias_az jalir_reference
xbias_az vdda 0 ibias_az low_az vbn_az vbp_az vcasn_az jalir_bias
rdetector_az in_az detcom_az 1g
xcdetector_az in_az detcom_az sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
iphoto_az detcom_az in_az 20p
vvint_az vint_az 0 1.0
xinput_az vdda 0 in_az g_az detcom_az vrst_az vint_az gate_az gate_az high_az high_az low_az low_az
+ vbp_az vcasn_az jalir_input_stage

* integration copy: REF, AZ and RST off, SMP on so that the followers carry their current
rdetcom detcom_source detcom 1k
rreset vrst_source vrst 1k
rlow low_source low 1k
rhigh high_source high 1k
xreference vdda vrefsup 0 ibias jalir_reference
xbias vdda 0 ibias low vbn vbp vcasn jalir_bias
rdetector in detcom 1g
xcdetector in detcom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
iphoto detcom in 20p
xinput vdda 0 in g detcom vrst vint gate gate low low low low vbp vcasn jalir_input_stage
xsample vdda 0 vint hold holdr high low vbp jalir_sample_hold
xbuffer vdda 0 hold holdr col vbn high low high jalir_column_buffer
xbus col 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* G at the auto-zero level of IN less G, set before the operating point of this copy
voffset in g_set 0
lgset g_set g 1g

* VINT at mid range
vmid vint 0 0.42

.control
echo "current device vds vdsat" > saturation_margins.txt
foreach current 20p 1600p
  alter @iphoto[dc] = $current
  alter @iphoto_az[dc] = $current
  op
  let offset = v(in_az) - v(g_az)
  alter voffset dc = $&offset
  op
  echo "integration point at $current: IN $&v(in) V, G $&v(g) V, GATE $&v(gate) V, VCASN $&v(vcasn) V, HOLD $&v(hold) V, COL $&v(col) V"

  * Devices meant to be in saturation. The lower devices of each series stack run in
  * triode by design, so only the top one of a stack is listed.
  foreach device xinput.xamp.xin.msky130_fd_pr__nfet_01v8 xinput.xamp.xcas.msky130_fd_pr__nfet_01v8
+ xinput.xamp.xload1.msky130_fd_pr__pfet_01v8 xinput.xamp.xload2.msky130_fd_pr__pfet_01v8
+ xinput.xamp.xload3.msky130_fd_pr__pfet_01v8 xinput.xinjector.xinj.msky130_fd_pr__pfet_01v8
+ xsample.xsf1.msky130_fd_pr__pfet_01v8_lvt xsample.xload.msky130_fd_pr__pfet_01v8
+ xbuffer.xsf2.msky130_fd_pr__nfet_03v3_nvt xbuffer.xsink1a.msky130_fd_pr__nfet_01v8
+ xbuffer.xsink2a.msky130_fd_pr__nfet_01v8 xbuffer.xsink3a.msky130_fd_pr__nfet_01v8
+ xbuffer.xsink4a.msky130_fd_pr__nfet_01v8 xbias.xdn1.msky130_fd_pr__nfet_01v8
+ xbias.xmn1.msky130_fd_pr__nfet_01v8 xbias.xdp.msky130_fd_pr__pfet_01v8
+ xbias.xcp2.msky130_fd_pr__pfet_01v8 xbias.xcd1.msky130_fd_pr__nfet_01v8
    * ngspice substitutes a variable inside an @ name only in braces
    let vds = @m.{$device}[vds]
    let vdsat = @m.{$device}[vdsat]
    echo "$current $device $&vds $&vdsat" >> saturation_margins.txt
  end
end
.endc
.end
