Design review
=============

The plan was reviewed before any design work by readers who had no part in it
and who had only the specification and the plan. They worked by reading and
arithmetic. Each finding below gives the failing case, its severity, the fix
taken into the plan, and the run that covers it. A run named as later work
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
