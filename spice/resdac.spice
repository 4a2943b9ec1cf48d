.subckt resdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ resp resn ibp_res ibn_res vdda vddd vss

* residue replica, sixteen units at I_u/4 each
* Degenerated units hold the ratio within 1% without a drain resistor.
XRSRES vdda sres vss rppd w=1e-6 l=36e-6 m=16 b=0
XMBPR ibp_res ibp_res sres sres sg13_lv_pmos w=768u l=4u ng=64 m=1

* gate line filter, as in dac
XRFRES ibp_res vbpres vss rppd w=1e-6 l=9.5e-6 m=1 b=0
XCFRES vbpres vdda cap_cmim w=36e-6 l=36e-6 m=1

* I_u into 8 fingers against fifteen in each sink gives 1.875 I_u, the mid-code current
XMBNR ibn_res ibn_res vss vss sg13_lv_nmos w=8u l=4u ng=8 m=1

* residue array
XRES1 m1 mb1 resp resn vbpres vdda vddd vss dac_cell
XRES2 m2 mb2 resp resn vbpres vdda vddd vss dac_cell
XRES3 m3 mb3 resp resn vbpres vdda vddd vss dac_cell
XRES4 m4 mb4 resp resn vbpres vdda vddd vss dac_cell
XRES5 m5 mb5 resp resn vbpres vdda vddd vss dac_cell
XRES6 m6 mb6 resp resn vbpres vdda vddd vss dac_cell
XRES7 m7 mb7 resp resn vbpres vdda vddd vss dac_cell
XRES8 m8 mb8 resp resn vbpres vdda vddd vss dac_cell
XRES9 m9 mb9 resp resn vbpres vdda vddd vss dac_cell
XRES10 m10 mb10 resp resn vbpres vdda vddd vss dac_cell
XRES11 m11 mb11 resp resn vbpres vdda vddd vss dac_cell
XRES12 m12 mb12 resp resn vbpres vdda vddd vss dac_cell
XRES13 m13 mb13 resp resn vbpres vdda vddd vss dac_cell
XRES14 m14 mb14 resp resn vbpres vdda vddd vss dac_cell
XRES15 m15 mb15 resp resn vbpres vdda vddd vss dac_cell

* common-mode sinks, 1.875 units
XMSRESP resp ibn_res vss vss sg13_lv_nmos w=15u l=4u ng=15 m=1
XMSRESN resn ibn_res vss vss sg13_lv_nmos w=15u l=4u ng=15 m=1

* estimated wire load
CWIBPR ibp_res vss 100f
CWIBNR ibn_res vss 50f
CWRESP resp vss 50f
CWRESN resn vss 50f
.ends
