* storage cell: junction-compensated gate-capacitor cell
.subckt storage_cell wbus rbus wsw wswb rsw rswb vdda vss

* storage gate, 10 x 10 um, held in strong inversion from 1.6 to 2.6 V
XMs vss sn vss vss sg13_hv_nmos w=10u l=10u

* compensating n+ junction, 2 x 10 x 7 um of diffusion: its falling C(V) cancels the
* gate's rise (sizing/cv_table.py). The gate is held off and both diffusions sit on sn.
XMj sn vss sn vss sg13_hv_nmos w=10u l=0.6u as=70p ad=70p ps=34u pd=34u

* write gate, near 3 kOhm over 1.6 to 2.6 V
XMwn wbus wsw sn vss sg13_hv_nmos w=2u l=0.6u
XMwp wbus wswb sn vdda sg13_hv_pmos w=4u l=0.5u

* read gate
XMrn rbus rsw sn vss sg13_hv_nmos w=2u l=0.6u
XMrp rbus rswb sn vdda sg13_hv_pmos w=4u l=0.5u
.ends storage_cell
