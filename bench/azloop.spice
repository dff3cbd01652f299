* JALIR auto-zero loop stability (Tian's method)
.include ../ip/jalir_input_stage.spice
.include ../ip/jalir_bias.spice
.include include/jalir_reference.spice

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
vrst rstsrc 0 0.1
rrst rstsrc vrst 1k

* detector and the S/H input (SF1 gate, estimated)
iph dcsrc in 20p
rdet in dcsrc 1g
xcdet in dcsrc sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cshload vint 0 4f

* stage in auto-zero, REF on, RST off, OUT joined to GATE as in the channel
* Its own AZ switch is held off, because the cell is simulated from its
* extraction, where no probe can reach G. The loop is closed outside instead.
xdut vdda 0 in g vdetcom vrst vint out out low high low pd vbp vcasn jalir_input_stage

* replica of the AZ switch from OUT, then the probe into G
rreplica vdda replica_gate 1k
xreplica out replica_gate replica 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
vprobe g replica dc 0 ac 0
iinject 0 g dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach current 20p 1600p
  alter @iph[dc] = $current

  op
  let in_error = v(in) - v(dcsrc)
  let out = v(out)
  let supply = v(vdda)
  let in_error_mv = in_error * 1000
  echo "operating point at $current: IN less VDETCOM $&in_error_mv mV, OUT $&v(out) V, G $&v(g) V"
  print in_error out supply > azloop_op_$current

  * voltage injection, then current injection
  alter @vprobe[acmag] = 1
  alter @iinject[acmag] = 0
  ac dec 20 100 10g
  wrdata azloop_v_$current v(replica) v(g)
  alter @vprobe[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 20 100 10g
  wrdata azloop_i_$current i(vprobe)
end
.endc
.end
