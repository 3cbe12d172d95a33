* Gated-ring time-to-digital converter

* Ring stage
* The b input carries the enable in the first stage only. The stages are 1.4 um wide so that they drive
* the next stage, a flip-flop input and the wire within the 40 ps LSB at ff_hot.
.subckt cdc_tdc_first a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.4u l=0.13u
* minimum width, conducts only while the ring is held at rest
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xna y a mid vss sg13_lv_nmos w=1.4u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1.4u l=0.13u
* holds the inner node at VDD while the ring rests
* Left floating, it sat 0.84 V after a long rest and 0.66 V after a reading at ss_cold, and the first
* reading after a rest started the ring 4.5 ps later. Minimum size, it is off while the ring runs.
xpm mid b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

* Same stage with b tied high
.subckt cdc_tdc_stage a y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1.4u l=0.13u
xna y a mid vss sg13_lv_nmos w=1.4u l=0.13u
xnb mid vdd vss vss sg13_lv_nmos w=1.4u l=0.13u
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

* Sampling flip-flop
* Samples d on the rising clock edge. q gives out the inverse of the sampled d while the clock stays high and
* rests low while it is low, so q moves only at the stop and at the clear. The input stage is a clocked
* inverter cut on both sides, by clock in its pull-up and by open in its pull-down, so that rising and falling
* data are frozen at the same instant. open is clock inverted, high while the stage is transparent.
* While the clock is high, first and second are a latch, so that a capture taken on a data transition,
* which freezes first between the rails, settles to a rail instead of staying between them.
.subckt cdc_tdc_sample d clock open q vdd vss
* input stage, transparent while clock is low
* The data devices load the ring node, so they are as narrow as the skew allows. The clock devices carry no
* ring load and are wider, so that first follows d within about one LSB: a slow first left the latch
* undecided near every code edge, and a step of the sweep could read a code back. The PMOS side is wider
* because its cut-off comes earlier in the clock edge.
xp1 up1 d vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xp2 first clock up1 vdd sg13_lv_pmos w=2.8u l=0.13u
xn1 down1 d vss vss sg13_lv_nmos w=0.8u l=0.13u
xn6 first open down1 vss sg13_lv_nmos w=1.2u l=0.13u
* second, precharged while clock is low and the inverse of first while it is high
xp3 second clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 second first low2 vss sg13_lv_nmos w=0.5u l=0.13u
xn3 low2 clock vss vss sg13_lv_nmos w=2u l=0.13u
xp5 second first vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* first, the inverse of second while clock is high
* The pull-down shares the clock device, so that it is off while the input stage drives first. It is long,
* so that first from a data level still discharges second before it loses the race.
xn7 first second low2 vss sg13_lv_nmos w=0.15u l=1u
xp6 first second vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* output inverter, which drives the controller's input
xp4 q second vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn4 q second vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends

* Counter stage
* Toggles on the rising edge of clock, so q counts the falling edges of the previous stage's q, which is
* also clockb. The clock rests high, which lets clear force the precharge node low without a fight.
* Every node must hold from the stop to the clear, up to 300 ns with the clock at rest, and a floating
* node loses its level within 100 ns at ff_hot. While the clock is high the input node is a weak latch
* and the precharge node follows it, and carry always has a weak inverter back from q. The input node's
* pull-down keeper is gated by the node's own inverse, so that it is off while the stage evaluates a
* high input node.
.subckt cdc_tdc_toggle clock clockb clear clearb q carry vdd vss
* input stage, transparent while clock is low
xp1 up1 carry vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 first clock up1 vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 first carry down1 vss sg13_lv_nmos w=0.4u l=0.13u
xn6 down1 clockb vss vss sg13_lv_nmos w=0.4u l=0.13u
* input node keepers, the pull-down through the clocked device
xpfi firstb first vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnfi firstb first vss vss sg13_lv_nmos w=0.15u l=0.13u
xkn1 first firstb low2 vss sg13_lv_nmos w=0.15u l=2u
xkp1 first second vdd vdd sg13_lv_pmos w=0.15u l=1u
* clear sets the input node high, or its keepers fight while clear holds the precharge node low
xpc first clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* precharge stage
xp3 second clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2 second first low2 vss sg13_lv_nmos w=0.8u l=0.13u
xn3 low2 clock vss vss sg13_lv_nmos w=0.8u l=0.13u
xnc second clear vss vss sg13_lv_nmos w=0.5u l=0.13u
xkp2 second carry vdd vdd sg13_lv_pmos w=0.15u l=2u
* output stage
xp4 carry second vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn4 carry second low3 vss sg13_lv_nmos w=0.6u l=0.13u
xn5 low3 clock vss vss sg13_lv_nmos w=0.6u l=0.13u
xpq q carry vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnq q carry vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp3 carry q vdd vdd sg13_lv_pmos w=0.15u l=4u
xkn3 carry q vss vss sg13_lv_nmos w=0.15u l=4u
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
* Clear pulls it low, so that the stop flag's clear device never fights its clocked stages. It drives the
* stop flag, the gating latch and the capture clock pair.
* The stop device sits next to the output and the clear device next to the supply, which holds the node
* between them at VDD from the clear on. With the stop device at the supply, that node's level depended
* on how long the TDC had rested, and the first reading after a long rest sampled 12 ps later at ss_cold.
xpsc sampleup clear vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpsa sample stopb sampleup vdd sg13_lv_pmos w=6u l=0.13u ng=2
xpsb sample hitb sampleup vdd sg13_lv_pmos w=1u l=0.13u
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
* The ring stops on capture, after the flip-flops have sampled it. Stopped on sample, it reset the first
* stage before a capture that came one LSB after the start, and the first code was half as wide.
* The start device sits next to the output, so that clear and capture, low before every start, hold the
* inner nodes at VDD. With the start device at the supply, the first reading after a long rest started
* the ring 31 ps late at ss_cold, and each bench segment's first reading stepped back.
xpe3 enableup1 clear vdd vdd sg13_lv_pmos w=2u l=0.13u
xpe2 enableup2 capture enableup1 vdd sg13_lv_pmos w=2u l=0.13u
xpe1 enable startb enableup2 vdd sg13_lv_pmos w=2u l=0.13u
xne1 enable startb vss vss sg13_lv_nmos w=0.6u l=0.13u
xne2 enable capture vss vss sg13_lv_nmos w=0.6u l=0.13u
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
xq0 n0 capture open q0 vdd vss cdc_tdc_sample
xq1 n1 capture open q1 vdd vss cdc_tdc_sample
xq2 n2 capture open q2 vdd vss cdc_tdc_sample
xq3 n3 capture open q3 vdd vss cdc_tdc_sample
xq4 n4 capture open q4 vdd vss cdc_tdc_sample
xq5 n5 capture open q5 vdd vss cdc_tdc_sample
xq6 n6 capture open q6 vdd vss cdc_tdc_sample
xq7 n7 capture open q7 vdd vss cdc_tdc_sample
xq8 n8 capture open q8 vdd vss cdc_tdc_sample
xq9 n9 capture open q9 vdd vss cdc_tdc_sample
xq10 n10 capture open q10 vdd vss cdc_tdc_sample
xq11 n11 capture open q11 vdd vss cdc_tdc_sample
xq12 n12 capture open q12 vdd vss cdc_tdc_sample
xq13 n13 capture open q13 vdd vss cdc_tdc_sample
xq14 n14 capture open q14 vdd vss cdc_tdc_sample

* Clock-gating latch
* The counter is clocked from stage 6's rising edge, 22 stage delays into each turn, far from the turn edge
* at stage 14 that the decoder sees. tap is stage 5 inverted, so it rises with stage 6 and keeps the
* latch's load off the ring: a 0.6/0.3 um inverter loads stage 5 about as the old latch input loaded
* stage 6. The latch passes tap until the sampling edge and then holds it, so its level tells whether the
* count already includes the current turn.
xptap tap n5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xntap tap n5 vss vss sg13_lv_nmos w=0.3u l=0.13u
* clocked inverter
* Wide, so that latchb follows tap within a stage delay. Minimum-size, it lagged tap by 90 ps at ff_hot:
* the sampling edge found it between the rails long after stage 6 had risen, and the counter saw a
* partial clock.
xpl1 latchup tap vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpl2 latchb sample latchup vdd sg13_lv_pmos w=1.2u l=0.13u
xnl2 latchb sampleb latchdown vss sg13_lv_nmos w=0.6u l=0.13u
xnl1 latchdown tap vss vss sg13_lv_nmos w=0.6u l=0.13u
* turn drives the keeper and the counter clock's Schmitt trigger
xplq turn latchb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnlq turn latchb vss vss sg13_lv_nmos w=0.6u l=0.13u
* clocked feedback
* It is off while the latch is transparent, so it fights nothing, and as wide as the input side, so that a
* tap edge caught at the sampling edge settles to a rail within a few stage delays.
xplk1 keepup turn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xplk2 latchb sampleb keepup vdd sg13_lv_pmos w=1.2u l=0.13u
xnlk2 latchb sample keepdown vss sg13_lv_nmos w=0.6u l=0.13u
xnlk1 keepdown turn vss vss sg13_lv_nmos w=0.6u l=0.13u

* Counter clock
* A tap edge caught at the sampling edge leaves turn with a dip or a bump of up to about half the supply
* before the latch settles back, and the counter's first stage counted such a dip at ff_hot. A Schmitt
* trigger, switching near 0.46 and 0.96 V at ff_hot and 0.23 and 0.89 V at ss_cold, passes every whole
* edge of turn and none of those. Its feedback devices are as wide as its stacks, for a hysteresis of
* about 40% of the supply.
xpsh1 shup turn vdd vdd sg13_lv_pmos w=1u l=0.13u
xpsh2 shout turn shup vdd sg13_lv_pmos w=1u l=0.13u
xpsh3 shup shout vss vdd sg13_lv_pmos w=1u l=0.13u
xnsh1 shout turn shdown vss sg13_lv_nmos w=0.5u l=0.13u
xnsh2 shdown turn vss vss sg13_lv_nmos w=0.5u l=0.13u
xnsh3 shdown shout vdd vss sg13_lv_nmos w=1u l=0.13u
* count follows turn and drives the counter's first stage
xpct count shout vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnct count shout vss vss sg13_lv_nmos w=0.6u l=0.13u

* Correction bit
* corr = turn and hit, so it moves only after the sampling edge
xpr1 corrup latchb vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xpr2 corr hitb corrup vdd sg13_lv_pmos w=0.84u l=0.13u
xnr1 corr latchb vss vss sg13_lv_nmos w=0.42u l=0.13u
xnr2 corr hitb vss vss sg13_lv_nmos w=0.42u l=0.13u

* Turn counter
xc0 count shout clear clearb c0 carry0 vdd vss cdc_tdc_toggle
xc1 carry0 c0 clear clearb c1 carry1 vdd vss cdc_tdc_toggle
xc2 carry1 c1 clear clearb c2 carry2 vdd vss cdc_tdc_toggle
xc3 carry2 c2 clear clearb c3 carry3 vdd vss cdc_tdc_toggle
xc4 carry3 c3 clear clearb c4 carry4 vdd vss cdc_tdc_toggle
xc5 carry4 c4 clear clearb c5 carry5 vdd vss cdc_tdc_toggle
xc6 carry5 c5 clear clearb c6 carry6 vdd vss cdc_tdc_toggle

* Sticky overflow
* Discharged while c6 is high and read out once it falls, on the wrap from 127 to 0. The keepers hold the
* node high until c6 rises and low once the overflow bit is set. The high keeper shares ovf's pull-up
* node behind the c6 device, so it is off while c6 discharges the node.
xno1 overflow c6 vss vss sg13_lv_nmos w=0.42u l=0.13u
xpo1 ovfup c6 vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xpo2 ovf overflow ovfup vdd sg13_lv_pmos w=0.84u l=0.13u
xno2 ovf overflow vss vss sg13_lv_nmos w=0.42u l=0.13u
xno3 ovf c6 vss vss sg13_lv_nmos w=0.42u l=0.13u
xpor overflow clearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpok overflow ovf ovfup vdd sg13_lv_pmos w=0.15u l=2u
xnok overflow ovf vss vss sg13_lv_nmos w=0.15u l=2u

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
cw_turn turn vss 1f
cw_count count vss 2f
cw_hit hit vss 2f
.ends
