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
| `cdc_follower` | five-transistor OTA in unity gain, NMOS pair in weak inversion |
| `cdc_mux` | transmission gates for the sensor, the 4 pF reference capacitor and Vref, and a series charge switch |
| `cdc_frontend` | per branch one loaded inverter with a 168 fF cap_cmim load, a VDD-powered level shifter, a completion switch, and the NAND SR-latch delay comparator |
| `cdc_tdc` | 15-stage NAND gated ring, 15 sampling flip-flops clocked by the stop edge, 7-bit turn counter corrected by a clock-gating latch, sticky overflow |

## Results

RESULTS_PLACEHOLDER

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
| `make convert-2p2` | a 2.2 pF conversion at tt |
| `make crossings` | every block bench at the crossings of the supply, temperature and process ranges |
| `make frontend-ss-cold` | the frontend bench at ss_cold alone |

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE, OSDI and `d_cosim` (ivlng) | every bench |
| Icarus Verilog 13 | the controller in ngspice, and its testbenches |
| Python 3.11 with pytest | measurement scripts and their tests |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and buffer cells |
| signoff | sign-off of every row. Only SIGNOFF PASS is signed off |

## Open items

Everything not met or not built stands in `signoff/pending`, which CI prints. The main ones are
listed here.

- The TDC's sampling flip-flops capture rising and falling ring nodes at different instants, and a
  few of them stay unresolved at the read-out, so the TDC's DNL, monotonicity and largest-error
  rows have no figure yet.
- The followers reach about 30 to 33 dB of loop gain against a 50 dB budget, and the Vref
  follower's error moves up to 2.7 mV over supply and temperature against 0.5 mV. A
  five-transistor follower cannot reach that gain with this kit's devices (`doc/records.rst`).
- A 5 pF conversion costs about an hour of CPU at tt, against a budget of 8 minutes. The controller
  still toggles both branches in every period and calibrates with 16 readings.
- The linearity bench, which carries the function, INL, conversion-time and power rows, the
  behavioural model, the production trim, the logic bench, the controller's flow, the drawn front
  end and the datasheet are not built yet.
