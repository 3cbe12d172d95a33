Recorded runs
=============

These are runs that CI does not repeat, or whose time matters for planning. Every figure is from
schematic simulation and names the command that made it.

Conversion CPU time
-------------------

One 5 pF conversion from a supply ramp, measured by ``signoff run signoff/cdc.toml`` on a clean
clone of commit f882c7b (the ``convert`` bench prints ``cpu_seconds``). The tt run was let run past
the bench's time-out to its end; CI stops the same run after 30 minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
     - What happened
   * - tt
     - 124 minutes
     - code 11.84 (count 11, fine 215), done 18.8 us after reset release
   * - ss_cold
     - over 100 minutes
     - still in the discharge phase when stopped
   * - ff_hot
     - 40 s
     - stopped with 'timestep too small' at 6.4 us, before reset release

A timepoint costs 40 to 60 ms, because about 850 PSP transistors and 193 rppd resistors are evaluated
at every Newton iteration; the TDC holds 529 of the transistors. The ring sets the number of
timepoints: each calibration reading keeps it running for about 9 ns at tt and 23 ns at ss_cold,
at a few picoseconds a step. Reset takes about 4 CPU-minutes of the run, the 24-period settle
about 10, and calibration most of the rest.

CI wall time
------------

The sign-off run of commit f882c7b on a clean clone took 127 minutes (7635 s, from .ci/run) on 8 cores, set by the conversions and their
time-out then (95 minutes), and by the pause that let the tt conversion finish. With a 30-minute
convert time-out, the TDC sweeps (about 25 minutes at ss_cold) set CI's length.

Front end at ss_cold
--------------------

Figures from the sign-off run of commit f882c7b on a clean clone (schematic), the same bench that
``make frontend-ss-cold`` runs at ss_cold alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Chain delay at 0.70 VDD (ns)
     - 43.0
     - 79.3
     - 26.4
   * - Deadline at the lowest read Vcx, 0.69 V (ns)
     - 73.7
     - 116.1
     - 47.8
   * - Worst stage load settled before the opposite edge (%)
     - 99.992
     - 99.989
     - 99.981
   * - Sensitivity S (ps/mV)
     - 136.1
     - 445.7
     - 56.7
   * - Charge per step C_sw (fF)
     - 171.0
     - 166.8
     - 193.7

The deadline holds down to about 0.66 V at ss_cold; at 0.62 V the signal edge takes 208 ns and
the loads settle to only 94%.

Runs not made yet
-----------------

``make convert-2p2`` (a 2.2 pF conversion at tt, which would show a missing previous reading),
``make linearity``, ``make power`` and ``make refcap`` have not been run: each holds one or more
whole-converter runs of over an hour of CPU. The open and shorted sensor have no make target yet.
