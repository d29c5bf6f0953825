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

All figures come from schematic transistors in ngspice, from the sign-off run
of ``make check`` at each corner (tt 0.70 V 25 C, ss 0.665 V 110 C, ff 0.735 V
-10 C, passives scaled 1.0, 1.2 and 0.8). No figure comes from the model, which is
not built yet. A lane carries one 127-bit PRBS7 period and ngspice devices are
noiseless in transient, so no error rate is claimed.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
     - bench
   * - read bit errors, of 127
     - 0
     - 33
     - 0
     - 0
     - read
   * - read bit errors with doubled wire loads
     - no pick
     - no pick
     - 2
     - 0
     - read
   * - picked phase k
     - 1
     - 1
     - 2
     -
     - read
   * - pick offset from the eye centre (UI)
     - 0.048
     - 0.252
     - 0.115
     - -0.3 to 0.3
     - read
   * - vertical margin at the picked phase (mV)
     - 54.8
     - 31.6
     - 20.5
     - reported
     - read
   * - read eye width with the DFE thresholds (UI)
     - 0.78
     - 0.74
     - 0.62
     -
     - read
   * - read energy, receiver and clock path (pJ/bit)
     - 0.120
     - 0.101
     - 0.145
     - 0.6 at tt (0.45 stretch)
     - read
   * - preamble energy with the detector on (pJ)
     - 11.6
     - 9.8
     - 14.1
     -
     - read
   * - read margin with doubled wire loads (mV)
     - no pick
     - no pick
     - 16.0
     - reported
     - read
   * - pick offset with doubled wire loads (UI)
     - no pick
     - no pick
     - 0.157
     - -0.3 to 0.3 (stretch)
     - read
   * - write bit errors, of 127
     - 0
     - 58
     - 0
     - 0
     - write
   * - write bit errors with doubled wire loads
     - 0
     - 63
     - 0
     - 0
     - write
   * - write eye height at the DRAM pad (mV)
     - 87
     - closed
     - 105
     - reported
     - write
   * - write eye width (UI)
     - 0.32
     - 0
     - 0.66
     -
     - write
   * - write eye height with doubled wire loads (mV)
     - 80
     - closed
     - 103
     - reported
     - write
   * - write energy with both terminations (pJ/bit)
     - 0.313
     - 0.199
     - 0.397
     - 0.8 at tt
     - write
   * - receive path bit errors, 32 bits at each of the eight k
     - 0 of 256
     - 0 of 256
     - 0 of 256
     - 0
     - rxclk
   * - phase spacing error (ps)
     - 0.51
     - 0.38
     - 1.23
     - 1.5 (stretch)
     - rxclk
   * - handover window, smallest setup or hold (ps)
     - 16.7
     - 20.4
     - 12.3
     -
     - rxclk
   * - untrimmed slicer offset sigma, 40 seeds (mV)
     - 7.39
     - 8.61
     - 6.89
     - 15
     - slicer
   * - channel loss at 8 GHz (dB)
     - 7.25
     -
     -
     - 7.0 to 7.5
     - channel
   * - transient pulse against IFFT of S21 (%)
     - 0.04
     -
     -
     - 5
     - channel
   * - far-end crosstalk at 8 GHz (dB)
     - -37.1
     -
     -
     -
     - channel


At ss the read lane loses 33 of 127 bits. The pick lands 0.25 UI after the
eye centre, inside its limit, but the eye closes 10 ps later and the slicer
decides a few picoseconds after its clock edge, so it samples at the closing
edge. The write lane at ss loses 58 bits from serialiser timing, with the
divided clocks later than the serialiser was checked for.

With every wire load doubled, the read lane makes no pick at tt and ss,
because the detector pulses widen until one run of ones vanishes from the
snapshot, and at ff the margin drops from 20.5 to 16.0 mV and two bits are
wrong. The write eye at tt shrinks from 87 to 80 mV, and the slow-corner
write fails at both loads.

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
