Design review
=============

The plan was reviewed before any design work, with only the specification and
the plan at hand, by reading and arithmetic. Each finding below gives the
failing case, its severity, the fix taken into the plan, and the run that
covers it. A run named as later work
does not exist yet, and its rows stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The pick asked for two trailing edges exactly four phases apart.
       Jitter, rise and fall skew after idle and edge amplifier offset
       reject up to 45 % of snapshots at some arrival phases, and the
       preamble left no time to retake, so an estimated 800 to 890 of
       1000 bursts picked against 995 required.
     - high
     - Edges 3 to 5 phases apart are accepted and k is their rounded mean.
       Snapshot, pick and ``sel`` run on clk2g. Only snapshots without two
       runs are dropped. The first snapshot is taken 16 UI after the
       preamble is seen.
     - ``phase_pick`` testbench cases 3, 4 and 5 apart and a bubble
       (``make rtl-test``); the read lane runs the RTL on the snapshots
       caught by the transistor capture flops. The pick yield over 1000
       bursts needs the model (later work).
   * - R2
     - The pick budget left out jitter and clock skews, 0.45 UI against
       0.3 UI.
     - medium
     - Static skews tightened (blender spacing 1.5 ps, complement 1 ps,
       mux 1 ps), both edges averaged, budget restated as 0.125 + 0.056 +
       0.032 + 0.087 UI.
     - ``read.pick_offset_ui`` on transistors at every corner;
       ``rxclk.phase_error_ps``.
   * - R3
     - Blenders fed with 10 to 15 ps edges snap instead of interpolating,
       up to 15 ps off.
     - high
     - Both inputs of all eight blenders are slowed to 35 to 45 ps edges,
       blended, then sharpened.
     - ``rxclk.phase_error_ps`` at every corner; the seeded run
       ``phase_error_seeds_ps`` is later work.
   * - R4
     - Timing mismatch of 2-fin stages in ``cap_delay`` against the mux
       path gives 0.14 UI at 3 sigma.
     - medium
     - 16 fins or more in ``cap_delay`` and ``phase_mux8``; a 40-seed
       mismatch run of the clock and edge paths feeding the model.
     - Fin counts in the schematics. The 40-seed run
       (``tracking_seeds_ps``) is later work.
   * - R5
     - Retiming a DFE decision directly on ph0 or ph4 leaves holes at some
       k, and one k per corner would never show them.
     - high
     - The even decision is caught on clk_odd and the odd one on clk_even,
       then handed to ph0 or ph4 by ``rt_sel``.
     - ``rxclk`` carries 32 bits at each of the eight k at every corner
       (rows ``all_phases`` and ``all_phases_bits``).
   * - R6
     - The vertical margin was budgeted at the eye centre, and slicer
       offset at 10 to 15 mV sigma leaves it negative at the worst pick.
     - high
     - Slicers sized for about 5 mV sigma, ladder steps of 5.5 mV over the
       upper half of VDDQ, margin budgeted at the worst pick.
     - ``read.margin_mv`` at every corner and with doubled wire loads; the
       slicer mismatch bench (``slicer_offset_sigma``) is later work.
   * - R7
     - The model with jitter and offset could never agree with the
       noiseless transistor lane within 20 %.
     - high
     - The model runs a matched pass with no jitter, noise or offset on
       the lane's own arrival, k, codes and bits.
     - ``margin_agreement`` (later work, needs the model).
   * - R8
     - ZQ could not span the corners, its comparator sat outside its input
       range and the swapped searches flagged good parts.
     - high
     - A PMOS-input ``zq_comp`` with 3 mV sigma, a 6-bit coarse and fine
       code in 2 % steps over 2:1, failure on the averaged code.
     - The leg code range is in the leg testbench; ``zq`` bench,
       ``zq_comp`` and ``swap2`` are later work.
   * - R9
     - The toggling preamble fixes the bit phase only within 1 UI, so word
       framing was ambiguous by one bit.
     - medium
     - The bit offset is trained once and ``rx_gear`` slips at each burst.
     - Logic bench framing case (later work). The read lane aligns the
       deserialised stream with the sent one before counting errors.
   * - R10
     - CI time of 110 to 140 CPU minutes.
     - medium
     - Lanes kept to about 300 UI, characterisation to about a minute a
       corner, run times printed by CI.
     - The run times that ``make check`` prints.
   * - R11
     - Complement skew of 2 ps broke the final serialiser's 1.5 ps
       duty-cycle budget; the tap mux settling was never modelled.
     - low
     - Complement skew 1 ps; ``h1_search`` waits after each step.
     - ``write`` eye width; the ``h1_search`` case is later work.

Second review
-------------

A second reading of the plan and the specification raised six more cases,
also without simulation. Each is entered here with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Status and cover
   * - S1
     - The eight phases span 2 UI, so k fixes arrival only modulo 2 UI.
       A burst arriving 4 UI later than the training burst gives the
       same k and the same bit slip, and ``rx_data`` is four bits out.
       Unwrapping k against the stored offset holds only for arrival
       moves under 1 UI.
     - high
     - The whole-UI arrival must be found at every burst (for example
       from the first low after idle) and its last UI resolved with k and
       the preamble polarity; framing is asserted over all 16 UI.
     - Built in ``frame_align``. The first low after idle proved
       unreliable when the previous burst's k samples the first bits on
       their edges, so a count gate on the edge amplifier's output now
       counts the preamble's falling and rising edges in ``clk_div2``
       stages until the pick, and the logic works back from the counts
       to the first falling edge. Logic bench closed loop at tt: 0 of
       8192 lane bursts misframed. The model bench still misframes 40,
       143 and 11 of 8000 lane bursts at tt, ss and ff
       (``framing_over_arrival`` in ``signoff/pending``), and the read
       lane holds the counters in reset.
   * - S2
     - The h1 search sweeps an unsigned code and sees only part of the
       error-free range (-32 to 108 mV), so it settles about 16 mV high
       and a later burst at the worst phase keeps 14 mV, less than the
       offset reserve.
     - medium
     - ``h1_code`` becomes signed and 6 bits wide in the logic and in the
       tap selection, and a range that touches either end of the code is
       flagged.
     - Not built yet: ``h1_search`` is later work; the rule stands in
       ``signoff/pending``. The reference taps already take any pair of
       codes for ``vref_hi`` and ``vref_lo``.
   * - S3
     - The read lane runs one arrival per corner, while the pick error
       moves by 0.125 UI with arrival, so a static error up to 0.4 UI can
       pass with a lucky arrival.
     - medium
     - Preamble-only runs at the arrivals where the captured pattern
       changes, reporting the signed worst pick offset.
     - Still open and listed in ``signoff/pending``: the read lane reports
       one arrival.
   * - S4
     - Averaging two quantised edges does not cancel edge amplifier skew:
       with crossings 4 ps early and late an arrival can round to an
       error of 0.184 UI, and the budget already totals 0.300 UI.
     - medium
     - Residual skew gets a share of the budget, bounded by trimming or
       enlarging the edge amplifier pair, with another share reduced.
     - Still open and listed in ``signoff/pending``. The measured rise and
       fall difference of the edge path is 1.9 ps at tt and 9.8 ps at ss
       (edge path testbench, schematic transistors).
   * - S5
     - Pull-up calibration has no node where it can balance: the external
       240 ohm stays in parallel with the replica pull-down on the ZQ pin,
       so a correct pull-up leaves the pin at 2/3 VDDQ.
     - high
     - An internal node with a second replica ``pd_leg`` and the replica
       ``pu_leg``, and a ``zq_select`` input to the comparator.
     - Not built yet: ``zq_comp``, ``swap2`` and the zq bench are later
       work; the rule stands in ``signoff/pending``.
   * - S6
     - If the slow process is worse cold, the slow corner cannot move,
       because the locked table fixes ss at 110 C.
     - medium
     - A second configuration holds the read, write and rxclk rows at ss,
       0.665 V and -10 C, keeping the locked corners.
     - Still open and listed in ``signoff/pending``; block benches run
       at ss and -10 C through ``tools/blocksim DECK ssc``.

Review of the first lane
------------------------

The landed first lane was read as a whole, cells, levels, benches, notes and
the figures of a fresh CI run, without new simulation. Each finding is entered
with what was done and the run that covers it. Figures are from schematic
transistors unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Status and cover
   * - L1
     - Clock nets carry their real loads only in the full slice: clk2g
       about 138 fins from a 2+2-fin inverter, ph4o 111 and ph0o 39 fins
       from one buffer, clk_even and clk_odd 146 fins against 40 in the
       clock bench. ser_final's PMOS and NMOS were clocked from two
       differently loaded nets.
     - high
     - Every divided clock and the serialiser clocks are driven by
       ``clk_drv``; ph0o and ph4o come from ``clk_pair``, which sets both
       on the rising edges of ph0 and ph4 and drives two equally loaded
       nets (81 fins each). Block benches and the lanes load each shared
       net with the gate fins of the real inputs, counted from the
       netlists and scaled with the corner.
     - Done in the blocks: ``clkpath_tb`` and ``txpath_tb`` at tt, ss, ff,
       ssc and ffh (clock-path note). ser_final now captures on delayed
       copies of its clocks, so the write lane at ss with doubled wire
       loads carries every bit, and its own duty-cycle distortion is 0.90
       to 2.63 ps against the 1.5 ps budget (transmit path note; pending
       row ser_final_dcd).
   * - L2
     - The detector's low pulse, 14 ps at tt and 9 ps at ff, is shorter
       than the phase spacing, so some arrivals never show two runs.
     - high
     - ``edge_det`` has a 4-bit trimmed delay and a calibration input;
       the logic keeps the first code whose calibration low runs both
       count two or three phases.
     - Done in the cells and the logic. ``edgedet_tb`` at tt, ss, ff and
       ssc and at doubled wire loads (edge-path note); the step is 6.2 ps
       at ss with doubled wire loads against 4 ps, listed in
       ``signoff/pending``. The lane takes the code by hand for its corner
       (``codes_by_hand``).
   * - L3
     - The slow and fast lanes ran on the typical corner's codes.
     - high
     - The lanes take every code from the logic trained on the model at
       the same corner.
     - Done in the benches: the lanes take every code from the logic trained
       on the model at their own corner and wire load (lane model codes
       note). The read at tt carries every bit on them. With doubled wire
       loads at tt the trained detector code gives no pick, and at ss one
       bit is lost, both listed with their causes.
   * - L4
     - cap_delay tracks only because the corners move R and C with the
       transistors; at a crossed corner it moves about 20 ps against the
       edge path.
     - medium
     - cap_delay as a like-for-like replica of devices only.
     - Still open and listed (``cap_delay_replica``): the old chain misses
       by -27.3 ps at ss with passives at 0.8 and +26.9 ps at ff with
       passives at 1.2 (``capdelay_tb``). A replica with an enable (a mux
       branch, the amplifier at a preamble swing and the detector gates,
       about 1.1 mW a copy while enabled) tracked within 4.4 ps over tt, ss
       and ff in ``capdelay_tb`` and gave 1000 of 1000 picks at tt on the
       model, but 795 at ss, where one lane's detector calibration failed,
       and the ff clock characterisation stalled in ngspice with eight
       copies, so it was not adopted.
   * - L5
     - The edge path's rise and fall skew comes from two opposite
       asymmetries (1.9 ps at tt, 9.8 ps at ss).
     - medium
     - ``edge_amp`` has a differential converter with no mirror pole and
       matched outputs, one threshold flavour; ``edge_det`` has a matched
       splitter and an XNOR pull-up that is the dual of its pull-down.
     - Done at tt, ss and ssc (1.1, 0.1 and 0.6 ps); 2.2 ps at ff
       against 2 ps, listed (``edgepath_tb``).
   * - L6
     - The divided clocks ripple 29 to 89 ps after ph0, the serialiser was
       closed for 5 to 40 ps, and the dividers' dynamic nodes have no
       keepers.
     - high
     - ``clk_div2`` is a static toggle flop with keepers and reset at the
       rails; each divided clock is retimed on ph0o and driven by
       ``clk_drv``. The deserialiser shifts on clk4g and loads on clk2g.
     - Done. ph0 to clk4g, clk2g and clk1g 62, 62 and 61 ps at tt, 87,
       87 and 85 ps at ss (``clkpath_tb``); serialiser bits clean at every
       corner at the ser_final output (``txpath_tb``).
   * - L7
     - A read lane costs 1700 to 2200 CPU s, so CI was about 270 CPU
       minutes.
     - high
     - Step cap of 2.5 ps, legs merged into one copy of each cell with m on
       every element, the write lane without the receive side, fin loads
       for every block left out, a shorter read.
     - Done: the sign-off run printed 156.8 CPU minutes for its bench
       points and took 32 minutes on 8 cores, with sources that set no
       breakpoints, KLU, the read in a pick stage and a data stage and one
       characterisation a corner shared between the benches (lane CPU
       note). The ff lanes still run again at 1 ps after a stall at 2.5 ps.
   * - L8
     - The schematics are netlists placed as symbols.
     - medium
     - Cells are redrawn with devices placed by function and wired.
     - ``edge_amp``, ``edge_det``, ``clk_div2``, ``clk_drv`` and
       ``clk_pair`` are drawn with wires; the other cells follow later
       (reading only, style is not checked in CI).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Status and cover
   * - C1
     - With a 125 ps calibration clock the detector's pulse folds back
       past 62.5 ps, so a symmetric search can lock onto an aliased code.
     - high
     - Upward sweep from the shortest code, the first code below 15 whose
       runs both count two or three is kept, det_fail when none does or the
       count falls while the code rises.
     - Done in ``det_cal``; ``det_cal_tb`` has the count sequence 2, 3, 4,
       3, 3, 2, 1, 0 (logic bench). ``edgedet_tb`` finds no low run that
       reaches 62.5 ps before the pulses merge.
   * - C2
     - A pulse of half a UI leaves no room for the edge path's skew.
     - high
     - The pulse is aimed at 1.5 phase spacings, with steps of 4 ps or
       less, and the calibration is rerun between bursts.
     - Done at every corner but ss with doubled wire loads (step 6.2 ps);
       the kept pulse lies between 23.4 ps and 23.4 ps plus one step
       everywhere (``edgedet_tb``). The rerun is in ``dq_train``.
   * - C3
     - The vref search would centre vref on the edge amplifier.
     - high
     - A fourth tap mux gives the amplifier its own ``vref_edge``, trimmed
       on preambles; vref and h1 searches count failed picks apart.
     - Done in ``vrefgen`` and ``edge_trim``; ``vref_tb`` shows
       ``vref_edge`` moving by 4.1 mV at most while the others step.
   * - C4
     - The pick budget did not close with skew left in the edge path, and
       a replica of devices only moves twice as much as a resistor-loaded
       CML stage.
     - medium
     - Trim the skew first, restate the budget, build cap_delay like for
       like.
     - Skew done except ff (above); the replica is still open (L4). The
       pick offset over arrival is measured at the slicer's decision
       instant (pick-over-arrival note).
   * - C5
     - The CPU budget did not close.
     - high
     - As L7.
     - As L7.

Review of the trained lane
--------------------------

The landed trained lane was read as a whole, with four short runs and the
model bench at tt and ff behind the reading. Each finding is entered with what
was done and the run that covers it. Figures are from schematic transistors
unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Status and cover
   * - T1
     - clk2g fails at ss with doubled wire loads: 26 % duty, its edge one
       ph0 period late, and the write lane loses 62 of 127 bits there.
     - high
     - Divided clocks that land one flop delay after ph0o at every corner
       and wire load, both edges measured.
     - Done. The clk2g divider is clocked by the clk4g retime flop's output
       ahead of its driver, with held dividers matching the loads. In the
       clock testbench at tt, ss, ff, ssc and ffh, each at wire_scale 1
       and 2, every divided clock leaves ph0o one flop and one driver
       later (23.5 to 65.0 ps) on both edges, at 50.2 to 52.4 % duty
       (clock path note). The write and read rows at doubled wire loads
       are the lane cover.
   * - T2
     - The clock and transmit testbenches loaded their clocks through
       subcircuit instances with m, which ngspice drops on OSDI
       transistors, so the loads were 2 to 4.5 times too light.
     - high
     - Fin counts written out, and a test that rejects m on an instance of
       a subcircuit that holds transistors.
     - Done. Stand-in loads are written as fin counts, and
       ``test_instance_m`` rejects m on any instance that holds
       transistors in ``spice/`` and ``benches/blocks/`` (``edgedet_tb``
       stays a listed miss). The clock and transmit tables were rerun
       (clock path note).
   * - T3
     - The receive handover sat on its edge at k = 0 and 4, and rxclk and
       the read aligned each segment at its best offset, so a 2 UI slip was
       never counted.
     - high
     - One map and one latency table per k for the logic, the
       model and the benches, which check bits at that latency; the
       handover window printed net of setup and hold.
     - Done. ``dq_handover_pkg`` holds the map (0001_1110 since clk_duty
       moved clk_even about 15 ps later against ph0o) and the latency
       per k for the logic, the model and the benches (``handover.py``
       reads it). rxclk and the read check every bit at that latency,
       and rxclk prints the window net of the flop's setup and hold
       (all_phases, all_phases_bits; receive path note).
   * - T4
     - The capture delay was never retargeted to the rebuilt edge path, so
       the pick sat +0.20 UI late at tt and +0.39 UI at ff.
     - high
     - Retarget at tt, then hold it over corners and wire loads.
     - Retargeted 4.4 ps later at tt and rebuilt as a chain of
       transistors clocked from the next phase, which tracks the real
       path within 2.3 ps at tt, ss, ff, ssc and ffh and misses by -6.8
       and +1.9 ps with the passives crossed (capture delay testbench).
       No trim or replica was built (capture delay retarget note).
       Covered by pick_offset and pick_yield in the sign-off run.
   * - T5
     - Offsets were kept from bursts framed on the first low before the
       counted framing took over, and a first low found a word late wrapped
       the framing count; 430 of 8000 lane bursts misframed at tt on the
       model and seven lanes failed training at ff.
     - high
     - Offsets kept only from bursts framed on the counted arrival; a burst
       whose data word has passed fails at once.
     - Done in ``frame_align``, ``dq_lane`` and ``dq_train``. Logic bench
       cases with the first low two slots late on two lanes and with a
       first low a word late (``frame_tb``); the polarity word is read
       four slots clear of the data (framing repair note).
   * - T6
     - ODT switched off before the burst had passed the line, -58 mV of
       margin in bursts of two PRBS periods on the model.
     - medium
     - ODT held for the burst's length on the line.
     - Done in ``dq_lane`` (ODT for the burst's words on the line).
       The logic bench checks ODT through bursts of 254 data bits.
   * - T7
     - The sampling clocks were high for 91 of 125 ps at ss, so the
       StrongARM kept memory of its last decision.
     - high
     - clk_even and clk_odd at 50 % duty within 5 % at the slicers' clock
       pins at every corner and wire load.
     - Done in the level. ``clk_duty`` rebuilds clk_even and clk_odd
       from the rising edges of ph k and ph k+4, at 48.0 to 50.1 % duty at
       all ten points of the clock testbench. Every capture chain gained
       two matching slvt stages (tracking +2.39, +4.10 and +2.10 ps at tt,
       ss and ff on the capture delay testbench), and the handover map
       moved k = 1 to rt_sel 1 with its latency. rxclk carries every bit
       at tt, ss, ff and ff with doubled wire loads (sampling clock duty
       note, In the level). Pending row sampling_clock_duty holds the
       points not yet run on the wired level.
   * - T8
     - The arrival counters were clocked by a bare AND of the line and
       count_en, so a fall of count_en just after a line edge gave a runt
       clock.
     - medium
     - Glitch-free gates that latch count_en in the line's domain, and a
       sweep of count_en's fall over 125 ps.
     - Done. ``count_gate`` latches count_en in the amplifier's domain.
       ``edgecount_tb`` sweeps the fall over 125 ps in 17 bursts with no
       failure at tt, ss, ff, ssc, ffh and ss with doubled wire loads
       (edge counters note).
   * - T9
     - The read, write and model benches of one corner shared their
       characterisation and Verilator builds through a cache.
     - medium
     - Each bench characterises what it needs in its own folder; the
       Verilator and Icarus binaries are build products of make.
     - Done. The cache is gone, each bench point characterises in its
       own folder, the write lane only its legs and ladder, and
       ``make logic-binaries`` builds the Verilator and Icarus binaries
       that the benches check for age before they run.
   * - T10
     - Found later. edge_det's footer takes en alone, and a
       calibration with edge_en low gives no pulse on transistors and ends
       in det_fail.
     - high
     - None yet. Lanes take det_code from the model's calibration.
     - Open in ``cal_footer`` (calibration edge note).
   * - T11
     - Found later. The model judged capture flops on detector pulses by
       step windows 3 to 6 ps apart, which count any pulse, however short.
     - high
     - A pulse sweep in the characterisation, det_cal taking runs of two or
       three, ph_cal through one inverter.
     - Done; the read at ss carries every bit. The calibration edge still
       lands by chance (``ph_cal_source``), and the reads at slow-cold and
       at tt with doubled wire loads make no pick (capture pulse window
       note).

Review of the plan changed for the trained lane
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Status and cover
   * - U1
     - A capture trim taken from one swept preamble is known only to one
       phase, and a trim taken before the h1 search is stale.
     - high
     - Intersect the windows of four preambles spread over a phase, trim
       again after the vref and h1 searches, refresh through a copy of the
       whole amplifier.
     - Not reached: no trim was built, because the retargeted chain
       tracks within 2.3 ps at the locked corners. The trim stays the
       next step if pick_offset misses (capture delay retarget note).
   * - U2
     - The CPU budget did not close as written: 296 to 419 CPU minutes for
       the locked rows and slow-cold at loaded figures, against 280.
     - high
     - The budget is stated for 8 unloaded cores, with the four spread
       arrivals in one deck, the write lane characterising only its legs,
       and the Verilator model built once by make.
     - The write lane and the Verilator builds were cut as planned.
       The spread arrivals in one deck matched the four runs at tt but
       stopped at ss, so the read keeps four runs (lane CPU note). The
       whole-CI figure is in the README; ci_cpu_budget holds it.
   * - U3
     - The offset step ran short of bursts once offsets waited for the
       learned boundary.
     - medium
     - The offset step counts its bursts from the lane's learned boundary,
       and one offset confirmed twice frames every k.
     - Done in ``dq_train``: each lane counts its offset step from its
       own learned boundary, and one offset confirmed twice frames every
       k. ``dq_train_tb`` has a lane that learns inside the step.
   * - U4
     - A capture trim moves the learned framing boundary by about a phase.
     - medium
     - Learn the boundary again after every change of the trim.
     - Not reached, because no trim was built (U1).
