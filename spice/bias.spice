* bias generator
.subckt bias vbn vbnc vbp vbpc vbpf vdda vss
* the ibias pin current flows into vbn; unit nMOS is w=10u l=2u at 10 uA (1 uA/um, about 0.2 V overdrive)
XMnref vbn vbn vss vss sg13_hv_nmos w=10u l=2u
XMnp vbp vbn vss vss sg13_hv_nmos w=10u l=2u
XMnpc vbpc vbn vss vss sg13_hv_nmos w=10u l=2u
* unit pMOS is w=20u l=2u at 10 uA
XMpd vbp vbp vdda vdda sg13_hv_pmos w=20u l=2u
* The follower's current source has a line of its own at four units (40 uA). Its slew after a
* full-scale read kicks its gates, and on the shared 10 uA line the kick still held 0.1 mV of the
* last read at out when the next one was taken.
XMnpf vbpf vbn vss vss sg13_hv_nmos w=10u l=2u m=4
XMpdf vbpf vbpf vdda vdda sg13_hv_pmos w=20u l=2u m=4
XMpnc vbnc vbp vdda vdda sg13_hv_pmos w=20u l=2u
* cascode diodes at a sixth of the unit W/L, so the sinks and sources keep about 0.3 V
XMnc vbnc vbnc vss vss sg13_hv_nmos w=10u l=12u
XMpc vbpc vbpc vdda vdda sg13_hv_pmos w=20u l=12u
.ends bias
