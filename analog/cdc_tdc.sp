* Gated-ring time-to-digital converter

* Ring stage
* The b input is tied high in every stage but the first, where it carries the enable.
.subckt cdc_tdc_stage a b y vdd vss
* two fingers halve the drain load on the ring node
xpa y a vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* minimum width; conducts only while the ring is held at rest
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* signal device next to the output; 2.4u against 3u PMOS balances rise and fall
xna y a mid vss sg13_lv_nmos w=2.4u l=0.13u ng=2
* wide so that the stack acts as a single device
xnb mid b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
.ends

* Ring tap
* small input so that the ring node keeps its speed
.subckt cdc_tdc_tap a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

* Logic gates
* unit inverter, PMOS twice the NMOS for equal drive
.subckt cdc_tdc_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends

* four times the unit inverter, for clock and clear fan-out
.subckt cdc_tdc_inv4 a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2
xn y a vss vss sg13_lv_nmos w=1.68u l=0.13u ng=2
.ends

* unit PMOS
.subckt cdc_tdc_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u
* doubled for the series stack
xna y a mid vss sg13_lv_nmos w=0.84u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.84u l=0.13u
.ends

* unit PMOS
.subckt cdc_tdc_nand3 a b c y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.84u l=0.13u
* tripled for the series stack
xna y a mid1 vss sg13_lv_nmos w=1.26u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=1.26u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=1.26u l=0.13u
.ends

.subckt cdc_tdc_nor2 a b y vdd vss
* twice the unit PMOS for the series stack
xpa mid a vdd vdd sg13_lv_pmos w=1.68u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=1.68u l=0.13u
* unit NMOS
xna y a vss vss sg13_lv_nmos w=0.42u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.42u l=0.13u
.ends

* Transmission gate, on while en is high
* small devices, the gate drives only latch nodes
.subckt cdc_tdc_pass a y en enb vdd vss
xn a en y vss sg13_lv_nmos w=0.42u l=0.13u
xp a enb y vdd sg13_lv_pmos w=0.6u l=0.13u
.ends

* Flip-flop core
* Master-slave flip-flop on the rising edge of ck, cleared to 0 by rst. The slave feedback node is the
* inverted output.
.subckt cdc_tdc_core d ckb ckd rst rstb state stateb vdd vss
* master, open while the clock is low
xmin d m1 ckb ckd vdd vss cdc_tdc_pass
xmnand m1 rstb m2 vdd vss cdc_tdc_nand2
xmfb m2 mf vdd vss cdc_tdc_inv
xmhold mf m1 ckd ckb vdd vss cdc_tdc_pass

* slave, open while the clock is high
xsin m2 s1 ckd ckb vdd vss cdc_tdc_pass
xsnor s1 rst state vdd vss cdc_tdc_nor2
xsfb state stateb vdd vss cdc_tdc_inv
xshold stateb s1 ckb ckd vdd vss cdc_tdc_pass
.ends

* Flip-flop with its own clock buffers
.subckt cdc_tdc_flop d ck rst rstb q qb vdd vss
xckb ck ckb vdd vss cdc_tdc_inv
xckd ckb ckd vdd vss cdc_tdc_inv
xcore d ckb ckd rst rstb state qb vdd vss cdc_tdc_core
xq qb q vdd vss cdc_tdc_inv
.ends

* Sampling latch
* Transparent while en is high, so it shows the ring at rest during clr; q is the inverse of d.
* Only a small inverter loads the input node, so the latch follows the ring tap closely; the output
* is taken after the hold loop.
.subckt cdc_tdc_hold d en enb q vdd vss
xin d l1 en enb vdd vss cdc_tdc_pass
xloop l1 lb vdd vss cdc_tdc_tap
xfb lb lf vdd vss cdc_tdc_inv
xhold lf l1 enb en vdd vss cdc_tdc_pass
xq lf q vdd vss cdc_tdc_inv
.ends

.subckt cdc_tdc vdd vss start stop clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ c0 c1 c2 c3 c4 c5 c6 ovf corr hit

* Input buffers
xstarta start startb vdd vss cdc_tdc_inv
xstartb startb started vdd vss cdc_tdc_inv
xstopa stop stopb vdd vss cdc_tdc_inv
xstopb stopb sample vdd vss cdc_tdc_inv4
xclra clr clrb vdd vss cdc_tdc_inv
xclrb clrb clear vdd vss cdc_tdc_inv4
xclrc clear clearb vdd vss cdc_tdc_inv4

* Sampling gate
* Close every latch at the stop edge and keep them closed through hit until clr.
xgate sample hit gaten vdd vss cdc_tdc_nor2
xgateb gaten gateb vdd vss cdc_tdc_inv4
xgated gateb gate vdd vss cdc_tdc_inv4

* Ring enable
* Delay the stop by eight inverters so that every sampling latch has closed before the ring is forced to rest.
xstopc sample stopc vdd vss cdc_tdc_inv
xstopd stopc stopd vdd vss cdc_tdc_inv
xstope stopd stope vdd vss cdc_tdc_inv
xstopf stope stopf vdd vss cdc_tdc_inv
xstopg stopf stopg vdd vss cdc_tdc_inv
xstoph stopg stoph vdd vss cdc_tdc_inv
xstopi stoph stopi vdd vss cdc_tdc_inv
xstopj stopi stopj vdd vss cdc_tdc_inv
xrun stopj hit running vdd vss cdc_tdc_nor2
xenb started running clrb enableb vdd vss cdc_tdc_nand3
xen enableb enable vdd vss cdc_tdc_inv

* Gated ring
xs0 n14 enable n0 vdd vss cdc_tdc_stage
xs1 n0 vdd n1 vdd vss cdc_tdc_stage
xs2 n1 vdd n2 vdd vss cdc_tdc_stage
xs3 n2 vdd n3 vdd vss cdc_tdc_stage
xs4 n3 vdd n4 vdd vss cdc_tdc_stage
xs5 n4 vdd n5 vdd vss cdc_tdc_stage
xs6 n5 vdd n6 vdd vss cdc_tdc_stage
xs7 n6 vdd n7 vdd vss cdc_tdc_stage
xs8 n7 vdd n8 vdd vss cdc_tdc_stage
xs9 n8 vdd n9 vdd vss cdc_tdc_stage
xs10 n9 vdd n10 vdd vss cdc_tdc_stage
xs11 n10 vdd n11 vdd vss cdc_tdc_stage
xs12 n11 vdd n12 vdd vss cdc_tdc_stage
xs13 n12 vdd n13 vdd vss cdc_tdc_stage
xs14 n13 vdd n14 vdd vss cdc_tdc_stage

* Ring taps
xt0 n0 t0 vdd vss cdc_tdc_tap
xt1 n1 t1 vdd vss cdc_tdc_tap
xt2 n2 t2 vdd vss cdc_tdc_tap
xt3 n3 t3 vdd vss cdc_tdc_tap
xt4 n4 t4 vdd vss cdc_tdc_tap
xt5 n5 t5 vdd vss cdc_tdc_tap
xt6 n6 t6 vdd vss cdc_tdc_tap
xt7 n7 t7 vdd vss cdc_tdc_tap
xt8 n8 t8 vdd vss cdc_tdc_tap
xt9 n9 t9 vdd vss cdc_tdc_tap
xt10 n10 t10 vdd vss cdc_tdc_tap
xt11 n11 t11 vdd vss cdc_tdc_tap
xt12 n12 t12 vdd vss cdc_tdc_tap
xt13 n13 t13 vdd vss cdc_tdc_tap
xt14 n14 t14 vdd vss cdc_tdc_tap

* Sampling latches
xq0 t0 gate gateb q0 vdd vss cdc_tdc_hold
xq1 t1 gate gateb q1 vdd vss cdc_tdc_hold
xq2 t2 gate gateb q2 vdd vss cdc_tdc_hold
xq3 t3 gate gateb q3 vdd vss cdc_tdc_hold
xq4 t4 gate gateb q4 vdd vss cdc_tdc_hold
xq5 t5 gate gateb q5 vdd vss cdc_tdc_hold
xq6 t6 gate gateb q6 vdd vss cdc_tdc_hold
xq7 t7 gate gateb q7 vdd vss cdc_tdc_hold
xq8 t8 gate gateb q8 vdd vss cdc_tdc_hold
xq9 t9 gate gateb q9 vdd vss cdc_tdc_hold
xq10 t10 gate gateb q10 vdd vss cdc_tdc_hold
xq11 t11 gate gateb q11 vdd vss cdc_tdc_hold
xq12 t12 gate gateb q12 vdd vss cdc_tdc_hold
xq13 t13 gate gateb q13 vdd vss cdc_tdc_hold
xq14 t14 gate gateb q14 vdd vss cdc_tdc_hold

* Stop flag
xhit vdd sample clear clearb hit hitb vdd vss cdc_tdc_flop

* Turn clock
* The counter runs from the sampling latch of the last stage, so the count always agrees with q14 and no
* correction is needed; corr is tied low.
xcountb q14 countb vdd vss cdc_tdc_inv
xcount countb count vdd vss cdc_tdc_inv
* unit NMOS holds the output low
xcorr corr vdd vss vss sg13_lv_nmos w=0.42u l=0.13u

* Turn counter
xc0 cb0 count clear clearb c0 cb0 vdd vss cdc_tdc_flop
xc1 cb1 cb0 clear clearb c1 cb1 vdd vss cdc_tdc_flop
xc2 cb2 cb1 clear clearb c2 cb2 vdd vss cdc_tdc_flop
xc3 cb3 cb2 clear clearb c3 cb3 vdd vss cdc_tdc_flop
xc4 cb4 cb3 clear clearb c4 cb4 vdd vss cdc_tdc_flop
xc5 cb5 cb4 clear clearb c5 cb5 vdd vss cdc_tdc_flop
xc6 cb6 cb5 clear clearb c6 cb6 vdd vss cdc_tdc_flop

* Sticky overflow on the wrap from 127 to 0
xovf vdd cb6 clear clearb ovf ovfb vdd vss cdc_tdc_flop

* Wire loads
* wire estimate, ring folded so that every node has the same length
cw_n0 n0 vss 1f
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
cw_n4 n4 vss 1f
cw_n5 n5 vss 1f
cw_n6 n6 vss 1f
cw_n7 n7 vss 1f
cw_n8 n8 vss 1f
cw_n9 n9 vss 1f
cw_n10 n10 vss 1f
cw_n11 n11 vss 1f
cw_n12 n12 vss 1f
cw_n13 n13 vss 1f
cw_n14 n14 vss 1f
* wire estimate, gate and clear trees across 15 latches and 9 flip-flops
cw_sample sample vss 3f
cw_gate gate vss 5f
cw_gateb gateb vss 5f
cw_clear clear vss 5f
cw_clearb clearb vss 5f
* wire estimate
cw_enable enable vss 2f
cw_count count vss 2f
.ends
