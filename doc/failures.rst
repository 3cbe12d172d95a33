Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic simulation.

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

Whole converter
---------------

Whole-converter run far too slow
   The first conversion at tt ran 15 CPU-minutes without reaching calibration. Each timepoint cost
   about 38 ms, since about 960 PSP transistors and 193 rppd resistors are evaluated at every
   Newton iteration, and the 692 transistors of the TDC's master-slave flip-flops took most of
   it. The converter decks now use KLU and a 10 ns maximum step, and the TDC is being redrawn
   with fewer devices.

Reference taps unsettled at the first conversion
   The tap filters settle with a time constant of about 2.7 us, and reach 0.1 mV only 30 us after
   a 1 us supply ramp, while the first conversion started 2 us after the ramp. The converter decks
   now release reset at 30 us.
