* pointer timing: cells 0 to 15 written from tw in 25 ns slots, then read from tr in 100 ns cycles
* The amplifier idles in reset until the first read. Needs params tw, tr and edge.
Vw0 d_wsel0 0 pulse(0 {vddl} {tw+0n} {edge} {edge} 19.8n 1)
Vw1 d_wsel1 0 pulse(0 {vddl} {tw+25n} {edge} {edge} 19.8n 1)
Vw2 d_wsel2 0 pulse(0 {vddl} {tw+50n} {edge} {edge} 19.8n 1)
Vw3 d_wsel3 0 pulse(0 {vddl} {tw+75n} {edge} {edge} 19.8n 1)
Vw4 d_wsel4 0 pulse(0 {vddl} {tw+100n} {edge} {edge} 19.8n 1)
Vw5 d_wsel5 0 pulse(0 {vddl} {tw+125n} {edge} {edge} 19.8n 1)
Vw6 d_wsel6 0 pulse(0 {vddl} {tw+150n} {edge} {edge} 19.8n 1)
Vw7 d_wsel7 0 pulse(0 {vddl} {tw+175n} {edge} {edge} 19.8n 1)
Vw8 d_wsel8 0 pulse(0 {vddl} {tw+200n} {edge} {edge} 19.8n 1)
Vw9 d_wsel9 0 pulse(0 {vddl} {tw+225n} {edge} {edge} 19.8n 1)
Vw10 d_wsel10 0 pulse(0 {vddl} {tw+250n} {edge} {edge} 19.8n 1)
Vw11 d_wsel11 0 pulse(0 {vddl} {tw+275n} {edge} {edge} 19.8n 1)
Vw12 d_wsel12 0 pulse(0 {vddl} {tw+300n} {edge} {edge} 19.8n 1)
Vw13 d_wsel13 0 pulse(0 {vddl} {tw+325n} {edge} {edge} 19.8n 1)
Vw14 d_wsel14 0 pulse(0 {vddl} {tw+350n} {edge} {edge} 19.8n 1)
Vw15 d_wsel15 0 pulse(0 {vddl} {tw+375n} {edge} {edge} 19.8n 1)
Vr0 d_rsel0 0 pulse(0 {vddl} {tr+20n} {edge} {edge} 79.8n 1)
Vr1 d_rsel1 0 pulse(0 {vddl} {tr+120n} {edge} {edge} 79.8n 1)
Vr2 d_rsel2 0 pulse(0 {vddl} {tr+220n} {edge} {edge} 79.8n 1)
Vr3 d_rsel3 0 pulse(0 {vddl} {tr+320n} {edge} {edge} 79.8n 1)
Vr4 d_rsel4 0 pulse(0 {vddl} {tr+420n} {edge} {edge} 79.8n 1)
Vr5 d_rsel5 0 pulse(0 {vddl} {tr+520n} {edge} {edge} 79.8n 1)
Vr6 d_rsel6 0 pulse(0 {vddl} {tr+620n} {edge} {edge} 79.8n 1)
Vr7 d_rsel7 0 pulse(0 {vddl} {tr+720n} {edge} {edge} 79.8n 1)
Vr8 d_rsel8 0 pulse(0 {vddl} {tr+820n} {edge} {edge} 79.8n 1)
Vr9 d_rsel9 0 pulse(0 {vddl} {tr+920n} {edge} {edge} 79.8n 1)
Vr10 d_rsel10 0 pulse(0 {vddl} {tr+1020n} {edge} {edge} 79.8n 1)
Vr11 d_rsel11 0 pulse(0 {vddl} {tr+1120n} {edge} {edge} 79.8n 1)
Vr12 d_rsel12 0 pulse(0 {vddl} {tr+1220n} {edge} {edge} 79.8n 1)
Vr13 d_rsel13 0 pulse(0 {vddl} {tr+1320n} {edge} {edge} 79.8n 1)
Vr14 d_rsel14 0 pulse(0 {vddl} {tr+1420n} {edge} {edge} 79.8n 1)
Vr15 d_rsel15 0 pulse(0 {vddl} {tr+1520n} {edge} {edge} 79.8n 1)
Vpre d_pre 0 pulse({vddl} 0 {tr+10n} {edge} {edge} 89.8n 100n)
Vrst d_rst 0 pulse({vddl} 0 {tr+15n} {edge} {edge} 84.8n 100n)
Vtsel d_tsel 0 0
