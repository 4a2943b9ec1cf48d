* residue path with its bias, for the replay, inter-stage gain and noise decks
* The kit draws mismatch per device in expansion order, so these instances come first in
* every deck that includes them, in the stage netlist's order, and draw the stage's die.
xbias vref ibn_int ibn_sum ibn_sub ibn_lad ibn_main ibn_eld ibn_res
+ ibp_lad ibp_main ibp_eld ibp_res vdda 0 bias
xlattice yp yn latp latn sump sumn vcm dly0 dly1 dly2 dly3 dly4
+ gain0 gain1 gain2 gain3 gain4 vddd 0 lattice
xsub latp latn sump sumn resp resn vcm ibn_sub vdda 0 subtractor
xresdac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ sump sumn ibp_res ibn_res vdda vddd 0 resdac

* estimated wire loads, as in the stage
cwlp latp 0 30f
cwln latn 0 30f
cwrp resp 0 20f
cwrn resn 0 20f
