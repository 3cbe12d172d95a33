* Follower tail bias

.subckt cdc_bias vdd vss ibias tail_ref tail_early

* Input diode
; strong inversion and long L hold the mirror ratio over the tail voltage range
xm_diode ibias ibias vss vss sg13_lv_nmos w=1u l=16u

* Vref tail, twelve units
; 12 uA holds the Vref pair's gm above 100 uS at 85 C without driving it into deep weak inversion
xm_ref1 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref2 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref3 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref4 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref5 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref6 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref7 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref8 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref9 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref10 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref11 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u
xm_ref12 tail_ref ibias vss vss sg13_lv_nmos w=1u l=16u

* Vearly tail, five units
xm_early1 tail_early ibias vss vss sg13_lv_nmos w=1u l=16u
xm_early2 tail_early ibias vss vss sg13_lv_nmos w=1u l=16u
xm_early3 tail_early ibias vss vss sg13_lv_nmos w=1u l=16u
xm_early4 tail_early ibias vss vss sg13_lv_nmos w=1u l=16u
xm_early5 tail_early ibias vss vss sg13_lv_nmos w=1u l=16u

* Wire estimates
cw_ibias ibias vss 5f
cw_tail_ref tail_ref vss 3f
cw_tail_early tail_early vss 3f
.ends
