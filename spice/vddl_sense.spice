* vddl sense: logic_off high on vdda while the logic supply is missing
.subckt vddl_sense vddl logic_off vdda vss

* detector
* 10/1 um: sinks the load's current with vddl near the nMOS threshold, so x falls at 0.54 to
* 0.73 V of vddl, well below its 1.08 V minimum
XMd x vddl vss vss sg13_hv_nmos w=10u l=1u
* 0.5/20 um: always on, so x is defined with vddl at 0, and long so that it draws only 1.5 to
* 3.5 uA once vddl is up
XMl x vss vdda vdda sg13_hv_pmos w=0.5u l=20u
* About 100 fF from x to vdda, so x follows a 1 us vdda ramp. The load alone left x at 0.05 V
* when a 1 us ramp passed 1 V, and the shifters latched closed before logic_off rose.
XCx vdda x cap_cmim w=8u l=8u

* buffer
XMn1 y x vss vss sg13_hv_nmos w=0.5u l=0.6u
XMp1 y x vdda vdda sg13_hv_pmos w=1u l=0.5u
* drives the gates of 35 shifters' off devices
XMn2 logic_off y vss vss sg13_hv_nmos w=2u l=0.6u
XMp2 logic_off y vdda vdda sg13_hv_pmos w=4u l=0.5u
.ends vddl_sense
