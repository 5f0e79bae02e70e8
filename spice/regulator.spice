.subckt regulator vdd vss vreg vreg_fb i_cp i_bias i_cmp por por_n

* beta multiplier
* weak inversion near 2 uA a branch, l=4u on the mirrors for matching
xmp1 bm_ptop1 bm_pgate vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp2 bm_ptop2 bm_pgate vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp3 bm_ncas bm_pcas bm_ptop1 vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp4 bm_pgate bm_pcas bm_ptop2 vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn3 bm_ngate bm_ncas bm_nbot1 vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn4 bm_pcas bm_ncas bm_nbot2 vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn1 bm_nbot1 bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn2a bm_nbot2 bm_ngate bm_src vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn2b bm_nbot2 bm_ngate bm_src vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn2c bm_nbot2 bm_ngate bm_src vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn2d bm_nbot2 bm_ngate bm_src vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* about 0.4 v across each, enough to hold the cascoded devices in saturation
xrc bm_pgate bm_pcas vss rhigh w=1u l=130u
xrd bm_ncas bm_ngate vss rhigh w=1u l=130u
* sets 2 uA with 80 mv across it
xrs bm_src vss vss rppd w=1u l=150u
xcbm bm_ngate vss cap_cmim w=10u l=10u

* start-up
* the pull-up never depends on vreg, so a high vreg cannot hold the core off
xmsu1 su_mid su_mid vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* four l=10u units in series on one bulk, so the pull-up is 40 um long within the kit's validated
* 10 um; about 0.65 uA at tt
xmsu2a su_stack1 vss su_mid su_mid sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsu2b su_stack2 vss su_stack1 su_mid sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsu2c su_stack3 vss su_stack2 su_mid sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsu2d su_gate vss su_stack3 su_mid sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsu3a su_gate bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsu3b su_gate bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsu4 bm_pgate su_gate vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference
* two gate-source drops against the ptat drop of xra, flat at tt
xmp5 ref_ptop bm_pgate vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp6 ref_top bm_pcas ref_ptop vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr1a ref_top ref_top ref_mid vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmr1b ref_top ref_top ref_mid vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmr2a ref_mid ref_mid ref_low vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmr2b ref_mid ref_mid ref_low vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xra1 ref_low ref_r1 vss rppd w=1u l=175u
xra2 ref_r1 ref_r2 vss rppd w=1u l=175u
xra3 ref_r2 ref_r3 vss rppd w=1u l=175u
xra4 ref_r3 vss vss rppd w=1u l=175u
* filter for the amplifier input, short enough not to slow the start
xrf ref_top vref vss rhigh w=1u l=100u
xcref vref vss cap_cmim w=20u l=20u

* i_bias sink
xmb1c i_bias bm_ncas ib_a vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb1 ib_a bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2c i_bias bm_ncas ib_b vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2 ib_b bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* error amplifier
* 8 uA tail, so the loop crosses near 3 MHz and vreg holds 3 % through a 1 us supply step
xmt1c ea_tail bm_ncas ea_ta vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt1 ea_ta bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt2c ea_tail bm_ncas ea_tb vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt2 ea_tb bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt3c ea_tail bm_ncas ea_tc vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt3 ea_tc bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt4c ea_tail bm_ncas ea_td vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt4 ea_td bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmi1 ea_diode fb ea_tail vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmi2 pass_gate vref ea_tail vss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xml1 ea_diode ea_diode vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xml2 pass_gate ea_diode vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* miller compensation
* 1.8 pF with a 20 kohm zero resistor keeps 70 degrees at a 3 MHz crossover
xcc pass_gate comp_mid cap_cmim w=35u l=35u
xrz comp_mid vreg vss rppd w=1u l=80u

* pass device and decoupling
* 0.6 V dropout at 3.0 V with 200 uA and the ring's peaks
xmpass1 vreg pass_gate vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpass2 vreg pass_gate vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpass3 vreg pass_gate vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpass4 vreg pass_gate vdd vdd sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcdec1 vreg vss cap_cmim w=70u l=70u
xcdec2 vreg vss cap_cmim w=70u l=70u

* divider
* about 3 uA, vreg = 603/500 vref; rail bad below 0.901 of it (fb_good), good again above 0.951 (fb_release)
xrt vreg_fb fb_good vss rhigh w=1u l=48u
xrg fb_good fb_release vss rhigh w=1u l=29u
xrh fb_release fb vss rhigh w=1u l=26u
xrb1 fb div1 vss rhigh w=1u l=100u
xrb2 div1 div2 vss rhigh w=1u l=100u
xrb3 div2 div3 vss rhigh w=1u l=100u
xrb4 div3 div4 vss rhigh w=1u l=100u
xrb5 div4 vss vss rhigh w=1u l=100u

* i_cp generator
* i_cp = v_sg(xmpa) / r, 5 uA at tt; xmpa has the sensor's length
xrcp1 vreg cp_r1 vss rppd w=1u l=180u
xrcp2 cp_r1 cp_r2 vss rppd w=1u l=180u
xrcp3 cp_r2 cp_r3 vss rppd w=1u l=180u
xrcp4 cp_r3 cp_gate vss rppd w=1u l=180u
xmpa cp_drain cp_gate vreg vreg sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* wide so that cp_drain keeps 0.3 V for xmna at the slow corner
xmpb1 cp_diode cp_drain cp_gate cp_gate sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpb2 cp_diode cp_drain cp_gate cp_gate sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmna cp_drain cp_diode vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnb cp_diode cp_diode vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmno i_cp cp_diode vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xccp cp_drain vss cap_cmim w=10u l=10u

* i_cp start-up
* a stack like xmsu2a to xmsu2d, about 0.55 uA at tt
xmcs1a cp_stack1 vss vreg vreg sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcs1b cp_stack2 vss cp_stack1 vreg sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcs1c cp_stack3 vss cp_stack2 vreg sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcs1d cp_start vss cp_stack3 vreg sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcs2 cp_start cp_diode vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcs3 cp_drain cp_start vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* i_cmp source
* 2 uA from the core, mirrored 2:5 on vreg
xmcm1c cm_diode bm_ncas cm_a vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcm1 cm_a bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcd1 cm_diode cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcd2 cm_diode cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmco1 i_cmp cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmco2 i_cmp cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmco3 i_cmp cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmco4 i_cmp cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmco5 i_cmp cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rail-good threshold select
* the lower tap while por is asserted gives 5 % of hysteresis; gates only, so the taps stay exact
xmsg1 fb_good por_n rg_in vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsg2 fb_good por rg_in vreg sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsr1 fb_release por rg_in vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsr2 fb_release por_n rg_in vreg sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rail-good comparator
* rg_out rises only while the rail's tap is above ref_top; when vreg leaves its mirror no
* headroom the tail pulls rg_out low, which reads as bad too
xmgtc rg_tail bm_ncas rg_ta vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmgt rg_ta bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmg1 rg_out ref_top rg_tail vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg2 rg_diode rg_in rg_tail vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmgl1 rg_diode rg_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgl2 rg_out rg_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rail-bad stage
* the first stage only swings down to its tail near 1.1 V, so a pmos makes the logic level;
* its pull-down is a long nmos on vreg, weak enough that any low rg_out wins
xmgr rail_bad rg_out vreg vreg sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgra rail_bad vreg rb_mid vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgrb rb_mid vreg vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* good pull-up
* 2 uA copied from i_cmp's mirror, so only a live core can raise good, and only while neither
* the rail nor the headroom reads bad
xmgb1 good_top cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgb2 good_top cm_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgh good_mid head_bad good_top vreg sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmgq good rail_bad good_mid vreg sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bad-condition filter
* 2 Mohm against 0.36 pF, so a fault must last about 0.5 us before por asserts; a resistor,
* so that good falls whatever vdd does to the core's bias
xrgd1 good gd1 vss rhigh w=1u l=105u
xrgd2 gd1 gd2 vss rhigh w=1u l=105u
xrgd3 gd2 gd3 vss rhigh w=1u l=105u
xrgd4 gd3 gd4 vss rhigh w=1u l=105u
xrgd5 gd4 gd5 vss rhigh w=1u l=105u
xrgd6 gd5 gd6 vss rhigh w=1u l=105u
xrgd7 gd6 gd7 vss rhigh w=1u l=105u
xrgd8 gd7 gd8 vss rhigh w=1u l=105u
xrgd9 gd8 gd9 vss rhigh w=1u l=105u
xrgd10 gd9 gd10 vss rhigh w=1u l=105u
xrgd11 gd10 gd11 vss rhigh w=1u l=105u
xrgd12 gd11 gd12 vss rhigh w=1u l=105u
xrgd13 gd12 gd13 vss rhigh w=1u l=105u
xrgd14 gd13 vss vss rhigh w=1u l=105u
* gate capacitors, because a mim capacitor here stopped the 1 ms ramp with a time step too small
xcgood vss good vss vss sg13_hv_nmos w=9u l=9u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* headroom comparator
* a tap of vdd against ref_top: release above 1.348 vref, bad again below 1.308 vref, which
* keeps the release under 3.0 V at ss with bcs passives, 125 C (vref 2.20 V), and the bad level above
* the supply at which the regulator still holds vreg; xmhs shorts the bottom three units while por is asserted
xrhv1 vdd hv1 vss rhigh w=1u l=24u
xrhv2 hv1 hv2 vss rhigh w=1u l=24u
xrhv3 hv2 hv3 vss rhigh w=1u l=24u
xrhv4 hv3 hv4 vss rhigh w=1u l=24u
xrhv5 hv4 hv5 vss rhigh w=1u l=24u
xrhv6 hv5 hv6 vss rhigh w=1u l=24u
xrhv7 hv6 hv7 vss rhigh w=1u l=24u
xrhv8 hv7 hr_tap vss rhigh w=1u l=24u
xrhv9 hr_tap hb1 vss rhigh w=1u l=24u
xrhv10 hb1 hb2 vss rhigh w=1u l=24u
xrhv11 hb2 hb3 vss rhigh w=1u l=24u
xrhv12 hb3 hb4 vss rhigh w=1u l=24u
xrhv13 hb4 hb5 vss rhigh w=1u l=24u
xrhv14 hb5 hb6 vss rhigh w=1u l=24u
xrhv15 hb6 hb7 vss rhigh w=1u l=24u
xrhv16 hb7 hb8 vss rhigh w=1u l=24u
xrhv17 hb8 hb9 vss rhigh w=1u l=24u
xrhv18 hb9 hb10 vss rhigh w=1u l=24u
xrhv19 hb10 hb11 vss rhigh w=1u l=24u
xrhv20 hb11 hb12 vss rhigh w=1u l=24u
xrhv21 hb12 hb13 vss rhigh w=1u l=24u
xrhv22 hb13 hb14 vss rhigh w=1u l=24u
xrhv23 hb14 hb15 vss rhigh w=1u l=24u
xrhv24 hb15 hb16 vss rhigh w=1u l=24u
xrhv25 hb16 hb17 vss rhigh w=1u l=24u
xrhv26 hb17 hb18 vss rhigh w=1u l=24u
xrhv27 hb18 hb19 vss rhigh w=1u l=24u
xrhv28 hb19 hb20 vss rhigh w=1u l=24u
xrhv29 hb20 hb21 vss rhigh w=1u l=24u
xrhv30 hb21 hb22 vss rhigh w=1u l=24u
xrhv31 hb22 hr_short vss rhigh w=1u l=24u
xrhv32 hr_short hs1 vss rhigh w=1u l=24u
xrhv33 hs1 hs2 vss rhigh w=1u l=24u
xrhv34 hs2 vss vss rhigh w=1u l=24u
xmhs hr_short por vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhtc hr_tail bm_ncas hr_ta vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmht hr_ta bm_ngate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmh1 hr_out ref_top hr_tail vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmh2 hr_diode hr_tap hr_tail vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmhl1 hr_diode hr_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhl2 hr_out hr_diode vreg vreg sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmhb head_bad hr_out vreg vreg sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhba head_bad vreg hb_mid vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhbb hb_mid vreg vss vss sg13_hv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgn not_good good vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgp not_good good vreg vreg sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* por delay
* about 0.13 uA, a copy of i_cp, into 0.4 pF gives 3 to 4 us of rail-good before release
xmdb dly_src cp_gate vreg vreg sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmds delay not_good dly_src vreg sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdr delay not_good vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcdly delay vss cap_cmim w=16u l=16u
xmv1n por_n1 delay vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv1p por_n1 delay vreg vreg sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv2n por_n por_n1 vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmv2p por_n por_n1 vreg vreg sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmv3n por por_n vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* a weak pull-up, so that por rises well after por_n has fallen; the converter takes por_n as
* its enable, so clk is low before por reads as asserted, even on a rail of 0.9 V
xmv3p por por_n vreg vreg sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
xw1 bm_pgate vss cparasitic c=5f
xw2 bm_pcas vss cparasitic c=3f
xw3 bm_ncas vss cparasitic c=8f
xw4 bm_ngate vss cparasitic c=10f
xw5 ref_top vss cparasitic c=4f
xw6 vref vss cparasitic c=3f
xw7 fb vss cparasitic c=3f
xw8 fb_good vss cparasitic c=3f
xw21 fb_release vss cparasitic c=3f
xw22 rg_in vss cparasitic c=2f
xw9 ea_tail vss cparasitic c=3f
xw10 ea_diode vss cparasitic c=3f
xw11 pass_gate vss cparasitic c=5f
xw12 cp_gate vss cparasitic c=3f
xw13 cp_drain vss cparasitic c=3f
xw14 cp_diode vss cparasitic c=4f
xw15 cm_diode vss cparasitic c=4f
xw16 rg_out vss cparasitic c=2f
xw17 good vss cparasitic c=2f
xw18 not_good vss cparasitic c=2f
xw19 delay vss cparasitic c=2f
xw20 por vss cparasitic c=5f
xw29 por_n vss cparasitic c=3f
xw23 hr_tap vss cparasitic c=3f
xw24 hr_out vss cparasitic c=2f
xw26 rail_bad vss cparasitic c=2f
xw27 head_bad vss cparasitic c=2f
xw25 good_mid vss cparasitic c=1f
xw28 good_top vss cparasitic c=1f

.ends
