* Nested cells for the instance count
.subckt unit_run top bottom vss
xr1 top middle vss rppd w=0.5u l=9u
xr2 middle bottom vss rppd
+ w=0.5u l=9u
.ends

.subckt divider vdd vss tap
* xr_comment tap vss vss rppd w=0.5u l=9u
xr_top vdd upper vss rppd w=0.5u l=9u m=8 ; one instance with a multiplier
xrun1 upper tap vss unit_run
xrun2 tap lower vss unit_run
xrun3 lower vss vss unit_run
xm_switch tap gate vss vss sg13_lv_nmos w=1u l=0.13u
xc_filter tap vss cap_cmim w=10u l=10u
.ends
