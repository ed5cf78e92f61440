* pointer timing: cells 0 to 15 written from write_start in 25 ns slots, and read in
* 100 ns cycles from read_start, while the later cells are still being written.
* The amplifier idles in reset until the first read.
.param write_start=50n read_start=75n edge_time=0.2n
.csparam write_start={write_start}
.csparam read_start={read_start}

Vw0 d_wsel0 0 pulse(0 {vddl} {write_start+0n} {edge_time} {edge_time} 19.8n 1)
Vw1 d_wsel1 0 pulse(0 {vddl} {write_start+25n} {edge_time} {edge_time} 19.8n 1)
Vw2 d_wsel2 0 pulse(0 {vddl} {write_start+50n} {edge_time} {edge_time} 19.8n 1)
Vw3 d_wsel3 0 pulse(0 {vddl} {write_start+75n} {edge_time} {edge_time} 19.8n 1)
Vw4 d_wsel4 0 pulse(0 {vddl} {write_start+100n} {edge_time} {edge_time} 19.8n 1)
Vw5 d_wsel5 0 pulse(0 {vddl} {write_start+125n} {edge_time} {edge_time} 19.8n 1)
Vw6 d_wsel6 0 pulse(0 {vddl} {write_start+150n} {edge_time} {edge_time} 19.8n 1)
Vw7 d_wsel7 0 pulse(0 {vddl} {write_start+175n} {edge_time} {edge_time} 19.8n 1)
Vw8 d_wsel8 0 pulse(0 {vddl} {write_start+200n} {edge_time} {edge_time} 19.8n 1)
Vw9 d_wsel9 0 pulse(0 {vddl} {write_start+225n} {edge_time} {edge_time} 19.8n 1)
Vw10 d_wsel10 0 pulse(0 {vddl} {write_start+250n} {edge_time} {edge_time} 19.8n 1)
Vw11 d_wsel11 0 pulse(0 {vddl} {write_start+275n} {edge_time} {edge_time} 19.8n 1)
Vw12 d_wsel12 0 pulse(0 {vddl} {write_start+300n} {edge_time} {edge_time} 19.8n 1)
Vw13 d_wsel13 0 pulse(0 {vddl} {write_start+325n} {edge_time} {edge_time} 19.8n 1)
Vw14 d_wsel14 0 pulse(0 {vddl} {write_start+350n} {edge_time} {edge_time} 19.8n 1)
Vw15 d_wsel15 0 pulse(0 {vddl} {write_start+375n} {edge_time} {edge_time} 19.8n 1)
Vr0 d_rsel0 0 pulse(0 {vddl} {read_start+20n} {edge_time} {edge_time} 79.8n 1)
Vr1 d_rsel1 0 pulse(0 {vddl} {read_start+120n} {edge_time} {edge_time} 79.8n 1)
Vr2 d_rsel2 0 pulse(0 {vddl} {read_start+220n} {edge_time} {edge_time} 79.8n 1)
Vr3 d_rsel3 0 pulse(0 {vddl} {read_start+320n} {edge_time} {edge_time} 79.8n 1)
Vr4 d_rsel4 0 pulse(0 {vddl} {read_start+420n} {edge_time} {edge_time} 79.8n 1)
Vr5 d_rsel5 0 pulse(0 {vddl} {read_start+520n} {edge_time} {edge_time} 79.8n 1)
Vr6 d_rsel6 0 pulse(0 {vddl} {read_start+620n} {edge_time} {edge_time} 79.8n 1)
Vr7 d_rsel7 0 pulse(0 {vddl} {read_start+720n} {edge_time} {edge_time} 79.8n 1)
Vr8 d_rsel8 0 pulse(0 {vddl} {read_start+820n} {edge_time} {edge_time} 79.8n 1)
Vr9 d_rsel9 0 pulse(0 {vddl} {read_start+920n} {edge_time} {edge_time} 79.8n 1)
Vr10 d_rsel10 0 pulse(0 {vddl} {read_start+1020n} {edge_time} {edge_time} 79.8n 1)
Vr11 d_rsel11 0 pulse(0 {vddl} {read_start+1120n} {edge_time} {edge_time} 79.8n 1)
Vr12 d_rsel12 0 pulse(0 {vddl} {read_start+1220n} {edge_time} {edge_time} 79.8n 1)
Vr13 d_rsel13 0 pulse(0 {vddl} {read_start+1320n} {edge_time} {edge_time} 79.8n 1)
Vr14 d_rsel14 0 pulse(0 {vddl} {read_start+1420n} {edge_time} {edge_time} 79.8n 1)
Vr15 d_rsel15 0 pulse(0 {vddl} {read_start+1520n} {edge_time} {edge_time} 79.8n 1)
Vpre d_pre 0 pulse({vddl} 0 {read_start+10n} {edge_time} {edge_time} 89.8n 100n)
Vrst d_rst 0 pulse({vddl} 0 {read_start+15n} {edge_time} {edge_time} 84.8n 100n)
