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
 CLOCK  ck0, ck90 (8 GHz) -> clk_in_buf x2 -> phase_blend x8 -> ph0..ph7 (0.25 UI apart)
          ph0..ph7 -> phase_mux8 x2 (sel) -> clk_even (ph k), clk_odd (ph k+4)
          ph0..ph7 -> cap_delay x8 -> capture clocks
          ph0, ph2, ph4, ph6 -> clk_pair -> clk_drv x2 -> ph0o, ph4o (serialiser, retiming)
          ph0o -> clk_div2 x3, each retimed on ph0o -> clk_drv -> clk4g, clk2g, clk1g
 READ   pad -> sa_slicer x4 (vref_hi, vref_lo) -> dfe_mux x2 -> retime_ff (other half's clock)
          -> handover to ph0 or ph4 (rt_sel) -> 1:2 on clk4g -> load on clk2g -> rx[7:0]
 PICK   pad -> edge_amp (vref_edge) -> edge_det (trimmed delay, XNOR; det_cal takes clk_even)
          -> capture_ff x8 -> logic -> sel
 VREF   vref_ladder -> tap_mux x4 -> vref, vref_hi, vref_lo, vref_edge
 WRITE  d[7:0] on clk2g -> ser2 x4 -> ser2 x2 -> ser_final -> predriver -> pd_leg x6, pu_leg x6 -> dq_pad
          (the pull-up legs are the 40 ohm ODT during reads)
 LOGIC  dq_top x8 lanes: dq_train, phase_pick, det_cal, edge_trim, h1_search, frame_align,
          prbs7, tx_gear, rx_gear; shared zq_cal and dq_regs
```

The leaf cells are xschem schematics in `cells/`. The levels above them
(clock path, receiver, edge path, reference, legs, transmitter and the slice)
are hand-written SPICE in `spice/`. The logic is synthesisable SystemVerilog in
`rtl/` with its testbenches in `tb/`. The real-number model of eight lanes is
SystemVerilog in `model/`, run in Verilator with parameters that
`benches/characterise.py` measures on the transistors at each corner. The
channel, the DRAM ends and the aggressors are testbench parts in `benches/`.
The design notes are in `doc/notes/`, the design review in
`doc/design_review.rst`, the datasheet in `doc/datasheet.rst` and the register
map in `doc/register-map.rst`.

## Results

The figures come from the sign-off run of `make check` (`bash .ci/run` on a
clean clone) at each corner: tt 0.70 V 25 C, ss 0.665 V 110 C, ff 0.735 V
-10 C, passives scaled 1.0, 1.2 and 0.8. The source column says whether a
figure comes from schematic transistors in ngspice or from the real-number
model. A transistor lane carries one 127-bit PRBS7 period and ngspice devices
are noiseless in transient, so no error rate is claimed from it. The model's
error rate is an estimate with 1.5 ps rms random and 5 ps peak sinusoidal
jitter at 37 MHz and 1 mV rms slicer noise. The lanes take their codes by hand
for each corner (datasheet, Lane codes).

| figure | tt | ss | ff | limit | source | bench |
|---|---|---|---|---|---|---|
| read bit errors, of 127 | 0 | 0 | not measured | 0 | transistors | read |
| read bit errors with doubled wire loads | 0 | no pick | not measured | 0 | transistors | read |
| picked phase k | 1 | 0 | 3 | | transistors | read |
| pick offset from the eye centre, one arrival (UI) | 0.047 | 0.013 | not measured | -0.3 to 0.3 | transistors | read |
| pick offset with doubled wire loads (UI) | 0.115 | no pick | not measured | -0.3 to 0.3 (stretch) | transistors | read |
| vertical margin at the picked phase (mV) | 52.5 | 48.0 | not measured | reported | transistors | read |
| read margin with doubled wire loads (mV) | 44.8 | no pick | not measured | reported | transistors | read |
| read eye width with the DFE thresholds (UI) | 0.77 | 0.76 | not measured | | transistors | read |
| read energy, receiver and clock path (pJ/bit) | 0.126 | 0.106 | not measured | 0.6 at tt (0.45 stretch) | transistors | read |
| preamble energy with the detector on (pJ) | 12.9 | 10.8 | not measured | | transistors | read |
| write bit errors, of 127 | 0 | 59 | 0 | 0 | transistors | write |
| write bit errors with doubled wire loads | 0 | 54 | 0 | 0 | transistors | write |
| write eye height at the DRAM pad (mV) | 84.0 | closed | 93.8 | reported | transistors | write |
| write eye width (UI) | 0.50 | 0 | 0.59 | | transistors | write |
| write eye height with doubled wire loads (mV) | 79.8 | closed | 91.1 | reported | transistors | write |
| write energy with both terminations (pJ/bit) | 0.328 | 0.245 | 0.380 | 0.8 at tt | transistors | write |
| receive path bit errors, 32 bits at each of the eight k | 0 of 256 | 0 of 256 | 0 of 256 | 0 | transistors | rxclk |
| phase spacing error (ps) | 0.47 | 0.41 | 1.23 | 1.5 (stretch) | transistors | rxclk |
| handover window, smallest setup or hold (ps) | 4.6 | 1.8 | 3.5 | | transistors | rxclk |
| untrimmed slicer offset sigma, 40 seeds (mV) | 7.39 | 8.61 | 6.89 | 15 | transistors | slicer |
| bursts whose pick passes, of 1000 | 978 | 990 | 863 | 995 | model | model |
| vertical margin, matched pass (mV) | 60.0 | 33.1 | 17.3 | | model | model |
| vertical margin with jitter and noise (mV) | -24.4 | -14.8 | -63.0 | | model | model |
| estimated error rate, log10 | -4.0 | -4.6 | -2.2 | -12 (stretch) | model | model |
| trained vref against the slicers' eye centre (mV) | -4.9 | -2.5 | -10.4 | | model | model |
| misframed lane bursts, of 8000 | 1332 | 1416 | 1008 | | model | model |
| logic bench failures, of 462 cases | 1 | | | 0 | model and logic | logic |
| ZQ against an open reference flagged | 1 | | | 1 | model and logic | logic |
| unknown logic outputs after reset | 0 | | | 0 | Icarus | logic |
| channel loss at 8 GHz (dB) | 7.25 | | | 7.0 to 7.5 | channel model | channel |
| transient pulse against IFFT of S21 (%) | 0.04 | | | 5 | channel model | channel |
| far-end crosstalk at 8 GHz (dB) | -37.1 | | | | channel model | channel |

The read lane at ff (both wire loads) ended one data bit early in that run:
126 of the 127 data bits had reached the deserialiser output, so it printed no
figures. The flush after the data is now 40 UI, which has not been run at ff
yet. The ff lanes stalled in ngspice's step control at the 2.5 ps cap and ran
again at 1 ps (`step_cap_ps`).

Only SIGNOFF PASS is signed off. The run that made these figures ended
SIGNOFF FAIL, because the ff read lanes printed no figures and the ff write
and rxclk lanes printed the message of their stalled first attempt. Both are
mended (the longer flush, a message that names the stall without quoting
ngspice), but no whole run has been made with the mends. Every row that
fails stands in
`signoff/pending`, together with every block and fault of the specification
that is not built yet, each with its reason, and CI prints that list. The
slow write still loses bits between the serialiser and the DRAM pad, the slow
read with doubled wire loads makes no pick at the detector code by hand, the
model's pick yield is short of 995 at every corner, and the lanes do not yet
take their codes from the logic trained on the model. The model's margin and
the transistor lane's come from different picks and codes, so no agreement is
claimed between them yet. The design notes give the causes.

## Commands

| command | what it does |
|---|---|
| `make lane` | netlists the cells and runs the read and write lanes at the typical corner through `signoff sim`, printing their figures |
| `make plots` | redraws the datasheet's eye and channel plots from the runs that `make lane` leaves |
| `make check` | the test command: builds everything from source, runs the RTL testbenches and the unit tests, then `signoff run signoff/wakeful_dq.toml` whole, prints each bench point's CPU seconds, the energy budget beside the typical lanes' energies, and `signoff/pending` |
| `make rtl-test` | the logic's module testbenches and the reset test in Icarus |
| `make pick-arrivals PICK_CORNER=tt` | the pick offset over arrival at one corner (about 20 CPU minutes, outside CI) |
| `tools/blocksim DECK [CORNER]` | a block testbench, or a Python bench, at tt, ss, ff, ssc (ss at -10 C) or ffh (ff at 0.665 V and 110 C) |

`bash .ci/run` installs what the project uses and calls `make check`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off.
It also uses xschem, ngspice with the OSDI BSIM-CMG model of the kit, Icarus
Verilog, Verilator and GNU make, which are on the machine, and the ASAP7 kit under
`$PDK_ROOT`. `.ci/run` installs these Python packages from PyPI into a virtual
environment: numpy, matplotlib, scikit-rf and pytest.
