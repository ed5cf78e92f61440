* level shifter: one pointer bit to a transmission-gate line pair on vdda
.subckt level_shifter in sw swb vddl vdda vss logic_off

* input inverter, sized for one 4 um logic gate
XMip inb in vddl vddl sg13_lv_pmos w=4u l=0.13u
XMin inb in vss vss sg13_lv_nmos w=1.5u l=0.13u

* Pull-downs: a logic nMOS under an sg13_hv cascode whose gate sits on vddl. The cascode keeps
* the input edge's overlap charge off the latch node, its own gate never moves, and the logic
* drain stays below vddl - Vt. Turning off, the logic device releases a small fraction of the
* channel charge that the 20 um sg13_hv pull-downs dumped on a released node.
* 2 um: qb falls on the turn-on edge, which has time to spare
XMn1 x1 in vss vss sg13_lv_nmos w=2u l=0.13u
* 4 um: q's fall starts the turn-off, the slowest edge
XMn2 x2 inb vss vss sg13_lv_nmos w=4u l=0.13u
* 20 um: the drive of the old 20 um pull-downs, whose gates also saw only vddl, in two fingers
* so that the latch node sees the shared inner drain
XMc1 qb vddl x1 vss sg13_hv_nmos w=20u l=0.6u ng=2
XMc2 q vddl x2 vss sg13_hv_nmos w=20u l=0.6u ng=2

* holds, so the low node of the latch is driven and never floats
* 2 um: qb's hold must outlast q's fall at turn-off, and a wider hold fights the pull-up longer
* on turn-on and injects more charge when it lets go
XMh1 qb q vss vss sg13_hv_nmos w=2u l=0.6u
* 1 um: q's release is small, and as qb falls on turn-on a wider hold's own channel charge
* pulled q below ground
XMh2 q qb vss vss sg13_hv_nmos w=1u l=0.6u

* Off state without vddl, from the row's vddl sense. Both pull-downs sit under vddl cascodes, so
* with vddl at 0 the latch would settle wherever its pull-ups put it, which was q high.
* 1/0.6 um: holds q low from vdda = 1 V in the power-up deck at every corner. Its gate never
* moves while vddl is up.
XMo q logic_off vss vss sg13_hv_nmos w=1u l=0.6u

* keepers, weak so that a pull-down overrides them at once
XMk1 qb q vdda vdda sg13_hv_pmos w=0.5u l=1u
XMk2 q qb vdda vdda sg13_hv_pmos w=0.5u l=1u

* Each cross-coupled pull-up is switched off by the output that its side has set (swn for qb,
* sw for q), so a pull-down only ever fights a keeper. The switched device sits on the node and
* the cross-coupled one on vdda: the other way round, a released node's own pull-up channel
* followed the opposite node's 3.6 V fall and dragged the node 0.16 V further below ground.
* 1 um: qb only has to come back before the next edge, and a wider device here lifts the
* floating t1 past vdda + 0.3 V when q rises
XMp1 t1 q vdda vdda sg13_hv_pmos w=1u l=0.5u
* 3 um: its source junction holds t1 down while Mp1 turns off
XMp1c qb swn t1 vdda sg13_hv_pmos w=3u l=0.5u
* 1.5/1 um: q's pull-up is enabled whenever sw is low, so it must lose to q's pull-down at
* sf_cold, or the latch holds a second operating point with qb low and q at 1.8 V (2/0.5 um did)
XMp2 t2 qb vdda vdda sg13_hv_pmos w=1.5u l=1u
XMp2c q sw t2 vdda sg13_hv_pmos w=2u l=0.5u

* sw driver, skewed for a fast fall on turn-off
* 1.5 um: a falls 0.26 ns sooner on turn-on at ss_cold than with 0.6 um, and sw then rises soon
* enough that q stays under vdda + 0.1 V at sf_cold
XMn3 a q vss vss sg13_hv_nmos w=1.5u l=0.6u
XMp3 a q vdda vdda sg13_hv_pmos w=5u l=0.5u
XMn4 sw a vss vss sg13_hv_nmos w=10u l=0.6u
XMp4 sw a vdda vdda sg13_hv_pmos w=6u l=0.5u

* sw sense
* 0.5 um: when a light line such as the reset line drops sw fast, a wider device's channel
* charge pulls swn below ground before Mp5 lifts it
XMn5 swn sw vss vss sg13_hv_nmos w=0.5u l=0.6u
XMp5 swn sw vdda vdda sg13_hv_pmos w=2u l=0.5u

* Turn-off delay: r charges from a through 15 kOhm of poly into the gates of Mp6 and Mn6.
* A poly RC sets the gap because it moves far less over the corners than an inverter chain.
* Mp6 is four times Mn6, so r trips near vdda - |Vtp|, which comes later at 3.6 V and on fast
* pMOS, where the rest of the path is fastest.
XR a r vss rppd w=0.5u l=30u b=0

* in clears r directly, so swb falls on turn-on without waiting for the RC
* A logic device under a cascode on vddl, as in the pull-downs, because the 8 um sg13_hv device
* that cleared r alone pushed r below ground when it let go.
XMr yr in vss vss sg13_lv_nmos w=2u l=0.13u
XMrc r vddl yr vss sg13_hv_nmos w=8u l=0.6u

* swb may rise only once r has tripped and sw is already low
XMp6 n r vdda vdda sg13_hv_pmos w=16u l=0.5u
XMp7 n swn vdda vdda sg13_hv_pmos w=1u l=0.5u
XMn6 n r mid vss sg13_hv_nmos w=4u l=0.6u
* 8 um: mid is held firmly while r falls on turn-on, which would otherwise pull n below ground
XMn7 mid swn vss vss sg13_hv_nmos w=8u l=0.6u
* Holds mid while sw is high. Both stack devices are off then, and swn's fall left mid at
* -0.35 V for the whole time the switch was closed.
XMm mid sw vss vss sg13_hv_nmos w=1u l=0.6u

* swb driver, pMOS strong for the turn-off edge
XMn8 swb n vss vss sg13_hv_nmos w=4u l=0.6u
XMp8 swb n vdda vdda sg13_hv_pmos w=20u l=0.5u
.ends level_shifter
