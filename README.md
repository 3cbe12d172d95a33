# loupe-discharge-cdc

loupe-discharge-cdc is a capacitance-to-digital converter hard macro on IHP SG13G2 for a MEMS
pressure sensor of 2 to 8 pF. The sensor is charged to the supply and then powers a loaded
inverter. Each measured edge charges a cap_cmim load from the sensor, so the sensor's voltage Vcx
falls geometrically and the inverter's delay grows. The number of discharge steps until Vcx falls
below a reference Vref is the coarse count. An identical early branch runs from Vearly, a little
above Vref, and a gated-ring TDC times the signal edge against the early edge, so the fine code
interpolates between the last two steps. Vref and Vearly are taps of one resistor string across
the supply, so the code is ratiometric. The code is count + fine/256 and rises with capacitance.

```
                 +------------------------------ cdc_core -------------------------------+
 sense --Rs--+---+-> cdc_mux (Cref) --> vcx --> signal branch -+                          |
       Cpad  =   |                              (cdc_frontend) +--> delay comparator ----+-+-> cdc_ctrl --> count, fine, done
 trim[4:0] ------+-> cdc_string --> Vref follower --> cdc_mux  |         |               | |      ^
 ibias ----------+-> cdc_bias   \-> Vearly follower --> early branch     +--> cdc_tdc ---+-+      |
                 |                              step (from cdc_ctrl) --> both branches   |   clk, rst_n, ref_sel
                 +-----------------------------------------------------------------------+
```

The analog blocks are hand-written ngspice subcircuits in `analog/`, one block a file, on the
kit's sg13_lv transistors, rppd resistors and cap_cmim capacitors. The controller `rtl/cdc_ctrl.sv`
and the TDC decoder `rtl/cdc_tdc_decode.sv` are SystemVerilog. In every whole-converter bench the
controller runs in Icarus through ngspice's `d_cosim`, behind the kit's buffer cells.

## Blocks

| Block | What it holds |
|---|---|
| `cdc_bias` | NMOS mirror from the 1 uA ibias pin to the follower tails (12 uA Vref, 5 uA Vearly) |
| `cdc_string` | rppd string of 66 instances, 32-way tap trees for Vref and Vearly, tap filters split between the rails |
| `cdc_follower` | five-transistor OTA in unity gain, NMOS pair in weak inversion. Each Vref pair device is a short source-side channel under a wide drain-side channel with one gate, and the Vearly pair keeps two equal channels |
| `cdc_mux` | transmission gates for the sensor and the 4 pF reference capacitor, and one PMOS on vcx that charging and the Vref follower share through a bus |
| `cdc_frontend` | per branch one loaded inverter with a 168 fF cap_cmim load, a VDD-powered level shifter, a completion switch, and the NAND SR-latch delay comparator |
| `cdc_tdc` | 15-stage NAND gated ring, 15 sampling flip-flops clocked by the stop edge, 7-bit turn counter clocked through a clock-gating latch and a Schmitt trigger, sticky overflow, keepers that hold the count from the stop to the clear, 446 transistors |

The TDC's outputs q0 to q14 are the inverse of the ring levels that its flip-flops sample. They rest
low from the clear until the stop edge and move only at these two edges, so the controller's inputs
stay quiet while the ring runs. `rtl/cdc_tdc_decode.sv` and `scripts/tdc_decode.py` turn them, the
turn count c0 to c6 and the correction bit corr into a reading in LSB, and you should read them
through one of these.

## Conversion sequence

The controller steps both branches only while it measures. Outside calibration and discharge the
step input rests low and the TDC is held cleared. Analog controls change on falling clock edges.

| Phase | Clock periods | What happens |
|---|---|---|
| settle | 8, or 24 after reset or a change of ref_sel | the Vref follower returns the selected capacitor to Vref |
| calibrate | 16, four readings in steps of four periods | the Vref switch opens on the falling edge before each measured edge and closes on the falling edge after its sample, and out1 is the mean of the four readings |
| charge | 2 | the charge switch takes the capacitor to VDD |
| discharge | 2 a step, up to 255 steps | a reading at each step, up to the first valid one greater than out1 |
| assemble | 10 | count = m - 1, fine = floor(256 (out1 - r(m-1)) / (r(m) - r(m-1))), then done for one period |

A first conversion at 8 pF ends about 18 us after rst_n rises, so a conversion meets the 40 us of
the specification with room to spare. The number of calibration readings is the controller's
READINGS parameter (4 or 8).

## Results

The figures below come from `signoff run signoff/cdc.toml` in a CI run (`.ci/run`) of commit
b63cef5 on a clean clone, which took 73 minutes on 8 cores, except the TDC rows and the
converter's rows at ff_hot. Those come from `signoff sim` runs of the TDC with its counter keepers
(`doc/records.rst`, TDC counter hold), whose tdc bench reads each reading where the controller
samples it, over two ring turns. Every figure is from schematic simulation with estimated wire
loads. No block is drawn yet and the behavioural model is not built, so no figure comes from an
extracted layout or the model. Where two values share a cell, they are at 2 pF and 8 pF of load.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function, code at 5 pF (counts) | 5 to 40 | 12.508 | 11.535 | 13.660 | met |
| inl (% of range) | at most 1 | 0.174 | 0.347 | 0.216 | met on the schematic front end |
| conversion_time at 8 pF (us) | at most 40 | 18.15 | 17.75 | 18.95 | met |
| power (uW) | at most 60 | 36.7 analog only | | | open, logic share not measured |
| pm_vref (deg) | at least 50 | 67.7 / 64.8 | 67.7 / 64.7 | 67.8 / 64.9 | met |
| pm_vearly (deg) | at least 50 | 69.3 / 75.3 | 69.3 / 74.9 | 69.1 / 75.4 | met |
| tdc_dnl (LSB) | at most 0.7 | 0.174 | 0.176 | 0.412 | met |
| tdc_monotonic (steps back) | 0 | 0 | 0 | 0 | met |
| refcap | at most 1% | refcap bench not built | | | open |
| resolution at 5 pF (fF rms) | at most 8 | model not built | | | open, expected to fail |
| monotonic, model_agreement, logic and flow rows | see the specification | not built | | | open |

The codes at 2 and 8 pF were 6.363 and 18.695 at tt, 5.949 and 17.199 at ss_cold, and 6.910 and
20.469 at ff_hot. At ff, 1.08 V and 85 C the linearity bench gave 6.914, 13.691 and 20.504, with
an INL of 0.129%. The tt and ss_cold conversions ran with the TDC before its counter keepers, whose
readings held there.

The design's own rows:

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| follower_gm, Vref follower (uS) | at least 100 | 124.6 | 148.4 | 108.6 | met |
| follower_gain, Vref follower (dB) | at least 50 | 49.6 | 51.3 | 46.8 | open |
| follower_drift (mV) | at most 0.5 | 0.00 | 0.13 | 0.35 | met |
| string_code0, Vref/VDD | 0.684 to 0.686 | 0.68492 | 0.68499 | 0.68470 | met |
| string_code31, Vref/VDD | 0.714 to 0.716 | 0.71492 | 0.71498 | 0.71473 | met |
| string_noise (uV) | at most 30 | 21.7 | 18.7 | 24.6 | met |
| string_settle (us) | at most 6.8 | 5.39 | 5.93 | 4.81 | met |
| string_resistors | at most 80 | 66 | 66 | 66 | met |
| mux_charge (mV) | at most 0.1 | 0.040 | 0.056 | 0.028 | met |
| frontend_charge, C_sw (fF) | 150 to 200 | 173.2 | 189.8 | 156.6 | met |
| frontend_drift (%) | at most 0.1 | 0.000 | 0.073 | 0.078 | met |
| frontend_capacitor_share (%) | at least 90 | 98.2 | 98.6 | 97.7 | met |
| frontend_conversion_leakage at ff_hot (%) | at most 0.1 | | | 0.091 | met |
| frontend_delay at 0.70 VDD (ns) | at most 90 | 41.2 | 80.2 | 26.5 | met |
| frontend_deadline at the lowest read Vcx (ns) | at most 150 | 58.5 | 134.5 | 35.1 | met |
| frontend_settled (%) | at least 99.9 | 99.994 | 99.985 | 99.996 | met |
| frontend_sensitivity (ps/mV) | at least 50 | 190.7 | 628.8 | 86.9 | met |
| tdc_error (LSB) | at most 1 | 1 | 1 | 1 | met |
| tdc_counter (turns in error) | 0 | 0 | 0 | 0 | met |
| tdc_range at ss_cold (ns) | at least 180 | | 321.7 | | met |
| tdc_lsb at ff_hot (ps) | at most 40 | 53.38 | 83.11 | 39.22 | met |

The planted fault, the follower with its inputs swapped, was caught by the same run's faults
check. The run's whole-converter benches took 7038, 6861 and 6800 CPU seconds at tt, ss_cold and
ff_hot, three conversions each, and the tdc bench 2951, 3159 and 2854 (`doc/records.rst`).

## Use

You need the tools in the table below on your path and the IHP SG13G2 kit under `$PDK_ROOT`.
Build the controller image and run the tests, then `signoff run` on every configuration in
`signoff/`, then print the open items:

    make check

`.ci/run` installs what these need and calls `make check` with an empty home folder. Only a run
whose last line reads SIGNOFF PASS is signed off. While the open items below stand, the run ends
with SIGNOFF OPEN.

To run one bench at one corner while you work on a block:

    signoff sim signoff/cdc.toml frontend --corner tt

Longer runs are make targets whose results are kept in `doc/records.rst`:

| Target | What it runs |
|---|---|
| `make convert` | one 5 pF conversion at tt, which prints its count, fine code, code, done time, CPU seconds and timepoints |
| `make convert-stress` | the controller built for 2 settle periods and 100 calibration readings, converting 5 pF at tt. Run it before you change the decks' maximum step or tolerances |
| `make convert-2p2` | a 2.2 pF conversion at tt, where a missing previous reading would show |
| `make convert-open`, `make convert-short` | the sensor disconnected, and the sensor shorted to ground, at tt |
| `make crossings` | every block bench at the crossings of the supply, temperature and process ranges |
| `make frontend-ss-cold` | the frontend bench at ss_cold alone |
| `make logic-power` | the controller mapped onto the kit's cells, and its power from the typical Liberty with a guessed input activity |
| `make refcap` | the production trim and the reference capacitor's code (the trim is not built yet) |

A whole-converter run takes about 30 CPU-minutes at tt, so start these in the background. If a run
stops with 'timestep too small ... cause unrecorded', ngspice has retried a step from a NaN Newton
iterate. That is a simulator fault, and such a run gives no figure (`doc/failures.rst`).

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE, OSDI and `d_cosim` (ivlng) | every bench |
| Icarus Verilog 13 | the controller in ngspice, and its testbenches |
| Python 3.11 with pytest | measurement scripts and their tests |
| Yosys and OpenSTA | `make logic-power` only |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and buffer cells |
| signoff | sign-off of every row. Only SIGNOFF PASS is signed off |

## Open items

Everything not met or not built stands in `signoff/pending`, which CI prints. The main ones are
listed here.

- The TDC has 446 transistors against the plan's 400, because its counter needs keepers to hold
  the count from the stop to the clear at ff_hot (`doc/failures.rst`).
- A 5 pF conversion costs about 29 CPU-minutes at tt against a budget of 12. ngspice holds its
  truncation tolerance at 1 in any deck with XSPICE devices, which doubles the ring's timepoints,
  and the decks need a 1 ns maximum step, trtol 0.5 and edge watches to keep clear of ngspice's NaN
  retry fault (`doc/records.rst`). The stress run with the current deck has not run to its end.
- The Vref follower reaches 46.8 dB of loop gain at ff_hot against 50 dB, though its drift row is
  met.
- The mux's new bus leaks about 35 nA into the Vref follower at ff_hot, and it slows the restoring
  of the capacitor in calibration. Neither has a row yet.
- The resolution row is expected to fail. The behavioural model that reports it is not built yet,
  but an estimate from .noise of the front end's charging device, flicker noise above 50 kHz
  included, already puts the resolution at tt above 8 fF rms. No bench of the project makes that
  estimate yet.
- The behavioural model, the production trim, the logic bench, the controller's flow, the drawn
  front end and the datasheet are not built yet, and the open and shorted sensor and the 2.2 pF
  conversion have not been run with the current blocks.
