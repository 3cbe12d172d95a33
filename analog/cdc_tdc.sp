* Gated-ring time-to-digital converter

* Ring stage
* The b input carries the enable in the first stage only.
.subckt cdc_tdc_first a b y vdd vss
* two fingers halve the drain load on the ring node
xpa y a vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
* minimum width; conducts only while the ring is held at rest
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* signal device next to the output; 2.8u against 3.5u PMOS balances rise and fall
xna y a mid vss sg13_lv_nmos w=2.8u l=0.13u ng=2
* wide so that the stack acts as a single device
xnb mid b vss vss sg13_lv_nmos w=9u l=0.13u ng=4
.ends

* Same stage with b tied high. The rest PMOS is left out, since its drain adds only 0.3 fF to a 10 fF node.
.subckt cdc_tdc_stage a y vdd vss
* as in the first stage
xpa y a vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2
xna y a mid vss sg13_lv_nmos w=2.8u l=0.13u ng=2
* always on, matches the enable device of the first stage
xnb mid vdd vss vss sg13_lv_nmos w=9u l=0.13u ng=4
.ends

* Sampling latch
* Transparent while gate is high. A clocked keeper takes over as the clocked inverter lets go, so the input
* never fights a keeper and the sampling instant is set by the clock devices alone.
.subckt cdc_tdc_latch d gate gateb q vdd vss
* small data devices keep the ring node load low
xpd up d vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpc held gateb up vdd sg13_lv_pmos w=0.8u l=0.13u
xnc held gate down vss sg13_lv_nmos w=0.5u l=0.13u
xnd down d vss vss sg13_lv_nmos w=0.5u l=0.13u
* output inverter, q follows d
xpq q held vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnq q held vss vss sg13_lv_nmos w=0.42u l=0.13u
* clocked keeper, minimum size
xpk1 keepup q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpk2 held gate keepup vdd sg13_lv_pmos w=0.3u l=0.13u
xnk2 held gateb keepdown vss sg13_lv_nmos w=0.2u l=0.13u
xnk1 keepdown q vss vss sg13_lv_nmos w=0.2u l=0.13u
.ends

* Toggle stage
* Single-clock flip-flop, toggling on the falling edge of clock. Clear forces the precharge node high,
* which pulls the output low while clock is low. Nodes float between edges for at most one reading.
.subckt cdc_tdc_toggle clock clearb q vdd vss
* unit sizes, each output drives one stage and a pin
* input stage, transparent while clock is high
xp1 first q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 first clock low1 vss sg13_lv_nmos w=0.42u l=0.13u
xn2 low1 q vss vss sg13_lv_nmos w=0.42u l=0.13u
* precharge stage, discharged while clock is high
* Clocked devices sit next to the supply, so no internal node shares charge with a floating output.
xp3 high2 clock vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 second first high2 vdd sg13_lv_pmos w=0.6u l=0.13u
xn3 second clock vss vss sg13_lv_nmos w=0.42u l=0.13u
* output stage
xp5 high3 second vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xp4 q clock high3 vdd sg13_lv_pmos w=0.84u l=0.13u
xn4 q second vss vss sg13_lv_nmos w=0.42u l=0.13u
* minimum width, fights nothing once clock is low
xpr second clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

.subckt cdc_tdc vdd vss start stop clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ c0 c1 c2 c3 c4 c5 c6 ovf corr hit

* Input buffers
* unit inverters keep the input loads small
xpstarta startb start vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnstarta startb start vss vss sg13_lv_nmos w=0.42u l=0.13u
xpstopa stopb stop vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnstopa stopb stop vss vss sg13_lv_nmos w=0.42u l=0.13u
* four times unit, drives the gate and hit
xpstopb sample stopb vdd vdd sg13_lv_pmos w=3.36u l=0.13u ng=2
xnstopb sample stopb vss vss sg13_lv_nmos w=1.68u l=0.13u ng=2
* clear tree; clearb drives every reset device
xpclra clearb clr vdd vdd sg13_lv_pmos w=1.68u l=0.13u
xnclra clearb clr vss vss sg13_lv_nmos w=0.84u l=0.13u
xpclrb clear clearb vdd vdd sg13_lv_pmos w=1.68u l=0.13u
xnclrb clear clearb vss vss sg13_lv_nmos w=0.84u l=0.13u

* Sampling gate
* Close every latch at the stop edge and keep them closed through hit, but open them while clear is high so
* that a cleared TDC shows the ring at rest.
* stacked pull-down sized for the closing edge into 15 latches
xngs gate sample gate1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xngh gate hit gate1 vss sg13_lv_nmos w=1u l=0.13u
xngc gate1 clearb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* pull-up reopens the latches at clear, not timed
xpgs gateup sample vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xpgh gate hit gateup vdd sg13_lv_pmos w=3u l=0.13u ng=2
xpgc gate clearb vdd vdd sg13_lv_pmos w=1u l=0.13u
* Inverse gate, taken from stopb one stage ahead of gate. Its pull-up is sized so that gateb crosses as gate
* does. Skew between the two moves the sampling instant of falling ring nodes against rising ones.
* pull-up width sets the skew
xpgb1 gatebup stopb vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=2
xpgb2 gatebup hitb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xpgb3 gateb clear gatebup vdd sg13_lv_pmos w=2.8u l=0.13u ng=2
* pull-down acts only at clear, not timed
xngb1 gateb stopb gatebmid vss sg13_lv_nmos w=1u l=0.13u
xngb2 gatebmid hitb vss vss sg13_lv_nmos w=1u l=0.13u
xngb3 gateb clear vss vss sg13_lv_nmos w=1u l=0.13u
* unit inverter
xphitb hitb hit vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnhitb hitb hit vss vss sg13_lv_nmos w=0.42u l=0.13u

* Stop flag
* Single-clock flip-flop on the rising sample edge. Its data input is clear, so an edge seen while clear is high
* leaves hit low, and a stop still high after clear cannot set it.
* unit sizes, hit drives three gates
xph1 hitup1 clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xph2 hitfirst sample hitup1 vdd sg13_lv_pmos w=0.6u l=0.13u
xnh1 hitfirst clear vss vss sg13_lv_nmos w=0.42u l=0.13u
xph3 hitsecond sample vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnh2 hitsecond hitfirst hitlow2 vss sg13_lv_nmos w=0.6u l=0.13u
xnh3 hitlow2 sample vss vss sg13_lv_nmos w=0.6u l=0.13u
xph4 hit hitsecond vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xnh5 hit hitsecond hitlow3 vss sg13_lv_nmos w=0.6u l=0.13u
xnh4 hitlow3 sample vss vss sg13_lv_nmos w=0.6u l=0.13u
* clear
xphr hitsecond clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnhr hit clear vss vss sg13_lv_nmos w=0.42u l=0.13u

* Ring enable
* Hit stops the ring a flip-flop delay after the stop edge, when every latch has closed.
* three series PMOS, three times unit width
xpe1 enableup1 startb vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xpe2 enableup2 hit enableup1 vdd sg13_lv_pmos w=2.5u l=0.13u
xpe3 enable clear enableup2 vdd sg13_lv_pmos w=2.5u l=0.13u
xne1 enable startb vss vss sg13_lv_nmos w=0.84u l=0.13u
xne2 enable hit vss vss sg13_lv_nmos w=0.42u l=0.13u
xne3 enable clear vss vss sg13_lv_nmos w=0.42u l=0.13u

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

* Sampling latches
xq0 n0 gate gateb q0 vdd vss cdc_tdc_latch
xq1 n1 gate gateb q1 vdd vss cdc_tdc_latch
xq2 n2 gate gateb q2 vdd vss cdc_tdc_latch
xq3 n3 gate gateb q3 vdd vss cdc_tdc_latch
xq4 n4 gate gateb q4 vdd vss cdc_tdc_latch
xq5 n5 gate gateb q5 vdd vss cdc_tdc_latch
xq6 n6 gate gateb q6 vdd vss cdc_tdc_latch
xq7 n7 gate gateb q7 vdd vss cdc_tdc_latch
xq8 n8 gate gateb q8 vdd vss cdc_tdc_latch
xq9 n9 gate gateb q9 vdd vss cdc_tdc_latch
xq10 n10 gate gateb q10 vdd vss cdc_tdc_latch
xq11 n11 gate gateb q11 vdd vss cdc_tdc_latch
xq12 n12 gate gateb q12 vdd vss cdc_tdc_latch
xq13 n13 gate gateb q13 vdd vss cdc_tdc_latch
xq14 n14 gate gateb q14 vdd vss cdc_tdc_latch

* Turn clock
* The counter runs from the sampling latch of the last stage, so the count always agrees with q14 and no
* correction is needed; corr is tied low. Count falls when q14 rises, once a turn. Three inverters restore a
* partial dip of q14 near the sampling edge, which would otherwise half-discharge a flip-flop node.
* small first input, so that latch 14 sees the same load as the others
xpcounta counta q14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xncounta counta q14 vss vss sg13_lv_nmos w=0.2u l=0.13u
xpcountb countb counta vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xncountb countb counta vss vss sg13_lv_nmos w=0.42u l=0.13u
xpcount count countb vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xncount count countb vss vss sg13_lv_nmos w=0.42u l=0.13u
* unit NMOS holds the output low
xcorr corr vdd vss vss sg13_lv_nmos w=0.42u l=0.13u

* Turn counter
xc0 count clearb c0 vdd vss cdc_tdc_toggle
xc1 c0 clearb c1 vdd vss cdc_tdc_toggle
xc2 c1 clearb c2 vdd vss cdc_tdc_toggle
xc3 c2 clearb c3 vdd vss cdc_tdc_toggle
xc4 c3 clearb c4 vdd vss cdc_tdc_toggle
xc5 c4 clearb c5 vdd vss cdc_tdc_toggle
xc6 c5 clearb c6 vdd vss cdc_tdc_toggle

* Sticky overflow
* Discharged when c6 rises and read out when c6 falls, on the wrap from 127 to 0.
* unit sizes
xno1 overflow c6 vss vss sg13_lv_nmos w=0.42u l=0.13u
xpo2 ovfup overflow vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xpo1 ovf c6 ovfup vdd sg13_lv_pmos w=0.84u l=0.13u
xno2 ovf overflow vss vss sg13_lv_nmos w=0.42u l=0.13u
* clear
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
* wire estimate, gate and clear lines across 15 latches and 9 flip-flops
cw_sample sample vss 2f
cw_gate gate vss 5f
cw_gateb gateb vss 5f
cw_clear clear vss 3f
cw_clearb clearb vss 5f
* wire estimate
cw_enable enable vss 2f
cw_count count vss 2f
cw_hit hit vss 2f
.ends
