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
          ph0..ph7 -> phase_mux8 x2 (sel) -> clk_duty x2 -> clk_even (ph k), clk_odd (ph k+4)
          ph0..ph7 -> cap_delay x8 -> capture clocks (flop k clocked from the chain of ph k+1)
          ph0, ph2, ph4, ph6 -> clk_pair -> clk_drv x2 -> ph0o, ph4o (serialiser, retiming)
          ph0o -> clk_div2 x3, each retimed on ph0o -> clk_drv -> clk4g, clk2g, clk1g
 READ   pad -> sa_slicer x4 (vref_hi, vref_lo) -> dfe_mux x2 -> retime_ff (other half's clock)
          -> handover to ph0o or ph4o (rt_sel per k) -> 1:2 on clk4g -> load on clk2g -> rx[7:0]
 PICK   pad -> edge_amp (vref_edge) -> edge_det (trimmed delay, XNOR; det_cal takes clk_even)
          -> capture_ff x8 -> logic -> sel
          edge_amp -> count_gate (count_en latched in the line's domain) -> clk_div2 x4
          (preamble edge counts) -> logic (framing)
 VREF   vref_ladder -> tap_mux x4 -> vref, vref_hi, vref_lo, vref_edge
 WRITE  d[7:0] on clk2g -> ser2 x4 -> ser2 x2 -> ser_final -> predriver -> pd_leg x6, pu_leg x6 -> dq_pad
          (the pull-up legs are the 40 ohm ODT during reads)
 ZQ     zq pin (bench 240 ohm) -> replica pd_leg; replica pu_leg and pd_leg on their own node
          -> swap2 (zq_select, zq_swap) -> zq_comp against the ladder's mid -> zq_cal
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
clean clone with an empty HOME) at each corner: tt 0.70 V 25 C, ss 0.665 V
110 C, ff 0.735 V -10 C, passives scaled 1.0, 1.2 and 0.8. The source column says
whether a figure comes from schematic transistors in ngspice or from the
real-number model. A transistor lane carries one 127-bit PRBS7 period and
ngspice devices are noiseless in transient, so no error rate is claimed from
it. The model's error rate is an estimate with 1.5 ps rms random and 5 ps peak
sinusoidal jitter at 37 MHz and 1 mV rms slicer noise. The read lanes take
every code from the logic trained on the model at their own corner and wire
load (datasheet, Lane codes). The run that made these figures is `bash .ci/run`
on a clean clone of commit 7df7c0e with an empty HOME, which ended SIGNOFF OPEN
for both the locked and the slow-cold configuration (every failing row is in
the pending list). It took 22 minutes on 8 cores and printed 132.2 CPU minutes for its bench points, with the reads at tt and ss
with doubled wire loads and at slow-cold stopping early for want of a pick. The
commits after it change a comment, an unused variable and a bounds guard of the
model that leaves its output unchanged, and the documents.

| figure | tt | ss | ff | limit | source | bench |
|---|---|---|---|---|---|---|
| read bit errors, of 127 | 0 | 0 | 0 | 0 | transistors | read |
| read bit errors with doubled wire loads | no pick | no pick | 0 | 0 | transistors | read |
| picked phase k | 0 | 3 | 1 |  | transistors | read |
| pick offset from the eye centre, signed worst over the arrivals (UI) | 0.240 | 0.152 | 0.177 | -0.3 to 0.3 | transistors | read |
| pick offset with doubled wire loads, over arrivals (UI) | no pick | no pick | 0.218 | -0.3 to 0.3 (stretch) | transistors | read |
| vertical margin at the picked phase (mV) | 56.4 | 41.8 | 58.1 | reported | transistors | read |
| model margin at the lane's arrival, k and codes (mV) | 58.9 | 40.7 | 60.6 |  | model | read |
| margin agreement, model against transistors (%) | 4.4 | 2.6 | 4.2 | 20 | model and transistors | read |
| read margin with doubled wire loads (mV) | no pick | no pick | 65.5 | reported | transistors | read |
| read eye width with the DFE thresholds (UI) | 0.80 | 0.74 | 0.82 |  | transistors | read |
| read energy, receiver and clock path (pJ/bit) | 0.095 | 0.078 | 0.120 | 0.6 at tt (0.45 stretch) | transistors | read |
| preamble energy from the arrival to the pick (pJ) | 5.9 | 5.4 | 7.7 |  | transistors | read |
| write bit errors, of 127 | 0 | 0 | 0 | 0 | transistors | write |
| write bit errors with doubled wire loads | 0 | 0 | 0 | 0 | transistors | write |
| write eye height at the DRAM pad (mV) | 84.2 | 65.2 | 93.7 | reported | transistors | write |
| write eye width (UI) | 0.56 | 0.36 | 0.63 |  | transistors | write |
| write eye height with doubled wire loads (mV) | 79.2 | 54.8 | 91.4 | reported | transistors | write |
| write energy with both terminations (pJ/bit) | 0.300 | 0.259 | 0.352 | 0.8 at tt | transistors | write |
| receive path bit errors, 32 bits at each of the eight k | 0 of 256 | 0 of 256 | 0 of 256 | 0 | transistors | rxclk |
| phase spacing error (ps) | 0.49 | 0.53 | 1.34 | 1.5 (stretch) | transistors | rxclk |
| handover window net of setup and hold (ps) | 33.6 | 25.7 | 31.1 |  | transistors | rxclk |
| driver pull-down after ZQ calibration (ohm) | 39.6 | 39.8 | 39.3 | 36 to 44 | transistors and logic | zq |
| driver pull-up after ZQ calibration (ohm) | 40.6 | 40.2 | 40.5 |  | transistors and logic | zq |
| ZQ against an open reference flagged, on transistors | 1 | 1 | 1 |  | transistors and logic | zq |
| pull-down deviation over 40 seeds (%) | 0.40 | 0.77 | 1.84 | 10 (stretch) | transistors and logic | zq |
| untrimmed slicer offset sigma, 40 seeds (mV) | 7.39 | 8.61 | 6.89 | 15 | transistors | slicer |
| bursts whose pick passes, of 1000 | 1000 | 1000 | 999 | 995 | model | model |
| vertical margin, matched pass (mV) | 54.3 | 41.6 | 51.6 |  | model | model |
| vertical margin with jitter and noise (mV) | -3.7 | -13.5 | -3.0 |  | model | model |
| estimated error rate, log10 | -5.2 | -5.5 | -5.3 | -12 (stretch) | model | model |
| trained vref against the slicers' eye centre (mV) | 0.5 | -1.8 | 6.7 |  | model | model |
| misframed lane bursts, of 8000 | 1 | 9 | 8 |  | model | model |
| logic bench failures, of 539 cases | 0 |  |  | 0 | model and logic | logic |
| ZQ against an open reference flagged, on the model | 1 |  |  | 1 | model and logic | logic |
| unknown logic outputs after reset | 0 |  |  | 0 | Icarus | logic |
| channel loss at 8 GHz (dB) | 7.25 |  |  | 7.0 to 7.5 | channel model | channel |
| transient pulse against IFFT of S21 (%) | 0.04 |  |  | 5 | channel model | channel |
| far-end crosstalk at 8 GHz (dB) | -37.1 |  |  |  | channel model | channel |

A lane stage that stalls in ngspice's step control runs again from the start
at the next cap of 2.5, 2, 1.5 and 1 ps, and prints the cap that made its
figures (`step_cap_ps`, `pick_step_cap_ps` and one for each preamble-only
arrival). The read and rxclk decks at ff start at 2 ps. In the sign-off run
the tt and ss stages ran at 2.5 ps, the ff read stages at 2 ps, and rxclk at
ff at 1.5 ps for its clock and receive decks. The pick offset is the signed
worst over the read's own pick and four preamble-only arrivals spread over one
phase spacing, which run in one deck beside one clock path (pick over arrival
note, lane CPU note).

The slow-cold configuration (ss devices at 0.665 V and -10 C, passives 1.2) is
the project's own and holds the read, write and rxclk rows with the locked
bounds. In the run above it wrote 127 of 127 bits right (71.7 mV eye) and
carried 256 of 256 bits through the receive path with a 24.9 ps handover
window, but the read made no pick: the code kept there (det_code 14) makes
pulses long enough to merge the line's close pair (capture pulse window note).
In the CI run of commit ecf0a9f the model's calibration failed on seven of
eight lanes there instead, because it judged the capture flops by step windows.
Before clk_duty the read at slow-cold carried every bit at +0.100 UI (edge line
at ss note).

Only SIGNOFF PASS is signed off. Every row that fails stands in
`signoff/pending`, together with every block and fault of the specification
that is not built yet, each with its reason, and CI prints that list. With
det_code from the model's calibration, the read carries every bit at tt, ss and
ff, and at ff with doubled wire loads; the write carries every bit at every
corner and wire load; ZQ calibrates the driver to 39.3 to 39.8 ohm on
transistors; the logic bench passes; clk_even and clk_odd come from clk_duty at
48 to 50 percent duty. Still missed: the read at slow-cold and at tt and ss
with doubled wire loads, which make no pick within the preamble on transistors,
at slow-cold and tt because the calibration edge lands just after a capture
sample and the pulse kept merges on the uneven line, at ss because the capture
samples come in pairs and no pulse of 32 ps or less is caught (capture pulse
window note, ph_cal_source), the detector calibration on the transistors, which
gives no pulse with edge_en low and ends in det_fail, so a read trained by the
chip's own logic makes no pick (cal_footer), the CPU budget, which this run's
132.2 CPU minutes would hold if the reads that stopped had run whole, but which
the run of commit e1b5869 printed as 259.2 on a host whose difference from this
one is not traced (ci_cpu_budget), and the parts not built yet (the flow, the
faults). The design notes give the causes.

## Commands

| command | what it does |
|---|---|
| `make lane` | netlists the cells and runs the read and write lanes at the typical corner through `signoff sim`, printing their figures |
| `make plots` | redraws the datasheet's eye and channel plots from the runs that `make lane` leaves |
| `make check` | the test command: builds everything from source, runs the RTL testbenches and the unit tests, then `signoff run` whole on every configuration in `signoff/` (`wakeful_dq.toml` with the locked corners, `wakeful_dq_ssc.toml` with the project's slow-cold corner), prints each bench point's CPU seconds, the energy budget beside the typical lanes' energies, and `signoff/pending` |
| `make logic-binaries` | the Verilator model benches and the Icarus logic benches that the sign-off benches run, rebuilt when a source changes |
| `make rtl-test` | the logic's module testbenches and the reset test in Icarus |
| `make crossed` | every block testbench at the crossed corners (ss at -10 C, ff at 0.665 V and 110 C, ss with passives at 0.8, ff with passives at 1.2) and the table of the crossed corner note (5,882 CPU seconds in its last pass, outside CI) |
| `make pick-arrivals PICK_CORNER=tt` | the reference measure of the pick offset over arrival at one corner, with its own pulse and slicer runs (about 20 CPU minutes, outside CI); the read bench prints the figure that sign-off judges |
| `tools/blocksim DECK [CORNER]` | a block testbench, or a Python bench, at tt, ss, ff, ssc (ss at -10 C), ffh (ff at 0.665 V and 110 C), ss_lowrc (ss with passives at 0.8) or ff_highrc (ff with passives at 1.2) |

`bash .ci/run` installs what the project uses and calls `make check`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). Only a run whose last line reads SIGNOFF PASS is signed off.
It also uses xschem, ngspice with the OSDI BSIM-CMG model of the kit, Icarus
Verilog, Verilator and GNU make, which are on the machine, and the ASAP7 kit under
`$PDK_ROOT`. `.ci/run` installs these Python packages from PyPI into a virtual
environment: numpy, matplotlib, scikit-rf and pytest.
