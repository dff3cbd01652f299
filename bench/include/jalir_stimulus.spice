* Bench supplies, references and the 1 MHz clock, shared by the channel benches

* supplies
vddd vddd 0 {vddd}
vrefsup vrefsup 0 {vdd}

* detector common and reset level, each through 1 kOhm
vdetcom detcom_source 0 1.0
rdetcom detcom_source detcom 1k
vreset vrst_source 0 0.1
rreset vrst_source vrst 1k

* 1 MHz clock, reset and run, 2 ns edges through 1 kOhm
vclock clock_source 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
rclock clock_source clock 1k
vresetn resetn_source 0 pwl(0 0 1.2u 0 1.202u {vddd})
rresetn resetn_source resetn 1k
vrun run_source 0 pwl(0 0 {run_at} 0 {run_at + 2n} {vddd})
rrun run_source run 1k
