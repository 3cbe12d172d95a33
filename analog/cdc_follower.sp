* Reference follower amplifier

.subckt cdc_follower vdd vss inp inn out tail

* Input pair
; weak inversion for gm at 85 C, long channels for output resistance
xm_input_plus mirror inp tail vss sg13_lv_nmos w=96u l=8u ng=8
xm_input_minus out inn tail vss sg13_lv_nmos w=96u l=8u ng=8

* Mirror load
; wide for low Vsg, which leaves the Vearly pair drain headroom at ss_cold
xm_mirror_diode mirror mirror vdd vdd sg13_lv_pmos w=256u l=4u ng=16
xm_mirror_out out mirror vdd vdd sg13_lv_pmos w=256u l=4u ng=16

* Wire estimates
cw_mirror mirror vss 3f
cw_tail tail vss 5f
cw_out out vss 5f
.ends
