* Chip reference as the benches model it: a 1 uA pfet mirror onto IBIAS

* The input branch runs from its own supply VREFSUP (at vdd in every bench), so
* it stays out of the VDDA current while the output pfet, on VDDA, has its real
* compliance. When jalir_bias opens IBIAS, the output climbs to VDDA and its
* current falls to leakage.
.subckt jalir_reference VDDA VREFSUP VSS IBIAS

* input branch
iref nref VSS 1u
xpin nref nref VREFSUP VREFSUP sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, matched to the input device
xpout IBIAS nref VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends jalir_reference
