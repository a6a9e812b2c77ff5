.subckt cusp_bias IBIAS EN FS CAN VCM ENH PDH FSH FSHB CANH CANHB NBIAS VDDA VCCD VSS

* enable inverter
XMENP enb EN VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one gate
XMENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives one gate

* level shifter
XMLN1 pdl EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; beats XMLP1 with 1.62 V on its gate at ss
XMLN2 enl enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; beats XMLP2 with 1.62 V on its gate at ss
XMLP1 pdl enl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; long, so the pull-downs win
XMLP2 enl pdl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; long, so the pull-downs win

* power-down without vccd
* XMLPW is gated by VCCD. It trickles under 0.5 uA into XMLN1 while running
* and turns fully on when VCCD is absent, which flips the latch to power-down.
* XCLS lifts pdl with VDDA during a supply ramp, so ENH never glitches high.
XMLPW pdl VCCD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; weak, sub-microamp while running
XMLNK enl pdl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; weak keeper, loses to XMLP2
XCLS VDDA pdl sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 32 fF

* enable buffers
XMBP1 ENH pdl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; drives every power-down switch
XMBN1 ENH pdl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; drives every power-down switch
XMBP2 PDH ENH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; drives every power-down switch
XMBN2 PDH ENH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; drives every power-down switch

* mode decode in the vccd domain, static, minimum devices; hvt pfets for leakage in power-down
* fs_b = nand(FS, can_b, EN): fail-safe only with CAN low, so CAN wins
* can_nb = nand(CAN, EN): both modes only while enabled
XMDCP can_b CAN VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDCN can_b CAN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF1P fs_b FS VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF2P fs_b can_b VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF3P fs_b EN VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF1N fs_b FS fsn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF2N fsn1 can_b fsn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDF3N fsn2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDFIP fs_on fs_b VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDFIN fs_on fs_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDC1P can_nb CAN VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDC2P can_nb EN VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDC1N can_nb CAN cann1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDC2N cann1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDCIP can_on can_nb VCCD VCCD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDCIN can_on can_nb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fs level shifter, as the enable's: fsl falls when the mode is on
XMFSN1 fsl fs_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; beats the long load with 1.62 V on its gate at ss
XMFSN2 fsk fs_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; as the other side
XMFSP1 fsl fsk VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; long, so the pull-downs win
XMFSP2 fsk fsl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; long, so the pull-downs win
XMFSPW fsl VCCD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; without vccd the mode reads off
XMFSNK fsk fsl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; weak keeper, loses to the load
XMFSB1P FSH fsl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; drives one switch gate, settles in ns
XMFSB1N FSH fsl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; drives one switch gate
XMFSB2P FSHB FSH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; drives one switch gate
XMFSB2N FSHB FSH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; drives one switch gate

* can level shifter, as the enable's: canl falls when the mode is on
XMCANN1 canl can_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; beats the long load with 1.62 V on its gate at ss
XMCANN2 cank can_nb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2 ; as the other side
XMCANP1 canl cank VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; long, so the pull-downs win
XMCANP2 cank canl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; long, so the pull-downs win
XMCANPW canl VCCD VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; without vccd the mode reads off
XMCANNK cank canl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; weak keeper, loses to the load
XMCANB1P CANH canl VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; drives one switch gate, settles in ns
XMCANB1N CANH canl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; drives one switch gate
XMCANB2P CANHB CANH VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; drives one switch gate
XMCANB2N CANHB CANH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.3 as=0.3 pd=2.2 ps=2.2 ; drives one switch gate

* reference
* mirrors take nfet_g5v0d10v5 l=1 and w=5 for every 10 uA from NBIAS
XMSW IBIAS ENH NBIAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2 ; under 50 mV drop at 10 uA
XMREF NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2 ; moderate inversion at 10 uA
XMREFPD NBIAS PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; holds the mirror gates only

* vcm pre-charge
XMPRE VCM PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2 ; under 0.1 V with 240 uA from a +7 V bus

.ends cusp_bias
