* Discharge front end

* Loaded chain stage
* The PMOS is starved so that its ramp sets the delay, and the strong NMOS trips
* near its threshold, so the delay follows the rail through the PMOS current alone.
.subckt cdc_frontend_stage vss rail in out
; long L starves the charging current
xmp out in rail rail sg13_lv_pmos w=0.3u l=3u
; strong pull-down trips near threshold
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
; stage load, sets charge per edge and jitter
xcl out vss cap_cmim w=3.2u l=3.2u
.ends cdc_frontend_stage

* Signal or early branch
.subckt cdc_frontend_branch vdd vss rail step out
* Buffer step
; small first stage keeps the step load light
xmp1 stepb step vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1 stepb step vss vss sg13_lv_nmos w=0.5u l=0.13u
; drives both gates of the first stage
xmp2 drive stepb vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn2 drive stepb vss vss sg13_lv_nmos w=1u l=0.13u
cw_drive drive vss 1f ; wire estimate

* Chain on the rail
; six loaded stages, three ramps on each edge, so every load settles in time
x1 vss rail drive n1 cdc_frontend_stage
x2 vss rail n1 n2 cdc_frontend_stage
x3 vss rail n2 n3 cdc_frontend_stage
x4 vss rail n3 n4 cdc_frontend_stage
x5 vss rail n4 n5 cdc_frontend_stage
x6 vss rail n5 n6 cdc_frontend_stage

* Square up the last ramp
; starved PMOS, so it trips like the loaded stages
xmp7 n7 n6 rail rail sg13_lv_pmos w=0.3u l=3u
xmn7 n7 n6 vss vss sg13_lv_nmos w=0.5u l=0.13u
; fast rise into the level shifter
xmp8 n8 n7 rail rail sg13_lv_pmos w=1u l=0.13u
xmn8 n8 n7 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Shift to VDD
; weak cross-coupled pull-ups lose to the input pair at the lowest rail
xmp9 shiftb shift vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmp10 shift shiftb vdd vdd sg13_lv_pmos w=0.3u l=0.5u
; wide input pair for a rail down to 0.6 V
xmn9 shiftb n8 vss vss sg13_lv_nmos w=2u l=0.13u
xmn10 shift n7 vss vss sg13_lv_nmos w=2u l=0.13u

* Drive output
; sized for the converter input and wire
xmp11 out shiftb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn11 out shiftb vss vss sg13_lv_nmos w=0.75u l=0.13u
; dummy keeps both shifter nodes equally loaded
xmp12 spare shift vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmn12 spare shift vss vss sg13_lv_nmos w=0.75u l=0.13u
.ends cdc_frontend_branch

* NAND latch delay comparator
* Each latch gate also holds its own low state while the other input is still high,
* so the decision stays until both chain outputs are low, whichever clears first.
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
