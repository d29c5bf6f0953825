# wakeful-dq

wakeful-dq is the data slice of a GDDR-style x8 memory controller PHY: one DQ bit
and its clock path at 16 Gb/s per pin, on the ASAP7 predictive FinFET kit at
0.70 V. Both ends terminate 40 ohm to VDDQ (pseudo open drain). Everything fast
runs at half rate from an 8 GHz clock that arrives at 0 and 90 degrees. Reads
carry no strobe, so the sampling phase is picked afresh from a 96 UI toggling
preamble at every burst: an edge detector and eight capture flops take one
snapshot of the data transitions, the logic finds the trailing edges of the two
runs, and the phase mux is set once. No counter steps through the phases.

```
 ck0, ck90 (8 GHz) -> clk_in_buf x2 -> phase_blend x8 -> ph0..ph7 (0.25 UI apart)
                        |                  |                   |
              clk_div2 x3 (clk4g clk2g clk1g)   phase_mux8 x2     cap_delay x8 -> capture_ff x8
                                            (clk_even, clk_odd)         ^
 READ   pad -> sa_slicer x4 (vref_hi, vref_lo) -> dfe_mux x2 -> retime_ff -> deserialiser -> rx[7:0] @ 2 GHz
        pad -> edge_amp -> edge_det (T/2 delay, XNOR) ---------------------------------------+
 VREF   vref_ladder -> tap_mux x3 -> vref, vref_hi, vref_lo
 WRITE  d[7:0] @ 2 GHz -> ser2 x4 -> ser2 x2 -> ser_final -> predriver -> pd_leg x6, pu_leg x6 -> dq_pad
        (the pull-up legs are the 40 ohm ODT during reads)
```

The leaf cells are xschem schematics in `cells/`. The levels above them
(clock path, receiver, edge path, reference, transmitter and the slice) are
hand-written SPICE in `spice/`. The phase pick is synthesisable SystemVerilog in
`rtl/`. The channel, the DRAM ends and the aggressors are testbench parts in
`benches/`. The design notes are in `doc/notes/`, the review of the plan in
`doc/design_review.rst` and the datasheet in `doc/datasheet.rst`.

## Results

RESULTS_TABLE

Every row of the specification that is not met yet, and every block and fault
not built yet, stands in `signoff/pending` with its reason. CI prints that list.

## Commands

| command | what it does |
|---|---|
| `make lane` | netlists the cells and runs the read and write lanes at the typical corner through `signoff sim`, printing their figures |
| `make check` | the test command: builds everything from source, runs the RTL testbench and the unit tests, then `signoff run signoff/wakeful_dq.toml` whole, and prints `signoff/pending` |

`bash .ci/run` installs what the project uses and calls `make check`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off.
It also uses xschem, ngspice with the OSDI BSIM-CMG model of the kit, Icarus
Verilog and GNU make, which are on the machine, and the ASAP7 kit under
`$PDK_ROOT`. `.ci/run` installs these Python packages from PyPI into a virtual
environment: numpy, matplotlib, scikit-rf and pytest.
