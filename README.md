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

RESULTS_TABLE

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

PENDING_SUMMARY
