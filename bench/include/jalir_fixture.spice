* One column as the benches mount it: reference, detector, channel and bus

* The detector is 1 GOhm in parallel with 1 pF, its photocurrent pushed into IN
* from the detector common. The bus is a 2 pF MIM load on COL.
.subckt jalir_fixture VDDA VREFSUP VSS DETCOM VRST PD AZ REF RST SMP SMPR RDR SEL SINK COL iph=0

xreference VDDA VREFSUP VSS ibias jalir_reference

* detector
rdetector in DETCOM 1g
cdetector in DETCOM 1p
iphoto DETCOM in {iph}

xchannel VDDA VSS in DETCOM VRST ibias PD AZ REF RST SMP SMPR RDR SEL SINK COL jalir_channel

* column bus, 2 pF
xbus COL VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends jalir_fixture
