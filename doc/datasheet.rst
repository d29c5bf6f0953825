wakeful-dq datasheet
====================

wakeful-dq is one DQ bit of a GDDR-style x8 memory controller PHY at 16 Gb/s
(UI 62.5 ps) with its clock path, on the ASAP7 predictive FinFET kit at
VDD = VDDQ = 0.70 V. Every block of the data path is a schematic of
transistors. The logic (training sequencer, phase pick, ZQ calibration, h1
search, PRBS7, gearboxes and registers for eight lanes) is synthesisable
SystemVerilog, and a real-number model of eight lanes closes its loops in
Verilator with parameters measured on the transistors at each corner.

Every figure below says whether it comes from schematic transistors in
ngspice or from the model, and names the run that made it. A lane run proves
no low error rate: each lane carries 127 PRBS7 bits, and ngspice devices carry
no noise in transient. An error rate from the model is an estimate with the
noise and jitter that it assumes.

Operation
---------

Both ends terminate 40 ohm to VDDQ (pseudo open drain), so the line swings
between about VDDQ/2 and VDDQ and idles high. The bench supplies the 8 GHz
clock at 0 and 90 degrees through 100 ohm with 12 ps edges. Two input buffers
and eight blenders make ph0 to ph7, 0.25 UI apart. ``clk_pair`` sets the
serialiser clocks ph0o and ph4o on the rising edges of ph0 and ph4 only, so the
blenders' duty cycle does not reach the final serialiser. Static toggle
dividers make clk4g, clk2g and clk1g, and each is retimed on ph0o and driven by
its own buffer, so all three land one flop and driver delay after ph0 at every
corner.

A read burst arrives after idle with a 96 UI toggling preamble. While
``edge_en`` is high the edge amplifier compares the pad with its own
reference ``vref_edge``, and the detector XNORs its output with a copy delayed
by a trimmed line, so each data transition gives a low pulse of about 1.5
phase spacings. Eight capture flops on delayed copies of ph0 to ph7 take a 2 UI
snapshot of the detector output on every 8 GHz cycle. The pick logic
synchronises the snapshots on clk2g, drops bubbles, averages the trailing edges
of the two runs of ones, steps back two phases and drives the one-hot ``sel``
to phase k. The two phase muxes then give clk_even (phase k) and clk_odd (phase
k+4) for the rest of the burst.

The detector's delay code is trained with ``det_cal`` high. The detector then
sees clk_even through one inverter, a 125 ps clock meant to land half a phase
before a capture sample, and the logic steps ``det_code`` up from 0 and keeps
the first code below 15 whose two low runs both count two or three phases. The
edge lands 5.3 to 7.0 ps before a sample at tt and ss, but within 2.3 ps of one
at ff and 1.7 ps at slow-cold (``ph_cal_source``). On the transistors the
detector pulses only while ``edge_en`` is high. The logic calibrates with
``edge_en`` low, so on the chip this calibration ends in ``det_fail`` and the
read makes no pick. The lanes take ``det_code`` from the model's calibration,
which holds en high (``cal_footer``).

Four StrongARM slicers compare the pad against ``vref_hi`` and ``vref_lo``.
The loop-unrolled DFE takes the other half's latest decision as its select. Each
decision is caught on the other half's clock, handed over on ph0o or ph4o
under ``rt_sel``, shifted 1:2 on clk4g and loaded as eight bits on clk2g.
``rt_sel`` is set per k from one table (``rtl/dq_handover_pkg.sv``, map
0001_1110), which also gives the latency of each k in quarter UI to the
logic's framing, the model and the benches. The benches check every received
bit at that latency.

Each capture flop k is clocked from a chain of transistors on phase k+1, so
the chain carries the mux delay and the edge path's delay less half a phase,
and the fixed phase spacing carries the rest. The preamble's edges are counted
through ``count_gate``, whose latches take ``count_en`` only while the line is
in the state that holds the counter clock, so a fall of ``count_en`` at any
instant gives a whole count.

The driver's codes come from ZQ calibration. A replica pull-down leg on the zq
pin works against the bench's 240 ohm to VDDQ, and ``zq_comp`` (a StrongARM
with a PMOS input pair) compares the pin with the ladder's mid through
``swap2``. ``zq_cal`` searches once in each swap position and averages the
codes, then matches a replica pull-up leg against a second replica pull-down
leg on their own node, which ``zq_select`` switches to the comparator.

On a write the logic's eight bits at 2 GHz go through the 8:4, 4:2 and 2:1
serialiser to a predriver and six 240 ohm pull-down and six pull-up legs. The
pull-up legs are the 40 ohm on-die termination during reads.

Slice ports
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Function
   * - ck0, ck90
     - in
     - 8 GHz clock at 0 and 90 degrees
   * - rst_n
     - in
     - divider reset, active low
   * - sel0 to sel7
     - in
     - one-hot phase select from the pick logic
   * - rt_sel
     - in
     - handover of the decisions to ph0 or ph4, set per k by the logic
   * - edge_en
     - in
     - edge amplifier and detector on, during the preamble only
   * - d0 to d7
     - in
     - write word on clk2g, d0 first on the line
   * - pdc0 to pdc5, puc0 to puc5
     - in
     - pull-down and pull-up leg codes
   * - rc, hc, lc, ec (6 bits each)
     - in
     - reference tap codes of vref, vref_hi, vref_lo and vref_edge
   * - dc0 to dc3
     - in
     - detector delay code
   * - det_cal
     - in
     - detector sees the calibration clock in place of the amplifier
   * - rx0 to rx7
     - out
     - read word on clk2g, rx0 first on the line
   * - cap0 to cap7
     - out
     - capture flop snapshot
   * - count_en, count_rst_n
     - in
     - preamble edge counters counting while high, cleared while low
   * - count_low0 to count_low2, count_high0
     - out
     - falling line edges counted modulo 8, rising edges modulo 2
   * - clk2g, clk1g
     - out
     - logic clocks
   * - pad
     - inout
     - DQ pad, 200 fF with ESD
   * - vddq, vddq_ref, vdd_clk, vdd_rx, vdd_edge, vdd_tx, vss
     - supply
     - split so that energy can be booked per block

Lane codes
----------

Each read lane characterises its corner and wire load on schematic transistors,
trains ``dq_top`` on the model with those parameters, and takes the codes that
the logic found (lane model codes note). Each write lane characterises only its
legs and the ladder and takes the leg codes that ``zq_cal`` finds against the
model's ZQ comparator. The codes below are those that the read lanes wrote in
the CI run of commit 7df7c0e; the write lanes took the same leg codes. The
reads at tt and ss with doubled wire loads and at slow-cold made no pick with
them. The slow-cold corner (ss at 0.665 V and -10 C) is the project's own
configuration.

.. csv-table::
   :header: "code", "tt", "tt, wire x2", "ss", "ss, wire x2", "ff", "ff, wire x2", "slow-cold"

   "pull-down, pull-up leg codes", "24, 23", "24, 23", "47, 50", "47, 50", "8, 6", "8, 6", "40, 41"
   "det_code", "10", "13", "7", "0", "10", "10", "14"
   "vref_edge tap", "34", "32", "34", "32", "33", "33", "32"
   "vref tap", "33", "31", "33", "32", "34", "33", "33"
   "h1 (taps, signed)", "2", "6", "1", "5", "2", "4", "4"

rt_sel follows k through the map of ``rtl/dq_handover_pkg.sv`` (1 for k = 1
to 4), the same in ``dq_top``, the model and the lanes.

Logic and training
------------------

``dq_top`` holds eight lanes, the shared ZQ calibration and the registers, on
clk1g with the gearboxes and the phase pick on clk2g. Training runs when
CONTROL bit 0 is written:

#. ZQ: a binary search of the pull-down code in each swap position of the
   comparator, averaged, then the pull-up code on its own node, averaged.
#. Detector calibration: ``det_code`` stepped up from 0 with ``det_cal`` high,
   the first code below 15 whose low runs both count two or three phases
   kept; ``det_fail`` when none does or the count falls while the code rises.
#. vref_edge trim on preambles, until trailing edges three and five phases apart
   come equally often.
#. Bit offset of the burst from the PRBS7 checker. Each burst is then framed
   on its own counted arrival (see below).
#. vref sweep, then the signed h1 sweep, each by PRBS errors with failed picks
   counted apart, taking the middle of the longest error-free run.
#. Final bit offset, then ``ready``.

At every burst the lane counts the preamble's falling and rising line edges
at the edge amplifier's output, from before the burst arrives until one clk2g
cycle after the first snapshot with two runs. ``frame_align`` works back from
the counts, the picked edges and the polarity to the first falling edge in
whole UI, so the framing does not depend on where the previous burst's k
sampled the first bits. The stop's place against the capture clocks is learned
from the first 16 bursts, which are framed on the first low after idle.

Every state has a time-out and a flag. The detector calibration runs again
between bursts, and a ``read_due`` that comes during it is delayed, never
lost. The training note gives the details, and the register map follows.

.. include:: register-map.rst

Results
-------

The figures come from the sign-off run of ``make check`` (``bash .ci/run`` on a
clean clone with an empty HOME) at each corner: tt 0.70 V 25 C, ss 0.665 V
110 C, ff 0.735 V -10 C, passives scaled 1.0, 1.2 and 0.8. The source column says
whether a figure comes from schematic transistors in ngspice or from the
real-number model. A transistor lane carries one 127-bit PRBS7 period and
ngspice devices are noiseless in transient, so no error rate is claimed from
it. The model's error rate is an estimate with 1.5 ps rms random and 5 ps peak
sinusoidal jitter at 37 MHz and 1 mV rms slicer noise. The read lanes take
every code from the logic trained on the model at their own corner and wire
load (Lane codes, above). The run that made these figures is ``bash .ci/run``
on a clean clone of commit 7df7c0e with an empty HOME, which ended SIGNOFF OPEN
for both the locked and the slow-cold configuration (every failing row is in
the pending list). It took 22 minutes on 8 cores and printed 132.2 CPU minutes
for its bench points, with the reads at tt and ss with doubled wire loads and
at slow-cold stopping early for want of a pick.

.. csv-table::
   :header: "figure", "tt", "ss", "ff", "limit", "source", "bench"

   "read bit errors, of 127", "0", "0", "0", "0", "transistors", "read"
   "read bit errors with doubled wire loads", "no pick", "no pick", "0", "0", "transistors", "read"
   "picked phase k", "0", "3", "1", "", "transistors", "read"
   "pick offset from the eye centre, signed worst over the arrivals (UI)", "0.240", "0.152", "0.177", "-0.3 to 0.3", "transistors", "read"
   "pick offset with doubled wire loads, over arrivals (UI)", "no pick", "no pick", "0.218", "-0.3 to 0.3 (stretch)", "transistors", "read"
   "vertical margin at the picked phase (mV)", "56.4", "41.8", "58.1", "reported", "transistors", "read"
   "model margin at the lane's arrival, k and codes (mV)", "58.9", "40.7", "60.6", "", "model", "read"
   "margin agreement, model against transistors (%)", "4.4", "2.6", "4.2", "20", "model and transistors", "read"
   "read margin with doubled wire loads (mV)", "no pick", "no pick", "65.5", "reported", "transistors", "read"
   "read eye width with the DFE thresholds (UI)", "0.80", "0.74", "0.82", "", "transistors", "read"
   "read energy, receiver and clock path (pJ/bit)", "0.095", "0.078", "0.120", "0.6 at tt (0.45 stretch)", "transistors", "read"
   "preamble energy from the arrival to the pick (pJ)", "5.9", "5.4", "7.7", "", "transistors", "read"
   "write bit errors, of 127", "0", "0", "0", "0", "transistors", "write"
   "write bit errors with doubled wire loads", "0", "0", "0", "0", "transistors", "write"
   "write eye height at the DRAM pad (mV)", "84.2", "65.2", "93.7", "reported", "transistors", "write"
   "write eye width (UI)", "0.56", "0.36", "0.63", "", "transistors", "write"
   "write eye height with doubled wire loads (mV)", "79.2", "54.8", "91.4", "reported", "transistors", "write"
   "write energy with both terminations (pJ/bit)", "0.300", "0.259", "0.352", "0.8 at tt", "transistors", "write"
   "receive path bit errors, 32 bits at each of the eight k", "0 of 256", "0 of 256", "0 of 256", "0", "transistors", "rxclk"
   "phase spacing error (ps)", "0.49", "0.53", "1.34", "1.5 (stretch)", "transistors", "rxclk"
   "handover window net of setup and hold (ps)", "33.6", "25.7", "31.1", "", "transistors", "rxclk"
   "driver pull-down after ZQ calibration (ohm)", "39.6", "39.8", "39.3", "36 to 44", "transistors and logic", "zq"
   "driver pull-up after ZQ calibration (ohm)", "40.6", "40.2", "40.5", "", "transistors and logic", "zq"
   "ZQ against an open reference flagged, on transistors", "1", "1", "1", "", "transistors and logic", "zq"
   "pull-down deviation over 40 seeds (%)", "0.40", "0.77", "1.84", "10 (stretch)", "transistors and logic", "zq"
   "untrimmed slicer offset sigma, 40 seeds (mV)", "7.39", "8.61", "6.89", "15", "transistors", "slicer"
   "bursts whose pick passes, of 1000", "1000", "1000", "999", "995", "model", "model"
   "vertical margin, matched pass (mV)", "54.3", "41.6", "51.6", "", "model", "model"
   "vertical margin with jitter and noise (mV)", "-3.7", "-13.5", "-3.0", "", "model", "model"
   "estimated error rate, log10", "-5.2", "-5.5", "-5.3", "-12 (stretch)", "model", "model"
   "trained vref against the slicers' eye centre (mV)", "0.5", "-1.8", "6.7", "", "model", "model"
   "misframed lane bursts, of 8000", "1", "9", "8", "", "model", "model"
   "logic bench failures, of 539 cases", "0", "", "", "0", "model and logic", "logic"
   "ZQ against an open reference flagged, on the model", "1", "", "", "1", "model and logic", "logic"
   "unknown logic outputs after reset", "0", "", "", "0", "Icarus", "logic"
   "channel loss at 8 GHz (dB)", "7.25", "", "", "7.0 to 7.5", "channel model", "channel"
   "transient pulse against IFFT of S21 (%)", "0.04", "", "", "5", "channel model", "channel"
   "far-end crosstalk at 8 GHz (dB)", "-37.1", "", "", "", "channel model", "channel"

A lane stage that stalls in ngspice's step control runs again from the start
at the next cap of 2.5, 2, 1.5 and 1 ps, and prints the cap that made its
figures (``step_cap_ps``, ``pick_step_cap_ps`` and one for each preamble-only
arrival). The read and rxclk decks at ff start at 2 ps. In the sign-off run
the tt and ss stages ran at 2.5 ps, the ff read stages at 2 ps, and rxclk at
ff at 1.5 ps for its clock and receive decks. The pick offset is the signed
worst over the read's own pick and four preamble-only arrivals spread over one
phase spacing, which run in one deck beside one clock path (pick over arrival
note, lane CPU note).

The slow-cold configuration (ss devices at 0.665 V and -10 C, passives 1.2)
is the project's own and holds the read, write and rxclk rows with the
locked bounds. In the sign-off run of commit d359b39 it read and wrote 127
of 127 bits right, picked 0.150 UI from the eye centre with 58.8 mV of margin
and 2.1% agreement with the model, and carried 256 of 256 bits through the
receive path with a 29.7 ps handover window. Since clk_duty came into the
level the read there makes no pick within the preamble: in the CI run of
commit e1b5869 the model's detector calibration failed on seven lanes, and on
commit e3b7760, where it passes, the code kept merges the line's close pulses
(capture pulse window note).

Only SIGNOFF PASS is signed off. Every row that fails stands in
``signoff/pending``, together with every block and fault of the specification
that is not built yet, each with its reason, and CI prints that list. In the CI
run of commit 7df7c0e, with ``det_code`` from the model's calibration, the read
carried every bit at tt, ss and ff and at ff with doubled wire loads, the write
at every corner and wire load, and rxclk every bit at every corner; ZQ
calibrated the driver to 39.3 to 39.8 ohm on transistors, the logic bench
passed, and the model picked in 1000, 1000 and 999 of 1000 bursts at tt, ss and
ff. Still missed: the read at slow-cold and at tt and ss with doubled wire
loads, which make no pick within the preamble on transistors (capture pulse
window note, ``ph_cal_source``), the detector calibration on the transistors,
which gives no pulse with ``edge_en`` low and ends in ``det_fail``, so a read
trained by the chip's own logic makes no pick (``cal_footer``), the CPU budget
on every host (132.2 CPU minutes printed in that run, 259.2 in the run of
commit e1b5869, ``ci_cpu_budget``), and the parts not built yet (the flow, the
faults). The design notes give the causes.

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so the layout step of this IP doubles every
local wire load (wire_scale 2). The lane figures below come from the CI run of
commit 7df7c0e (schematic transistors); the clock figures from the clock path
testbench at wire_scale 1 and 2 (clock path note, Results). The read makes no
pick at tt and ss with doubled wire loads (capture pulse window note). rxclk
does not run at doubled wire loads, so the handover window there is not
measured.

.. csv-table::
   :header: "figure", "tt", "tt, wire x2", "ss", "ss, wire x2", "ff", "ff, wire x2"

   "pick offset over the arrivals (UI)", "0.240", "no pick", "0.152", "no pick", "0.177", "0.218"
   "vertical margin at the pick (mV)", "56.4", "no pick", "41.8", "no pick", "58.1", "65.5"
   "read eye width (UI)", "0.80", "no pick", "0.74", "no pick", "0.82", "0.82"
   "read bit errors, of 127", "0", "no pick", "0", "no pick", "0", "0"
   "picked k", "0", "no pick", "3", "no pick", "1", "1"
   "trained det_code", "10", "13", "7", "0", "10", "10"
   "read energy (pJ/bit)", "0.095", "no pick", "0.078", "no pick", "0.120", "0.130"
   "write eye height (mV)", "84.2", "79.2", "65.2", "54.8", "93.7", "91.4"
   "write eye width (UI)", "0.56", "0.53", "0.36", "0.26", "0.63", "0.62"
   "write bit errors, of 127", "0", "0", "0", "0", "0", "0"
   "pull-down, pull-up codes", "24, 23", "24, 23", "47, 50", "47, 50", "8, 6", "8, 6"
   "write energy (pJ/bit)", "0.300", "0.310", "0.259", "0.267", "0.352", "0.360"
   "ph0 to ph0o (ps), clock testbench", "35.0", "39.3", "49.3", "57.5", "26.6", "28.9"
   "ph0o to clk2g rising / falling (ps), clock testbench", "36.7 / 39.6", "41.8 / 45.3", "50.9 / 55.2", "59.6 / 65.0", "28.5 / 30.6", "31.2 / 33.7"
   "clk4g, clk2g, clk1g duty (%), clock testbench", "51.1, 50.6, 50.3", "51.4, 50.7, 50.4", "51.8, 50.9, 50.5", "52.4, 51.1, 50.5", "50.8, 50.4, 50.2", "50.9, 50.5, 50.3"
   "divider settling after ph0o (ps), clock testbench", "49.0", "62.6", "71.4", "97.3", "35.9", "43.4"
   "phase spacing error (ps), clock testbench", "0.38", "0.78", "0.52", "2.24", "1.02", "0.87"

Doubled wire loads leave the read at tt and ss without a pick within the
preamble (read_prbs_wire2x), and at ff move its pick 0.04 UI later and its
margin by +7.4 mV, where the trained codes differ between the two loads. The
write loses 2 to 10 mV of eye and carries every bit at every corner, since
ser_final captures on delayed copies of its clocks (write lane at ss note). The
divided clocks keep their duty and land within one ph0 period at every corner.

Plots
-----

The lane and channel plots are made by ``make plots`` (``benches/plot_lane.py``
and ``benches/channel_bench.py --plot``) from the typical-corner runs that
``make lane`` leaves, and the model's plots by ``make model-plots``
(``benches/plot_model.py``) from the model at tt with parameters that
``benches/characterise.py`` measured on schematic transistors.

.. figure:: plots/channel_loss.png

   Channel insertion loss and far-end crosstalk, and the 1 UI pulse response
   from a transient and from the inverse FFT of S21 (channel bench).

.. figure:: plots/read_eye.png

   Read eye at the slicer input over the 127 data bits, typical corner
   (read lane, schematic transistors).

.. figure:: plots/write_eye.png

   Write eye at the DRAM pad over the 127 data bits, typical corner (write
   lane, schematic transistors).

.. figure:: plots/training_trace.png

   Training of lane 0 on the model at tt: the detector calibration's judged
   snapshots and codes, then the vref and h1 searches with the PRBS errors of
   each burst (model, 1.5 ps rms random and 5 ps peak sinusoidal jitter at
   37 MHz, 1 mV rms slicer noise assumed).

.. figure:: plots/margin_scan.png

   Vertical margin of lane 0 against the sampling phase at the trained codes,
   from the matched pass and with the assumed jitter and noise, with the
   estimated error rate (model at tt).
