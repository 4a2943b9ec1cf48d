.subckt dac m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 mb1 mb2 mb3 mb4 mb5 mb6 mb7 mb8 mb9 mb10 mb11 mb12 mb13 mb14 mb15
+ e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 eb1 eb2 eb3 eb4 eb5 eb6 eb7 eb8 eb9 eb10 eb11 eb12 eb13 eb14 eb15
+ mainp mainn eldp eldn ibp_main ibp_eld ibn_main ibn_eld vdda vddd vss

* main replica, four unit fingers at 4 I_u
* 3.2k under the diode drops its vsd by 0.21 V to the units', whose tails sit a switch
* drop above vcm. I_u R is a fixed fraction of vref, so the drop holds over corners.
XMBP xmain ibp_main vdda vdda sg13_lv_pmos w=48u l=4u ng=4 m=1
XRDMAIN xmain ibp_main vss rppd w=1e-6 l=12.4e-6 m=1 b=0

* eld replica, eight unit fingers at I_u/2 each, 0.9k for the smaller gap
XMBPE xeld ibp_eld vdda vdda sg13_lv_pmos w=96u l=4u ng=8 m=1
XRDELD xeld ibp_eld vss rppd w=1e-6 l=3.5e-6 m=1 b=0

* gate line filters, 2.5k into 2 pF and the gates of the units
* The units' gate leakage (9 nA at fast) flows through the resistor, and the line slews
* from vdda on 4 I_u at start-up, so neither can grow without moving I_u or start-up.
XRFMAIN ibp_main vbpmain vss rppd w=1e-6 l=9.5e-6 m=1 b=0
XCFMAIN vbpmain vdda cap_cmim w=36e-6 l=36e-6 m=1
XRFELD ibp_eld vbpeld vss rppd w=1e-6 l=9.5e-6 m=1 b=0
XCFELD vbpeld vdda cap_cmim w=36e-6 l=36e-6 m=1

* sink diodes
* 1u fingers in diode and sinks alike: I_u into 2 or 4 fingers against fifteen in
* each sink gives 7.5 and 3.75 I_u, the mid-code current of each array
XMBN ibn_main ibn_main vss vss sg13_lv_nmos w=2u l=4u ng=2 m=1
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
* 1u fingers at l=4u keep gm and flicker noise low and stay saturated at 0.57 V
XMSMAINP mainp ibn_main vss vss sg13_lv_nmos w=15u l=4u ng=15 m=1
XMSMAINN mainn ibn_main vss vss sg13_lv_nmos w=15u l=4u ng=15 m=1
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
