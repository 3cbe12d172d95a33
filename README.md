# loupe-discharge-cdc

loupe-discharge-cdc is a capacitance-to-digital converter hard macro on IHP SG13G2 for a MEMS
pressure sensor of 2 to 8 pF. The sensor is charged to the supply and then powers an inverter
chain, giving up a little charge on every edge, so the chain's delay grows as the sensor's voltage
sags. The number of discharge steps until that voltage falls below a reference is the coarse count.
A gated-ring TDC times the signal edge against an early branch run from a slightly higher
reference, and the fine code interpolates between the last two steps. Both references are taps of
one resistor string across the supply, so the code is ratiometric. The code is
count + fine/256 and rises with capacitance.

```
                 +------------------------------ cdc_core -------------------------------+
 sense --Rs--+---+-> cdc_mux (Cref) --> vcx --> signal chain --+                          |
       Cpad  =   |                              (cdc_frontend) +--> delay comparator ----+-+-> cdc_ctrl --> count, fine, done
 trim[4:0] ------+-> cdc_string --> Vref follower --> cdc_mux  |         |               | |      ^
 ibias ----------+-> cdc_bias   \-> Vearly follower --> early chain      +--> cdc_tdc ---+-+      |
                 |                             step (from cdc_ctrl) --> both chains      |   clk, rst_n, ref_sel
                 +-----------------------------------------------------------------------+
```

The analog blocks are hand-written ngspice subcircuits in `analog/`, one block a file, on the
kit's sg13_lv transistors, rppd resistors and cap_cmim capacitors. The controller `rtl/cdc_ctrl.sv`
is SystemVerilog; in every whole-converter bench it runs in Icarus through ngspice's `d_cosim`,
behind the kit's buffer cells.

## Results

Figures from `signoff run signoff/cdc.toml` on a clean clone of commit f882c7b, the sign-off run
that CI makes. In that run the tt conversion was let run past its time-out to its end; CI itself
stops it after 30 minutes. Every figure is from schematic simulation: no block is drawn yet, and the behavioural
model is not built, so no figure comes from an extracted layout or the model. Where two values
share a cell, they are at 2 pF and 8 pF of load.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical: code at 5 pF | 5 to 40 counts | 11.84, after 124 CPU-minutes | | | open: longer than CI's time-out |
| function: code at 5 pF | 5 to 40 counts | as above | not finished when stopped | stopped at 6.4 us, timestep too small | open |
| pm_vref | at least 50 deg | 94.4 / 92.6 | 93.3 / 92.0 | 96.4 / 94.0 | met |
| pm_vearly | at least 50 deg | 94.2 / 92.8 | 93.9 / 92.6 | 95.7 / 94.2 | met |
| tdc_dnl | at most 0.7 LSB | 1.00 | 1.00 | sweep gave 10 codes, too few | open |
| tdc_monotonic | 0 steps back | 4 | 4 | as above | open |
| inl, conversion_time, refcap, power | see the specification | not run in CI | | | open |
| resolution, monotonic, model_agreement | see the specification | model not built | | | open |
| logic_bench, logic_reset, flow rows | see the specification | not built | | | open |

The design's own budgets:

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| follower_gm, Vref follower | at least 100 uS | 116.5 | 143.9 | 100.8 | met |
| follower_gain, Vref follower | at least 50 dB | 29.2 | 31.1 | 25.1 | open |
| string_code0, Vref/VDD | 0.684 to 0.686 | 0.68537 | 0.68538 | 0.68533 | met |
| string_code31, Vref/VDD | 0.714 to 0.716 | 0.71538 | 0.71539 | 0.71534 | met |
| string_noise | at most 30 uV | 24.5 | 21.3 | 27.8 | met |
| mux_charge, error after one period | at most 0.1 mV | 0.000 | 0.000 | 0.008 | met |
| frontend_charge, C_sw | 150 to 200 fF | 171.0 | 166.8 | 193.7 | met |
| frontend_delay at 0.70 VDD | at most 90 ns | 43.0 | 79.3 | 26.4 | met |
| frontend_deadline at 0.69 V | at most 150 ns | 73.7 | 116.1 | 47.8 | met |
| frontend_settled | at least 99.9% | 99.992 | 99.989 | 99.981 | met |
| frontend_sensitivity | at least 37.5 ps/mV | 136.1 | 445.7 | 56.7 | met |

The planted fault, the follower with its inputs swapped, is planted by CI's faults check on every run; in a run by hand at tt it gave a phase margin of 0 degrees.

## Use

Build the controller image and run one 5 pF conversion at the typical corner, which prints its
count, fine code, code and done time:

    make convert

Run the tests, then `signoff run` on every configuration in `signoff/`, then print the open items:

    make check

`.ci/run` installs what these need and calls `make check` with an empty home folder. Longer runs
are make targets whose results are kept in `doc/records.rst`: `make convert-2p2` (a 2.2 pF
conversion) and `make frontend-ss-cold` (the front end's deadline and load settling at ss_cold).

## Tools

| tool | used for |
|---|---|
| ngspice 45 with XSPICE, OSDI and `d_cosim` (ivlng) | every bench |
| Icarus Verilog 13 | the controller in ngspice, and its testbench |
| Python 3.11 with pytest | measurement scripts and their tests |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and buffer cells |
| signoff | sign-off of every row; only SIGNOFF PASS is signed off |

## Open items

Everything not met or not built stands in `signoff/pending`, which CI prints. In short:

- The whole-converter sweeps (linearity, power, reference code) run for hours of CPU, because one
  conversion costs over an hour: every timepoint evaluates about 850 PSP transistors, and the TDC's
  ring needs picosecond steps while it runs. They are make targets and have not been run yet.
- The TDC loses codes next to a turn boundary. A leaner redraw that meets DNL is not yet proven in a
  conversion.
- A conversion takes about 124 CPU-minutes at tt, so CI stops it at a 30-minute time-out and the
  function rows stay open. The conversion at ff_hot stops on a numerical fault during reset.
- The followers reach 25 to 31 dB of loop gain against a 50 dB budget, and their output error moves
  4 to 5 mV over supply and temperature against 0.8 mV.
- The behavioural model, the production trim procedure, the logic bench, the OpenROAD flow, the
  drawn front end, three planted faults and the datasheet are not built yet.
