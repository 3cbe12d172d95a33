Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic simulation, by each
block's bench under ``signoff sim`` while the block was designed, and by the whole-converter runs
of the convert bench.

Reference path
--------------

Operating point hung at ss_cold
   A string of 1033 single-step rppd units stopped ngspice for over 10 minutes at ss_cold: a
   singular matrix at the resistors' internal nodes, then dynamic gmin stepping. The string now
   uses units of 8 steps, with each tap step 8 units in parallel (193 instances), and the operating
   point converges in seconds.

Follower tail currents 11% high
   Mirror units of w=2u l=4u gave 8.9 and 5.7 uA, because the diode's drain voltage differs from
   the tails'. Units of w=1u l=16u in strong inversion give 7.95 to 8.18 uA.

Follower gain of 24 dB
   An input pair of L = 0.5 um had gm/gds near 16. A 160u/4u pair gives 25 to 31 dB, which is
   still short of the 50 dB budget (see the open items).

Tap noise of 34 uV at ff_hot
   A 6.5 pF tap filter left the noise over budget, because cap_cmim is 10% low at bcs and the
   switches add noise. The filter is now 9.6 pF.

Tap ratio drift of 0.08% at ff_hot
   Gate leakage of 1 um2 PMOS switches was drawn from the string. Minimum-size switches bring the
   spread of k_ref over corners to 0.007%.

.noise stopped with no data
   A ``save`` list hid the noise vectors. The string bench saves ``onoise_spectrum`` and
   ``onoise_total`` by name.

Mux and front end
-----------------

Initial condition lost at ss_cold
   The frontend bench's operating point failed and fell back to a transient one, which dropped the
   ``.ic`` on Vcx; Vcx started at 0 V and ``sig`` never rose. The bench now precharges Vcx through a
   switch that opens at 11 ns.

Comparator decision lost on clearing
   A plain NAND latch flipped when ``early`` cleared before ``sig``. Each latch gate now holds its
   low state while the other input is still high.

Charge per step over budget
   Stage loads of 18 to 24 fF drew 210 to 220 fF a step at ff_hot. Loads of 15 fF give 167 to
   194 fF.

Sense switch too resistive
   A 6 um PMOS gave 2.2 kOhm at 0.7 V at ss_cold, because its body sits at VDD. A 16 um PMOS
   gives 0.94 kOhm.

Charge-switch injection
   The charge switch injected 2.5 to 5 fC when it opened. A 3 um dummy PMOS switched in opposite
   phase brings it to -4.7 to +0.8 fC.

TDC
---

Plain NAND ring too slow
   A ring of plain two-input NAND gates reached only about 41 ps a stage at tt and 60 ps at ss_cold
   when loaded by itself. Fingered signal devices, a minimum-size off PMOS and a wide always-on
   bottom NMOS bring it to 28.3 ps at tt and 44.2 ps at ss_cold.

Operating point failed at ss_cold
   The TDC bench's operating point gave NaN at ss_cold. The bench now ramps its supplies from 0 V
   in the first period.

Counter one turn high
   A gating latch with a delayed turn clock let a partial pulse clock the counter while the
   correction bit ended at 1, so one reading at tt came out 30 LSB high. The counter is now clocked
   from the last stage's sampling latch, so its count agrees with q14 and the correction bit stays 0.

Sampling latch lagging the ring
   With the latch input loaded by its output inverter, the latch lagged the ring tap by 90 to 110 ps,
   by different amounts for rising and falling data. Only a small inverter now loads the input node,
   and the output is taken after the hold loop.

Codes lost next to a turn boundary
   In each sampling latch the inverted gate rises about 60 ps before the gate falls, so the input and
   hold switches conduct together and the captured value depends on the data. Codes 1, 29 and 31 are
   lost, which gives a DNL of 1.00 LSB and 4 steps back at tt and ss_cold. This is still open.

Whole converter
---------------

Whole-converter run far too slow
   The first conversion at tt ran 15 CPU-minutes without reaching calibration. Each timepoint cost
   about 38 ms, since about 960 PSP transistors and 193 rppd resistors are evaluated at every
   Newton iteration, and the 692 transistors of the TDC's master-slave flip-flops took most of
   it. The converter decks now use KLU, a 20 ns maximum step and a clock that starts
   just before reset release. A conversion at tt still takes 124 CPU-minutes, most of it in the
   16 calibration readings, where the ring needs picosecond steps. This is still open: CI stops the
   conversion at a 30-minute time-out, and a leaner TDC is the next lever.

Reference taps unsettled at the first conversion
   The tap filters settle with a time constant of about 2.7 us, and reach 0.1 mV only 30 us after
   a 1 us supply ramp, while the first conversion started 2 us after the ramp. The converter decks
   now release reset at 30 us.

Timestep too small at ff_hot during reset
   The conversion at ff_hot stopped at 6.4 us, in the quiet stretch before reset release, with
   'timestep too small' after singular-matrix warnings on vref and a TDC gate node. Nothing was
   switching then. A 1 TOhm shunt from every node (``.option rshunt=1e12``) or a 10 ns maximum step
   each carried a copy of the deck past that point; neither is in the converter decks yet, so the
   function row stays open at ff_hot.
