* CDS stage with the Cf array

.subckt cds_stage col vta vtb sn vout vref s_rst s_rst_b s_col s_col_b s_ta s_ta_b s_tb s_tb_b
+ gain1 gain0 dvdd avdd avss

* Cs, 8 units of 125 fF
* Square 9.075 um units give 125 fF with the kit's 1.5 fF/um2 and 0.04 fF/um.
* Top plates (PLUS) face SN, so the bottom plate's substrate load sits on the driven BP.
xcs1 sn bp cap_cmim w=9.075u l=9.075u
xcs2 sn bp cap_cmim w=9.075u l=9.075u
xcs3 sn bp cap_cmim w=9.075u l=9.075u
xcs4 sn bp cap_cmim w=9.075u l=9.075u
xcs5 sn bp cap_cmim w=9.075u l=9.075u
xcs6 sn bp cap_cmim w=9.075u l=9.075u
xcs7 sn bp cap_cmim w=9.075u l=9.075u
xcs8 sn bp cap_cmim w=9.075u l=9.075u

* Cf array, groups of 1, 1, 2 and 4 units
* Group a serves gain 8, c gain 4, d gain 2, and all four gain 1. Top plates
* face the group's SN side (top_a ...), bottom plates its CFB plate, which is
* driven from VREF or VOUT.
xcfa1 top_a cfb_a cap_cmim w=9.075u l=9.075u
xcfb1 top_b cfb_b cap_cmim w=9.075u l=9.075u
xcfc1 top_c cfb_c cap_cmim w=9.075u l=9.075u
xcfc2 top_c cfb_c cap_cmim w=9.075u l=9.075u
xcfd1 top_d cfb_d cap_cmim w=9.075u l=9.075u
xcfd2 top_d cfb_d cap_cmim w=9.075u l=9.075u
xcfd3 top_d cfb_d cap_cmim w=9.075u l=9.075u
xcfd4 top_d cfb_d cap_cmim w=9.075u l=9.075u

* S_RST, SN to VOUT
* It conducts only at VREF (1.2 V): 570 ohm at tt and 980 ohm at ss and 85 C, so
* its pole with the 1.3 pF at SN stays above 120 MHz, far above the reset loop.
* The PMOS is 3.5 times the NMOS so that their channel charges roughly
* cancel. Junction leakage into SN is 20 pA at ff and 85 C, 0.4 mV at VOUT
* over a 5 us signal phase.
xmrn sn s_rst vout avss sg13_hv_nmos w=4u l=0.45u ng=2
xmrp sn s_rst_b vout avdd sg13_hv_pmos w=14u l=0.4u ng=2

* S_RST's dummies on SN
* Cf keeps whatever charge S_RST leaves on SN, and the NMOS's share grows
* with AVDD while the PMOS's does not, so the balance alone left -0.3 to
* 1.3 mV at the input over the corners. Half-size dummies, switched the
* other way, take back SN's half of each channel's charge.
xmrnd sn s_rst_b sn avss sg13_hv_nmos w=2u l=0.45u ng=2
xmrpd sn s_rst sn avdd sg13_hv_pmos w=7u l=0.4u ng=2

* S_COL, COL to BP
* At most 530 ohm over 1.1 to 1.7 V at ss and 85 C, a tenth of the column's 5 kohm.
* It switches only at a mode change, before a reset phase, so its charge never
* reaches the output.
xmcn col s_col bp avss sg13_hv_nmos w=10u l=0.45u ng=2
xmcp col s_col_b bp avdd sg13_hv_pmos w=20u l=0.4u ng=4

* S_TA and S_TB, the test levels to BP
* At most 1.3 kohm over 1.1 to 1.7 V at ss and 85 C. With the 1 pF of Cs that is
* 1.3 ns against the loop's 25 ns. BP is driven in both phases, so their charge
* does not reach the output.
xmtan vta s_ta bp avss sg13_hv_nmos w=4u l=0.45u
xmtap vta s_ta_b bp avdd sg13_hv_pmos w=8u l=0.4u ng=2
xmtbn vtb s_tb bp avss sg13_hv_nmos w=4u l=0.45u
xmtbp vtb s_tb_b bp avdd sg13_hv_pmos w=8u l=0.4u ng=2

* Shift the gain bits to AVDD
* The bits change only between rows, so a bare latch with narrow pull-ups
* serves, sized as the phase driver's, which flips at DVDD 1.08 V against AVDD 3.6 V.
xmg1i g1_in gain1 avss avss sg13_hv_nmos w=1u l=0.45u
xmg1j g1_in gain1 dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xmg1n g1_b gain1 avss avss sg13_hv_nmos w=4u l=0.45u ng=2
xmg1m g1 g1_in avss avss sg13_hv_nmos w=4u l=0.45u ng=2
xmg1p g1_b g1 avdd avdd sg13_hv_pmos w=0.5u l=1u
xmg1q g1 g1_b avdd avdd sg13_hv_pmos w=0.5u l=1u
xmg0i g0_in gain0 avss avss sg13_hv_nmos w=1u l=0.45u
xmg0j g0_in gain0 dvdd dvdd sg13_hv_pmos w=2u l=0.4u
xmg0n g0_b gain0 avss avss sg13_hv_nmos w=4u l=0.45u ng=2
xmg0m g0 g0_in avss avss sg13_hv_nmos w=4u l=0.45u ng=2
xmg0p g0_b g0 avdd avdd sg13_hv_pmos w=0.5u l=1u
xmg0q g0 g0_b avdd avdd sg13_hv_pmos w=0.5u l=1u

* Decode the gain
* Code gain1 gain0 = 00, 01, 10, 11 gives gain 1, 2, 4, 8. Group d is
* selected by gain1 low, c by gain0 low, b by 00 alone and a by 00 or 11.
xmsbn1 sel_b g1 avss avss sg13_hv_nmos w=1u l=0.45u
xmsbn2 sel_b g0 avss avss sg13_hv_nmos w=1u l=0.45u
xmsbp1 sbx g1 avdd avdd sg13_hv_pmos w=2u l=0.4u
xmsbp2 sel_b g0 sbx avdd sg13_hv_pmos w=2u l=0.4u
xmsbi sel_b_b sel_b avss avss sg13_hv_nmos w=1u l=0.45u
xmsbj sel_b_b sel_b avdd avdd sg13_hv_pmos w=2u l=0.4u
xmsan1 sel_a g1 san1 avss sg13_hv_nmos w=1u l=0.45u
xmsan2 san1 g0_b avss avss sg13_hv_nmos w=1u l=0.45u
xmsan3 sel_a g1_b san2 avss sg13_hv_nmos w=1u l=0.45u
xmsan4 san2 g0 avss avss sg13_hv_nmos w=1u l=0.45u
xmsap1 sax g1 avdd avdd sg13_hv_pmos w=2u l=0.4u
xmsap2 sax g0_b avdd avdd sg13_hv_pmos w=2u l=0.4u
xmsap3 sel_a g1_b sax avdd sg13_hv_pmos w=2u l=0.4u
xmsap4 sel_a g0 sax avdd sg13_hv_pmos w=2u l=0.4u
xmsai sel_a_b sel_a avss avss sg13_hv_nmos w=1u l=0.45u
xmsaj sel_a_b sel_a avdd avdd sg13_hv_pmos w=2u l=0.4u

* Delay the end of reset
* CFB must leave VREF only once S_RST is open, or the charge of its switch
* reaches SN through S_RST. Three slow inverters give taps about 1 ns apart.
xmd1n rst_d1 s_rst avss avss sg13_hv_nmos w=0.5u l=3u
xmd1p rst_d1 s_rst avdd avdd sg13_hv_pmos w=0.5u l=2u
xmd2n rst_d2 rst_d1 avss avss sg13_hv_nmos w=0.5u l=3u
xmd2p rst_d2 rst_d1 avdd avdd sg13_hv_pmos w=0.5u l=2u
xmd3n rst_d3 rst_d2 avss avss sg13_hv_nmos w=0.5u l=3u
xmd3p rst_d3 rst_d2 avdd avdd sg13_hv_pmos w=0.5u l=2u

* Move CFB between VREF and VOUT, break before make
* VREF follows the earlier tap and VOUT waits for both, so the two never
* overlap by the middle tap's delay. The gates decode the taps without
* feedback, because a cross-coupled pair held two states that stalled the
* operating point.
xmron1 ref_x rst_d1 avss avss sg13_hv_nmos w=1u l=0.45u
xmron2 ref_x rst_d3 avss avss sg13_hv_nmos w=1u l=0.45u
xmrop1 rox rst_d1 avdd avdd sg13_hv_pmos w=2u l=0.4u
xmrop2 ref_x rst_d3 rox avdd sg13_hv_pmos w=2u l=0.4u
xmri1n phi_ref_b ref_x avss avss sg13_hv_nmos w=1u l=0.45u
xmri1p phi_ref_b ref_x avdd avdd sg13_hv_pmos w=2u l=0.4u
xmri2n phi_ref phi_ref_b avss avss sg13_hv_nmos w=2u l=0.45u
xmri2p phi_ref phi_ref_b avdd avdd sg13_hv_pmos w=4u l=0.4u
xmoun1 out_x rst_d1 oux avss sg13_hv_nmos w=2u l=0.45u
xmoun2 oux rst_d3 avss avss sg13_hv_nmos w=2u l=0.45u
xmoup1 out_x rst_d1 avdd avdd sg13_hv_pmos w=2u l=0.4u
xmoup2 out_x rst_d3 avdd avdd sg13_hv_pmos w=2u l=0.4u
xmoin phi_out out_x avss avss sg13_hv_nmos w=1u l=0.45u
xmoip phi_out out_x avdd avdd sg13_hv_pmos w=2u l=0.4u

* Group a, 1 unit
xsa top_a sel_a sn avss sg13_hv_nmos w=2u l=0.45u                ; static, SN sits near VREF
xpa top_a sel_a_b vref avss sg13_hv_nmos w=1u l=0.45u            ; parks the SN side at VREF
xra cfb_a phi_ref vref avss sg13_hv_nmos w=2u l=0.45u            ; CFB at VREF in reset
xqa cfb_a sel_a_b vref avss sg13_hv_nmos w=1u l=0.45u            ; and while parked
xena1 en_a_b phi_out avdd avdd sg13_hv_pmos w=1u l=0.4u          ; amplify only when selected
xena2 en_a_b sel_a avdd avdd sg13_hv_pmos w=1u l=0.4u
xena3 en_a_b phi_out enx_a avss sg13_hv_nmos w=1u l=0.45u
xena4 enx_a sel_a avss avss sg13_hv_nmos w=1u l=0.45u
xena5 en_a en_a_b avss avss sg13_hv_nmos w=1u l=0.45u
xena6 en_a en_a_b avdd avdd sg13_hv_pmos w=2u l=0.4u
xona cfb_a en_a vout avss sg13_hv_nmos w=2u l=0.45u              ; CFB to VOUT up to 2.4 V
xopa cfb_a en_a_b vout avdd sg13_hv_pmos w=4u l=0.4u

* Group b, 1 unit
xsb top_b sel_b sn avss sg13_hv_nmos w=2u l=0.45u
xpb top_b sel_b_b vref avss sg13_hv_nmos w=1u l=0.45u
xrb cfb_b phi_ref vref avss sg13_hv_nmos w=2u l=0.45u
xqb cfb_b sel_b_b vref avss sg13_hv_nmos w=1u l=0.45u
xenb1 en_b_b phi_out avdd avdd sg13_hv_pmos w=1u l=0.4u
xenb2 en_b_b sel_b avdd avdd sg13_hv_pmos w=1u l=0.4u
xenb3 en_b_b phi_out enx_b avss sg13_hv_nmos w=1u l=0.45u
xenb4 enx_b sel_b avss avss sg13_hv_nmos w=1u l=0.45u
xenb5 en_b en_b_b avss avss sg13_hv_nmos w=1u l=0.45u
xenb6 en_b en_b_b avdd avdd sg13_hv_pmos w=2u l=0.4u
xonb cfb_b en_b vout avss sg13_hv_nmos w=2u l=0.45u
xopb cfb_b en_b_b vout avdd sg13_hv_pmos w=4u l=0.4u

* Group c, 2 units, switches twice the unit's
xsc top_c g0_b sn avss sg13_hv_nmos w=4u l=0.45u
xpc top_c g0 vref avss sg13_hv_nmos w=1u l=0.45u
xrc cfb_c phi_ref vref avss sg13_hv_nmos w=4u l=0.45u
xqc cfb_c g0 vref avss sg13_hv_nmos w=1u l=0.45u
xenc1 en_c_b phi_out avdd avdd sg13_hv_pmos w=2u l=0.4u
xenc2 en_c_b g0_b avdd avdd sg13_hv_pmos w=2u l=0.4u
xenc3 en_c_b phi_out enx_c avss sg13_hv_nmos w=2u l=0.45u
xenc4 enx_c g0_b avss avss sg13_hv_nmos w=2u l=0.45u
xenc5 en_c en_c_b avss avss sg13_hv_nmos w=1u l=0.45u
xenc6 en_c en_c_b avdd avdd sg13_hv_pmos w=2u l=0.4u
xonc cfb_c en_c vout avss sg13_hv_nmos w=4u l=0.45u ng=2
xopc cfb_c en_c_b vout avdd sg13_hv_pmos w=8u l=0.4u ng=2

* Group d, 4 units, switches four times the unit's
xsd top_d g1_b sn avss sg13_hv_nmos w=8u l=0.45u ng=2
xpd top_d g1 vref avss sg13_hv_nmos w=1u l=0.45u
xrd cfb_d phi_ref vref avss sg13_hv_nmos w=8u l=0.45u ng=2
xqd cfb_d g1 vref avss sg13_hv_nmos w=1u l=0.45u
xend1 en_d_b phi_out avdd avdd sg13_hv_pmos w=4u l=0.4u          ; drives four times the gate
xend2 en_d_b g1_b avdd avdd sg13_hv_pmos w=4u l=0.4u
xend3 en_d_b phi_out enx_d avss sg13_hv_nmos w=4u l=0.45u
xend4 enx_d g1_b avss avss sg13_hv_nmos w=4u l=0.45u
xend5 en_d en_d_b avss avss sg13_hv_nmos w=2u l=0.45u
xend6 en_d en_d_b avdd avdd sg13_hv_pmos w=4u l=0.4u
xond cfb_d en_d vout avss sg13_hv_nmos w=8u l=0.45u ng=2
xopd cfb_d en_d_b vout avdd sg13_hv_pmos w=16u l=0.4u ng=4

* Wire loads
* BP: bottom plates of Cs over the substrate and about 100 um of Metal2, 15 fF
xcbp bp avss cparasitic c=15f
* SN: about 80 um of Metal4 from the plates to the switches and the OTA input, 5 fF
xcsn sn avss cparasitic c=5f
* about 30 um of Metal2 for each group's plates, 3 fF
xctopa top_a avss cparasitic c=3f
xctopb top_b avss cparasitic c=3f
xctopc top_c avss cparasitic c=3f
xctopd top_d avss cparasitic c=3f
xccfba cfb_a avss cparasitic c=3f
xccfbb cfb_b avss cparasitic c=3f
xccfbc cfb_c avss cparasitic c=3f
xccfbd cfb_d avss cparasitic c=3f
* phase lines across the array, about 60 um of Metal2, 6 fF
xcphr phi_ref avss cparasitic c=6f
xcpho phi_out avss cparasitic c=6f

.ends cds_stage
