.subckt dac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ mainp mainn eldp eldn ibp_main ibp_eld ibn_main ibn_eld vdda vddd vss

* main replica, four units at 4 I_u
* 2.4k under the diode brings its vsd down toward the units', whose tails sit a switch
* drop above vcm. The line sits only 0.45 V above vss at ss, 85 C, the least the bias
* sink cascode accepts, so neither R_S nor this resistor can grow.
XRSMAIN vdda smain vss rppd w=1e-6 l=36e-6 m=4 b=0
XMBP xmain ibp_main smain smain sg13_lv_pmos w=192u l=4u ng=16 m=1
XRDMAIN xmain ibp_main vss rppd w=1e-6 l=9.3e-6 m=1 b=0

* eld replica, eight units at I_u/2 each, 0.9k for the smaller gap
* XELDRS is named into the eld group of the noise bench, which reads it at y.
XELDRS vdda seld vss rppd w=1e-6 l=36e-6 m=8 b=0
XMBPE xeld ibp_eld seld seld sg13_lv_pmos w=384u l=4u ng=32 m=1
XRDELD xeld ibp_eld vss rppd w=1e-6 l=3.5e-6 m=1 b=0

* gate line filters, 4k (main) and 2.5k (eld) into 2 pF and the gates of the units
* The units' gate leakage (8 nA at fast) flows through the resistor, and the line slews
* from vdda on 4 I_u at start-up. 4k into 8 pF lost the start-up transient's time step
* on vdda at tt, and the filter's own kT/C would still set the line noise. With 2.5k
* the noise bench's operating point at ss, 85 C fell back to a transient and railed x.
XRFMAIN ibp_main vbpmain vss rppd w=1e-6 l=15e-6 m=1 b=0
XCFMAIN vbpmain vdda cap_cmim w=36e-6 l=36e-6 m=1
XRFELD ibp_eld vbpeld vss rppd w=1e-6 l=9.5e-6 m=1 b=0
XCFELD vbpeld vdda cap_cmim w=36e-6 l=36e-6 m=1

* sink diodes
* 2u/8u fingers (main) and 1u/4u fingers (eld) in diode and sinks alike: I_u into 2 or
* 4 fingers against fifteen in each sink gives 7.5 and 3.75 I_u, the mid-code current
XMBN ibn_main ibn_main smbn vss sg13_lv_nmos w=4u l=8u ng=2 m=1
XMBNRS smbn vss vss rppd w=1e-6 l=69e-6 m=2 b=0
XMBNE ibn_eld ibn_eld vss vss sg13_lv_nmos w=4u l=4u ng=4 m=1

* main array
XMAIN1 m1 mb1 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN2 m2 mb2 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN3 m3 mb3 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN4 m4 mb4 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN5 m5 mb5 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN6 m6 mb6 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN7 m7 mb7 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN8 m8 mb8 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN9 m9 mb9 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN10 m10 mb10 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN11 m11 mb11 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN12 m12 mb12 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN13 m13 mb13 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN14 m14 mb14 mainp mainn vbpmain vdda vddd vss dac_cell
XMAIN15 m15 mb15 mainp mainn vbpmain vdda vddd vss dac_cell

* eld array
XELD1 e1 eb1 eldp eldn vbpeld vdda vddd vss dac_cell
XELD2 e2 eb2 eldp eldn vbpeld vdda vddd vss dac_cell
XELD3 e3 eb3 eldp eldn vbpeld vdda vddd vss dac_cell
XELD4 e4 eb4 eldp eldn vbpeld vdda vddd vss dac_cell
XELD5 e5 eb5 eldp eldn vbpeld vdda vddd vss dac_cell
XELD6 e6 eb6 eldp eldn vbpeld vdda vddd vss dac_cell
XELD7 e7 eb7 eldp eldn vbpeld vdda vddd vss dac_cell
XELD8 e8 eb8 eldp eldn vbpeld vdda vddd vss dac_cell
XELD9 e9 eb9 eldp eldn vbpeld vdda vddd vss dac_cell
XELD10 e10 eb10 eldp eldn vbpeld vdda vddd vss dac_cell
XELD11 e11 eb11 eldp eldn vbpeld vdda vddd vss dac_cell
XELD12 e12 eb12 eldp eldn vbpeld vdda vddd vss dac_cell
XELD13 e13 eb13 eldp eldn vbpeld vdda vddd vss dac_cell
XELD14 e14 eb14 eldp eldn vbpeld vdda vddd vss dac_cell
XELD15 e15 eb15 eldp eldn vbpeld vdda vddd vss dac_cell

* common-mode sinks, 7.5 and 3.75 units
* main: 18k under each finger drops 0.15 V, for gm R_S near 1 and half the flicker area,
* leaving 0.4 V across the finger at a 0.57 V virtual ground
XMSMAINP mainp ibn_main smsp vss sg13_lv_nmos w=30u l=8u ng=15 m=1
XMSMAINRP smsp vss vss rppd w=1e-6 l=69e-6 m=15 b=0
XMSMAINN mainn ibn_main smsn vss sg13_lv_nmos w=30u l=8u ng=15 m=1
XMSMAINRN smsn vss vss rppd w=1e-6 l=69e-6 m=15 b=0
XMSELDP eldp ibn_eld vss vss sg13_lv_nmos w=15u l=4u ng=15 m=1
XMSELDN eldn ibn_eld vss vss sg13_lv_nmos w=15u l=4u ng=15 m=1

* estimated wire load
CWIBP ibp_main vss 100f
CWIBN ibn_main vss 50f
CWIBPE ibp_eld vss 100f
CWIBNE ibn_eld vss 50f
CWMAINP mainp vss 50f
CWMAINN mainn vss 50f
CWELDP eldp vss 50f
CWELDN eldn vss 50f
.ends
