* JALIR injection loop stability (Tian's method)
.include ../ip/jalir_input_stage.spice
.include ../ip/jalir_bias.spice
.include include/jalir_reference.spice

* The kit's junctions carry GMIN (1e-12 S by default), which leaks 0.6 pA per
* junction at this node's voltages. Lower it, or the injected current misses I_ph.
.option gmin=1e-15

* supplies and reference
vdda vdda 0 {vdd}
vrefsup vrefsup 0 {vdd}
xref vdda vrefsup 0 ibias jalir_reference
xbias vdda 0 ibias pd vbn vbp vcasn jalir_bias

* static phases through 1 kOhm
vpd pdsrc 0 0
rpd pdsrc pd 1k
vhigh highsrc 0 {vdd}
rhigh highsrc high 1k
vlow lowsrc 0 0
rlow lowsrc low 1k

* detector common and reset level
vdetcom dcsrc 0 1.0
rdetcom dcsrc vdetcom 1k
vrst_az rstsrc_az 0 0.1
rrst_az rstsrc_az vrst_az 1k
vrst rstsrc 0 0.1
rrst rstsrc vrst 1k

* auto-zero copy: AZ and REF on, RST off, OUT joined to GATE
iph_az dcsrc in_az 20p
rdet_az in_az dcsrc 1g
xcdet_az in_az dcsrc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cshload_az vint_az 0 4f
xaz vdda 0 in_az g_az vdetcom vrst_az vint_az gate_az gate_az high high low pd vbp vcasn jalir_input_stage

* stage under test as in the settle phase: REF and AZ off, RST on, loop broken at GATE
iph dcsrc in 20p
rdet in dcsrc 1g
xcdet in dcsrc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cshload vint 0 4f
xdut vdda 0 in g vdetcom vrst vint out gate low low high pd vbp vcasn jalir_input_stage
vprobe gate out dc 0 ac 0
iinject 0 gate dc 0 ac 0

* G at the auto-zero level, through 1 GH so that C_az alone couples IN to G above 100 Hz
vshift in gshift dc 0.4
lshift gshift g 1g

.control
set wr_singlescale
set wr_vecnames
foreach current 20p 1600p
  alter @iph[dc] = $current
  alter @iph_az[dc] = $current

  * auto-zero level of IN less G, then the operating point under test
  op
  let shift = v(in_az) - v(g_az)
  alter @vshift[dc] = shift
  op
  let in_error = v(in) - v(dcsrc)
  let injected = i(vrst)
  let photocurrent = @iph[dc]
  let in_error_mv = in_error * 1000
  let injected_pa = injected * 1e12
  echo "operating point at $current: IN less VDETCOM $&in_error_mv mV, injected $&injected_pa pA, OUT $&v(out) V"
  print in_error injected photocurrent > loop_op_$current

  * voltage injection, then current injection
  alter @vprobe[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 100 1g
  wrdata loop_v_$current v(out) v(gate)
  alter @vprobe[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 100 1g
  wrdata loop_i_$current i(vprobe)
end
.endc
.end
