* Discharge front end

* Signal or early branch
.subckt cdc_frontend_branch vdd vss rail step out
* Buffer step
xmp1 stepb step vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn1 stepb step vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp2 arm stepb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmn2 arm stepb vss vss sg13_lv_nmos w=0.6u l=0.13u

* Delay the clearing edge
; starved stage, a few ns on both edges
xmp3 armb_late arm vdd vdd sg13_lv_pmos w=0.15u l=4u
xmn3 armb_late arm vss vss sg13_lv_nmos w=0.15u l=4u
xmp4 arm_late armb_late vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn4 arm_late armb_late vss vss sg13_lv_nmos w=0.15u l=0.13u

* Combine both edges
* The measured edge passes at once and the clearing edge waits for the late copy,
* so the completion switch is open before the load is pulled down.
xmp5 hold arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmp6 release arm_late hold vdd sg13_lv_pmos w=0.6u l=0.13u
xmn5 release arm vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn6 release arm_late vss vss sg13_lv_nmos w=0.3u l=0.13u

* Square up the drive
xmp7 releaseb release vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn7 releaseb release vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp8 drive releaseb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn8 drive releaseb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp9 enable drive vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn9 enable drive vss vss sg13_lv_nmos w=0.3u l=0.13u
cw_drive drive vss 1f ; wire estimate

* Charge the load from the rail
; long channel sets the charging current, bulk on the rail
xmp10 load drive rail rail sg13_lv_pmos w=0.15u l=0.6u
; stacked short pull-down leaks little while the load sits at the rail
xmn10 load drive pull vss sg13_lv_nmos w=0.15u l=0.13u
xmn11 pull drive vss vss sg13_lv_nmos w=0.15u l=0.13u
xload load vss cap_cmim w=10.6u l=10.6u
cw_load load vss 0.5f ; wire estimate

* Finish charging after the trip
xmp11 load complete_b rail rail sg13_lv_pmos w=0.15u l=0.13u
xmp12 complete_b arm vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp13 complete_b out vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmn12 complete_b arm series vss sg13_lv_nmos w=0.3u l=0.13u
xmn13 series out vss vss sg13_lv_nmos w=0.3u l=0.13u

* Set the trip level at half of VDD
* A capacitive divider from the enable edge sets the level without a standing current,
* so the trip point follows VDD and not the NMOS threshold. The bottom capacitor is drawn
* smaller by the gate and junction on the level node.
xtop enable level cap_cmim w=4.2u l=4.2u
xbottom level vss cap_cmim w=4.05u l=4.05u
xmn14 level drive vss vss sg13_lv_nmos w=0.15u l=0.13u

* Shift to VDD
; about 1 fF of gate on the load, wide enough to trip fast at ss_cold
xmn15 sense load tail vss sg13_lv_nmos w=0.6u l=0.13u
xmn16 mirror level tail vss sg13_lv_nmos w=0.6u l=0.13u
; long tail limits the current while enabled
xmn17 tail enable vss vss sg13_lv_nmos w=0.15u l=2u
xmp14 mirror mirror upper vdd sg13_lv_pmos w=0.3u l=0.5u
xmp15 sense mirror upper vdd sg13_lv_pmos w=0.3u l=0.5u
xmp16 sense enable vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Hold the decision
* The output cuts the mirror from VDD once it has tripped, so the shifter draws current
* only until the trip, and a weak keeper holds the sense node low until the reset overrides it.
xmp18 upper out vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn19 sense out vss vss sg13_lv_nmos w=0.15u l=1u

* Drive output
xmp17 out sense vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xmn18 out sense vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends cdc_frontend_branch

* NAND latch delay comparator
* Each latch gate also holds its own low state while the other input is still high,
* so the decision stays until both branch outputs are low, whichever clears first.
.subckt cdc_frontend_comparator vdd vss early sig lead
* Early side
; data input at the bottom of the stack, same in both gates,
; NMOS wider than the PMOS for stacks of up to three
xmn1 first second stack1 vss sg13_lv_nmos w=0.8u l=0.13u
xmn2 stack1 early vss vss sg13_lv_nmos w=0.8u l=0.13u
xmn3 stack1 firstb stack2 vss sg13_lv_nmos w=0.8u l=0.13u
xmn4 stack2 sig vss vss sg13_lv_nmos w=0.8u l=0.13u
; single pull-up at minimum, series pair at twice that
xmp1 first second vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmp2 hold1 early vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmp3 first firstb hold1 vdd sg13_lv_pmos w=1.2u l=0.13u
xmp4 first sig hold1 vdd sg13_lv_pmos w=1.2u l=0.13u

* Signal side
; mirror of the early side
xmn5 second first stack3 vss sg13_lv_nmos w=0.8u l=0.13u
xmn6 stack3 sig vss vss sg13_lv_nmos w=0.8u l=0.13u
xmn7 stack3 secondb stack4 vss sg13_lv_nmos w=0.8u l=0.13u
xmn8 stack4 early vss vss sg13_lv_nmos w=0.8u l=0.13u
xmp5 second first vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmp6 hold2 sig vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmp7 second secondb hold2 vdd sg13_lv_pmos w=1.2u l=0.13u
xmp8 second early hold2 vdd sg13_lv_pmos w=1.2u l=0.13u

* Invert both latch nodes
; light load on the latch
xmp9 firstb first vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn9 firstb first vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp10 secondb second vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmn10 secondb second vss vss sg13_lv_nmos w=0.3u l=0.13u

* Gate the decision
; lead rises only once first is low and second high, so a near-tie gives no glitch
xmp11 lead_mid first vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmp12 lead secondb lead_mid vdd sg13_lv_pmos w=1.2u l=0.13u
xmn11 lead first vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn12 lead secondb vss vss sg13_lv_nmos w=0.3u l=0.13u
; mirror gate loads the latch symmetrically
xmp13 lag_mid second vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmp14 lag firstb lag_mid vdd sg13_lv_pmos w=1.2u l=0.13u
xmn13 lag second vss vss sg13_lv_nmos w=0.3u l=0.13u
xmn14 lag firstb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends cdc_frontend_comparator

.subckt cdc_frontend vdd vss vcx vearly step sig early lead
* Signal and early branches
xsignal vdd vss vcx step sig cdc_frontend_branch
xearly vdd vss vearly step early cdc_frontend_branch

* Compare edges
xcompare vdd vss early sig lead cdc_frontend_comparator

* Wire loads
cw_vcx vcx vss 5f ; wire estimate, long route from the mux
cw_vearly vearly vss 5f ; wire estimate, long route from the follower
cw_step step vss 3f ; wire estimate
cw_sig sig vss 3f ; wire estimate
cw_early early vss 3f ; wire estimate
cw_lead lead vss 2f ; wire estimate
.ends cdc_frontend
