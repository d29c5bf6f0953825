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
sees clk_even, a 125 ps clock that lands half a phase before the capture
sample of phase k, and the logic steps ``det_code`` up from 0 and keeps the
first code whose two low runs both count two phases.

Four StrongARM slicers compare the pad against ``vref_hi`` and ``vref_lo``.
The loop-unrolled DFE takes the other half's latest decision as its select. Each
decision is caught on the other half's clock, handed to the ph4 domain through
ph0 or ph4 under ``rt_sel``, shifted 1:2 on clk4g and loaded as eight bits on
clk2g.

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

The transistor lanes take their codes by hand for each corner, until they call
the logic trained on the model.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - Source
   * - vref tap
     - 32
     - 32
     - 32
     - next to 0.75 VDDQ, the middle of the ideal POD levels
   * - h1
     - 5 taps
     - 5 taps
     - 5 taps
     - below the first postcursor of the channel bench's pulse response
   * - vref_edge tap
     - 32
     - 32
     - 32
     - untrimmed, as vref
   * - det_code (doubled wire loads)
     - 10 (9)
     - 7 (5)
     - 12 (11)
     - first code counting two phases, detector testbench
   * - pull-down, pull-up leg codes
     - 24, 24
     - 47, 49
     - 8, 7
     - 240 ohm a leg in the leg testbench
   * - rt_sel against k
     - 1 for k = 0 to 3
     - same
     - same
     - handover windows of the rxclk bench

Logic and training
------------------

``dq_top`` holds eight lanes, the shared ZQ calibration and the registers, on
clk1g with the gearboxes and the phase pick on clk2g. Training runs when
CONTROL bit 0 is written:

#. ZQ: a binary search of the pull-down code in each swap position of the
   comparator, averaged, then the pull-up code on its own node, averaged.
#. Detector calibration: ``det_code`` stepped up from 0 with ``det_cal`` high,
   the first code whose low runs both count two phases kept; ``det_fail`` when
   none does or the count falls while the code rises.
#. vref_edge trim on preambles, until trailing edges three and five phases apart
   come equally often.
#. Bit offset of the burst from the PRBS7 checker, kept for each move of k.
#. vref sweep, then the signed h1 sweep, each by PRBS errors with failed picks
   counted apart, taking the middle of the longest error-free run.
#. Final bit offset, then ``ready``.

Every state has a time-out and a flag. The detector calibration runs again
between bursts, and a ``read_due`` that comes during it is delayed, never
lost. The training note gives the details, and the register map follows.

.. include:: register-map.rst

Results
-------

The figures come from the sign-off run of ``make check`` (``bash .ci/run`` on a
clean clone) at each corner: tt 0.70 V 25 C, ss 0.665 V 110 C, ff 0.735 V
-10 C, passives scaled 1.0, 1.2 and 0.8. The source column says whether a
figure comes from schematic transistors in ngspice or from the real-number
model. A transistor lane carries one 127-bit PRBS7 period and ngspice devices
are noiseless in transient, so no error rate is claimed from it. The model's
error rate is an estimate with 1.5 ps rms random and 5 ps peak sinusoidal
jitter at 37 MHz and 1 mV rms slicer noise. The lanes take their codes by hand
for each corner (Lane codes, above).

.. csv-table::
   :header: "figure", "tt", "ss", "ff", "limit", "source", "bench"

   "read bit errors, of 127", "0", "0", "not measured", "0", "transistors", "read"
   "read bit errors with doubled wire loads", "0", "no pick", "not measured", "0", "transistors", "read"
   "picked phase k", "1", "0", "3", "", "transistors", "read"
   "pick offset from the eye centre, one arrival (UI)", "0.047", "0.013", "not measured", "-0.3 to 0.3", "transistors", "read"
   "pick offset with doubled wire loads (UI)", "0.115", "no pick", "not measured", "-0.3 to 0.3 (stretch)", "transistors", "read"
   "vertical margin at the picked phase (mV)", "52.5", "48.0", "not measured", "reported", "transistors", "read"
   "read margin with doubled wire loads (mV)", "44.8", "no pick", "not measured", "reported", "transistors", "read"
   "read eye width with the DFE thresholds (UI)", "0.77", "0.76", "not measured", "", "transistors", "read"
   "read energy, receiver and clock path (pJ/bit)", "0.126", "0.106", "not measured", "0.6 at tt (0.45 stretch)", "transistors", "read"
   "preamble energy with the detector on (pJ)", "12.9", "10.8", "not measured", "", "transistors", "read"
   "write bit errors, of 127", "0", "59", "0", "0", "transistors", "write"
   "write bit errors with doubled wire loads", "0", "54", "0", "0", "transistors", "write"
   "write eye height at the DRAM pad (mV)", "84.0", "closed", "93.8", "reported", "transistors", "write"
   "write eye width (UI)", "0.50", "0", "0.59", "", "transistors", "write"
   "write eye height with doubled wire loads (mV)", "79.8", "closed", "91.1", "reported", "transistors", "write"
   "write energy with both terminations (pJ/bit)", "0.328", "0.245", "0.380", "0.8 at tt", "transistors", "write"
   "receive path bit errors, 32 bits at each of the eight k", "0 of 256", "0 of 256", "0 of 256", "0", "transistors", "rxclk"
   "phase spacing error (ps)", "0.47", "0.41", "1.23", "1.5 (stretch)", "transistors", "rxclk"
   "handover window, smallest setup or hold (ps)", "4.6", "1.8", "3.5", "", "transistors", "rxclk"
   "untrimmed slicer offset sigma, 40 seeds (mV)", "7.39", "8.61", "6.89", "15", "transistors", "slicer"
   "bursts whose pick passes, of 1000", "978", "990", "863", "995", "model", "model"
   "vertical margin, matched pass (mV)", "60.0", "33.1", "17.3", "", "model", "model"
   "vertical margin with jitter and noise (mV)", "-24.4", "-14.8", "-63.0", "", "model", "model"
   "estimated error rate, log10", "-4.0", "-4.6", "-2.2", "-12 (stretch)", "model", "model"
   "trained vref against the slicers' eye centre (mV)", "-4.9", "-2.5", "-10.4", "", "model", "model"
   "misframed lane bursts, of 8000", "1332", "1416", "1008", "", "model", "model"
   "logic bench failures, of 462 cases", "1", "", "", "0", "model and logic", "logic"
   "ZQ against an open reference flagged", "1", "", "", "1", "model and logic", "logic"
   "unknown logic outputs after reset", "0", "", "", "0", "Icarus", "logic"
   "channel loss at 8 GHz (dB)", "7.25", "", "", "7.0 to 7.5", "channel model", "channel"
   "transient pulse against IFFT of S21 (%)", "0.04", "", "", "5", "channel model", "channel"
   "far-end crosstalk at 8 GHz (dB)", "-37.1", "", "", "", "channel model", "channel"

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
``signoff/pending``, together with every block and fault of the specification
that is not built yet, each with its reason, and CI prints that list. The
slow write still loses bits between the serialiser and the DRAM pad, the slow
read with doubled wire loads makes no pick at the detector code by hand, the
model's pick yield is short of 995 at every corner, and the lanes do not yet
take their codes from the logic trained on the model. The model's margin and
the transistor lane's come from different picks and codes, so no agreement is
claimed between them yet. The design notes give the causes.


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
