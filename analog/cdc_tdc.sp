* Gated-ring time-to-digital converter

* Ring stage
* The b input carries the enable in the first stage only.
.subckt cdc_tdc_first a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* minimum width, conducts only while the ring is held at rest
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna y a mid vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends

* Same stage with b tied high
.subckt cdc_tdc_stage a y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a mid vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid vdd vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends

* Edge-triggered flip-flop core
* True single-phase flip-flop, sampling d on the rising clock edge. out is the inverse of the sampled d,
* driven while clock is high and held on its node while clock is low.
.subckt cdc_tdc_core d clock first second out vdd vss
* input stage, transparent while clock is low
* A wide pull-up against a narrow pull-down brings the sampling instant of falling data close to that of
* rising data.
xp1 up1 d vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 first clock up1 vdd sg13_lv_pmos w=2u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.15u l=0.13u
* precharge stage, evaluates while clock is high
* a small data device keeps the load on first low, a wide clock device discharges second quickly
xp3 second clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 second first low2 vss sg13_lv_nmos w=0.2u l=0.13u
xn3 low2 clock vss vss sg13_lv_nmos w=2u l=0.13u
* output stage
xp4 out second vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn4 out second low3 vss sg13_lv_nmos w=0.6u l=0.13u
xn5 low3 clock vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

* Sampling flip-flop core
* Samples d on the rising clock edge. out is the inverse of the sampled d, driven while clock is high and
* held on its node while clock is low. The input stage is a clocked inverter cut on both sides, by clock in
* its pull-up and by open in its pull-down, so that rising and falling data are frozen at the same instant.
* open is clock inverted, high while the stage is transparent.
.subckt cdc_tdc_capture d clock open out vdd vss
* input stage, transparent while clock is low
xp1 up1 d vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xp2 first clock up1 vdd sg13_lv_pmos w=1.4u l=0.13u
xn1 down1 d vss vss sg13_lv_nmos w=1u l=0.13u
xn6 first open down1 vss sg13_lv_nmos w=1u l=0.13u
* precharge stage, evaluates while clock is high
* The stage starts to evaluate before the input stage is cut, so a narrow data device keeps the discharge
* small while first may still fall.
xp3 second clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 second first low2 vss sg13_lv_nmos w=0.2u l=0.13u
xn3 low2 clock vss vss sg13_lv_nmos w=2u l=0.13u
* output stage
xp4 out second vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn4 out second low3 vss sg13_lv_nmos w=0.6u l=0.13u
xn5 low3 clock vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

* Sampling flip-flop, cleared to a ring level of 1
.subckt cdc_tdc_sample_high d clock open clear clearb q vdd vss
xcore d clock open out vdd vss cdc_tdc_capture
* clock falls two gate delays after clear rises, and from then on nothing drives out
xnc out clear vss vss sg13_lv_nmos w=0.3u l=0.13u
xpq q out vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnq q out vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

* Sampling flip-flop, cleared to a ring level of 0
.subckt cdc_tdc_sample_low d clock open clear clearb q vdd vss
xcore d clock open out vdd vss cdc_tdc_capture
xpc out clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpq q out vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnq q out vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

* Counter stage
* True single-phase toggle on the rising edge of clock, so q counts the falling edges of the previous stage's
* q. The clock rests high, which lets clear force the precharge node low without a fight. The keeper holds
* the precharge node high for as long as the clock stays high, which can be a whole reading in the upper
* stages.
.subckt cdc_tdc_toggle clock clear q carry vdd vss
* input stage, transparent while clock is low
xp1 up1 carry vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 first clock up1 vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 first carry vss vss sg13_lv_nmos w=0.3u l=0.13u
* precharge stage
xp3 second clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 second first low2 vss sg13_lv_nmos w=0.8u l=0.13u
xn3 low2 clock vss vss sg13_lv_nmos w=0.8u l=0.13u
* output stage
xp4 carry second vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn4 carry second low3 vss sg13_lv_nmos w=0.6u l=0.13u
xn5 low3 clock vss vss sg13_lv_nmos w=0.6u l=0.13u
xnc second clear vss vss sg13_lv_nmos w=0.5u l=0.13u
* weak keeper
xpk second carry vdd vdd sg13_lv_pmos w=0.15u l=2u
xpq q carry vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnq q carry vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends

.subckt cdc_tdc vdd vss start stop clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ c0 c1 c2 c3 c4 c5 c6 ovf corr hit

* Input buffers
xpstart startb start vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnstart startb start vss vss sg13_lv_nmos w=0.42u l=0.13u
xpstop stopb stop vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnstop stopb stop vss vss sg13_lv_nmos w=0.42u l=0.13u
xpclra clearb clr vdd vdd sg13_lv_pmos w=1.68u l=0.13u
xnclra clearb clr vss vss sg13_lv_nmos w=0.84u l=0.13u
xpclrb clear clearb vdd vdd sg13_lv_pmos w=1.68u l=0.13u
xnclrb clear clearb vss vss sg13_lv_nmos w=0.84u l=0.13u

* Sampling clock
* sample rises with stop and is held high by hit until clear, so every flip-flop holds its state statically.
* Clear pulls it low, so that the clear devices never fight a flip-flop's clocked stages. It drives the stop
* flag, the gating latch, the ring enable and the capture clock pair.
xpsa sampleup stopb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpsb sampleup hitb vdd vdd sg13_lv_pmos w=1u l=0.13u
xpsc sample clear sampleup vdd sg13_lv_pmos w=6u l=0.13u ng=2
xnsa sample stopb lowsample vss sg13_lv_nmos w=2u l=0.13u
xnsb lowsample hitb vss vss sg13_lv_nmos w=2u l=0.13u
xnsc sample clear vss vss sg13_lv_nmos w=0.6u l=0.13u
xpsi sampleb sample vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnsi sampleb sample vss vss sg13_lv_nmos w=0.42u l=0.13u

* Capture clock pair
* The sampling line is slow, so the flip-flops get a sharp pair of their own. capture is sample buffered and
* open is its inverse, delayed by a pass gate as much as capture is by its inverter, so that the pair
* crosses at one instant.
xpcs sampleinverse sample vdd vdd sg13_lv_pmos w=4u l=0.13u
xncs sampleinverse sample vss vss sg13_lv_nmos w=2u l=0.13u
xpcc capture sampleinverse vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xncc capture sampleinverse vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* pass gate held on
xnco open vdd sampleinverse vss sg13_lv_nmos w=1u l=0.13u
xpco open vss sampleinverse vdd sg13_lv_pmos w=1u l=0.13u

* Stop flag
* Samples clearb at the sampling edge, so a stop seen while clear is high leaves hit low.
xhit clearb sample hitfirst hitsecond hitb vdd vss cdc_tdc_core
xphc hitb clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xphq hit hitb vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnhq hit hitb vss vss sg13_lv_nmos w=0.42u l=0.13u

* Ring enable
xpe1 enableup1 startb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe2 enableup2 sample enableup1 vdd sg13_lv_pmos w=2u l=0.13u
xpe3 enable clear enableup2 vdd sg13_lv_pmos w=2u l=0.13u
xne1 enable startb vss vss sg13_lv_nmos w=0.6u l=0.13u
xne2 enable sample vss vss sg13_lv_nmos w=0.6u l=0.13u
xne3 enable clear vss vss sg13_lv_nmos w=0.6u l=0.13u

* Gated ring
xs0 n14 enable n0 vdd vss cdc_tdc_first
xs1 n0 n1 vdd vss cdc_tdc_stage
xs2 n1 n2 vdd vss cdc_tdc_stage
xs3 n2 n3 vdd vss cdc_tdc_stage
xs4 n3 n4 vdd vss cdc_tdc_stage
xs5 n4 n5 vdd vss cdc_tdc_stage
xs6 n5 n6 vdd vss cdc_tdc_stage
xs7 n6 n7 vdd vss cdc_tdc_stage
xs8 n7 n8 vdd vss cdc_tdc_stage
xs9 n8 n9 vdd vss cdc_tdc_stage
xs10 n9 n10 vdd vss cdc_tdc_stage
xs11 n10 n11 vdd vss cdc_tdc_stage
xs12 n11 n12 vdd vss cdc_tdc_stage
xs13 n12 n13 vdd vss cdc_tdc_stage
xs14 n13 n14 vdd vss cdc_tdc_stage

* Sampling flip-flops
xq0 n0 capture open clear clearb q0 vdd vss cdc_tdc_sample_high
xq1 n1 capture open clear clearb q1 vdd vss cdc_tdc_sample_low
xq2 n2 capture open clear clearb q2 vdd vss cdc_tdc_sample_high
xq3 n3 capture open clear clearb q3 vdd vss cdc_tdc_sample_low
xq4 n4 capture open clear clearb q4 vdd vss cdc_tdc_sample_high
xq5 n5 capture open clear clearb q5 vdd vss cdc_tdc_sample_low
xq6 n6 capture open clear clearb q6 vdd vss cdc_tdc_sample_high
xq7 n7 capture open clear clearb q7 vdd vss cdc_tdc_sample_low
xq8 n8 capture open clear clearb q8 vdd vss cdc_tdc_sample_high
xq9 n9 capture open clear clearb q9 vdd vss cdc_tdc_sample_low
xq10 n10 capture open clear clearb q10 vdd vss cdc_tdc_sample_high
xq11 n11 capture open clear clearb q11 vdd vss cdc_tdc_sample_low
xq12 n12 capture open clear clearb q12 vdd vss cdc_tdc_sample_high
xq13 n13 capture open clear clearb q13 vdd vss cdc_tdc_sample_low
xq14 n14 capture open clear clearb q14 vdd vss cdc_tdc_sample_high

* Clock-gating latch
* The counter is clocked from stage 6, which rises 22 stage delays into each turn, far from the turn edge at
* stage 14 that the decoder sees. The latch passes stage 6 until the sampling edge and then holds it, so its
* level tells whether the count already includes the current turn.
xpl1 latchup n6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpl2 latchb sample latchup vdd sg13_lv_pmos w=0.5u l=0.13u
xnl2 latchb sampleb latchdown vss sg13_lv_nmos w=0.3u l=0.13u
xnl1 latchdown n6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xplq turn latchb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnlq turn latchb vss vss sg13_lv_nmos w=0.6u l=0.13u
* clocked feedback, minimum size
xplk1 keepup turn vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xplk2 latchb sampleb keepup vdd sg13_lv_pmos w=0.3u l=0.13u
xnlk2 latchb sample keepdown vss sg13_lv_nmos w=0.2u l=0.13u
xnlk1 keepdown turn vss vss sg13_lv_nmos w=0.2u l=0.13u

* Correction bit
* corr = turn and hit, so it moves only after the sampling edge
xpr1 corrup latchb vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xpr2 corr hitb corrup vdd sg13_lv_pmos w=0.84u l=0.13u
xnr1 corr latchb vss vss sg13_lv_nmos w=0.42u l=0.13u
xnr2 corr hitb vss vss sg13_lv_nmos w=0.42u l=0.13u

* Turn counter
xc0 turn clear c0 carry0 vdd vss cdc_tdc_toggle
xc1 carry0 clear c1 carry1 vdd vss cdc_tdc_toggle
xc2 carry1 clear c2 carry2 vdd vss cdc_tdc_toggle
xc3 carry2 clear c3 carry3 vdd vss cdc_tdc_toggle
xc4 carry3 clear c4 carry4 vdd vss cdc_tdc_toggle
xc5 carry4 clear c5 carry5 vdd vss cdc_tdc_toggle
xc6 carry5 clear c6 carry6 vdd vss cdc_tdc_toggle

* Sticky overflow
* Discharged while c6 is high and read out once it falls, on the wrap from 127 to 0.
xno1 overflow c6 vss vss sg13_lv_nmos w=0.42u l=0.13u
xpo2 ovfup overflow vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xpo1 ovf c6 ovfup vdd sg13_lv_pmos w=0.84u l=0.13u
xno2 ovf overflow vss vss sg13_lv_nmos w=0.42u l=0.13u
xno3 ovf c6 vss vss sg13_lv_nmos w=0.42u l=0.13u
xpor overflow clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u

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
* wire estimate, sampling and clear lines across 17 flip-flops
cw_sample sample vss 5f
* wire estimate, capture pair across 15 flip-flops
cw_capture capture vss 4f
cw_open open vss 4f
cw_clear clear vss 4f
cw_clearb clearb vss 3f
* wire estimate
cw_enable enable vss 2f
cw_turn turn vss 2f
cw_hit hit vss 2f
.ends
