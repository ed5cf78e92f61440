* level shifter: one pointer bit to a transmission-gate line pair on vdda
.subckt level_shifter in sw swb vddl vdda vss

* input inverter, sized for the 20 um pull-down gate at 1.08 V
XMip inb in vddl vddl sg13_lv_pmos w=10u l=0.13u
XMin inb in vss vss sg13_lv_nmos w=3u l=0.13u

* pull-downs, wide because their gates see only vddl (0.36 V overdrive at ss_cold)
XMn1 qb in vss vss sg13_hv_nmos w=20u l=0.6u
XMn2 q inb vss vss sg13_hv_nmos w=20u l=0.6u

* keepers, weak so that a pull-down overrides them at once
XMk1 qb q vdda vdda sg13_hv_pmos w=0.5u l=1u
XMk2 q qb vdda vdda sg13_hv_pmos w=0.5u l=1u

* Each cross-coupled pull-up is switched off by the output that its side has set
* (swn for qb, sw for q), so a pull-down only ever fights a keeper and 2 um pull-ups stay fast.
XMp1 qb q t1 vdda sg13_hv_pmos w=2u l=0.5u
XMp1c t1 swn vdda vdda sg13_hv_pmos w=2u l=0.5u
XMp2 q qb t2 vdda sg13_hv_pmos w=2u l=0.5u
XMp2c t2 sw vdda vdda sg13_hv_pmos w=2u l=0.5u

* sw driver, skewed for a fast fall on turn-off
XMn3 a q vss vss sg13_hv_nmos w=0.6u l=0.6u
XMp3 a q vdda vdda sg13_hv_pmos w=5u l=0.5u
XMn4 sw a vss vss sg13_hv_nmos w=10u l=0.6u
XMp4 sw a vdda vdda sg13_hv_pmos w=6u l=0.5u

* sw sense
XMn5 swn sw vss vss sg13_hv_nmos w=1u l=0.6u
XMp5 swn sw vdda vdda sg13_hv_pmos w=2u l=0.5u

* Turn-off delay: r charges from a through 15 kOhm of poly into the gates of Mp6 and Mn6.
* A poly RC sets the gap because it moves far less over the corners than an inverter chain.
* Mp6 is four times Mn6, so r trips near vdda - |Vtp|, which comes later at 3.6 V and on fast
* pMOS, where the rest of the path is fastest.
XR a r vss rppd w=0.5u l=30u b=0

* in clears r directly, so swb falls on turn-on without waiting for the RC
XMr r in vss vss sg13_hv_nmos w=8u l=0.6u

* swb may rise only once r has tripped and sw is already low
XMp6 n r vdda vdda sg13_hv_pmos w=16u l=0.5u
XMp7 n swn vdda vdda sg13_hv_pmos w=1u l=0.5u
XMn6 n r mid vss sg13_hv_nmos w=4u l=0.6u
XMn7 mid swn vss vss sg13_hv_nmos w=4u l=0.6u

* swb driver, pMOS strong for the turn-off edge
XMn8 swb n vss vss sg13_hv_nmos w=4u l=0.6u
XMp8 swb n vdda vdda sg13_hv_pmos w=20u l=0.5u
.ends level_shifter
