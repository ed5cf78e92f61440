* output source follower
.subckt source_follower in out vbp vbpc vdda vss

* current source, 30 units (300 uA), so out rises 0.9 V into 2 pF well inside the 20 ns reset
XMsource mid vbp vdda vdda sg13_hv_pmos w=20u l=2u m=30
* cascode, narrow enough that both devices fit under vdda at ss_cold, where out reaches 2.52 V
XMcascode out vbpc mid vdda sg13_hv_pmos w=80u l=0.5u ng=8

* follower in its own n-well tied to out, short and wide for a low Vsg
XMfollower vss in out out sg13_hv_pmos w=160u l=0.4u ng=16
.ends source_follower
