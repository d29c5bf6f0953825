# Pick offset over arrival

The read lane sees one burst arrival per corner, so it shows the pick at
one point of its rounding, and it measures from the crossing of the slicer
clock. benches/pick_arrivals.py measures the pick offset over arrivals
spread across one phase spacing (15.6 ps), where the captured pattern
changes, and from the slicer's decision instant. The read bench calls
`pick_offset_over_arrival(corner)`. The module's main prints the same
figures under the sign-off environment.

## Method

Every run is made of schematic transistors with the kit's models at the
corner. No figure comes from the model.

**Eye centre.** One low bit among ones is sent from the DRAM end (40 ohm,
250 fF, 15 ps edges) through the bench channel to the pad. The pad carries
the 200 fF pad cell, the six pull-up legs as 40 ohm ODT, the six pull-down
legs (off) and the gates of the slicer and edge amplifier inputs. This run
starts from its operating point and lasts 64 UI after the bit. The pad's
response, less its idle level, is superposed into the read lane's 96 UI
preamble and 127-bit PRBS7 with no aggressors, and the lane's loop-unrolled
eye measure (vref_hi and vref_lo at codes 37 and 27) gives the centre. It is
kept as a delay after a bit's start at the DRAM source.

**Preamble runs.** Each run holds the clock path, the edge path (cal low,
ph_cal on clk_even), the reference ladder with the tap mux of vref_edge, and
the same line and pad. The three slicer reference muxes are left out,
because their outputs do not move during a preamble and they took about a
third of the run time. Each clock net that leaves the clock path carries the
gates that the receive and transmit paths hang on it in the slice (146 fins
on clk_even and clk_odd, 111 on ph4o, 128 on clk2g), each device with its
channel tied to its own rail, plus the local wire load. The line starts at
rest with every channel node at VDDQ, as after a long idle, and the burst
arrives at 0.4 ns plus a fraction of a phase spacing. ngspice runs in pipe
mode and stops every clk2g cycle from 1.5 ns after the arrival. The capture
flops are sampled at each clk2g rise, rtl/phase_pick.sv picks from those
snapshots through tb/pick_replay.sv, and the run ends once it has picked.

**Arrivals.** Five arrivals are spread evenly over one phase spacing. Rise
and fall skew in the edge path makes the two trailing edges step at slightly
different arrivals, and between those steps the snapshot shows edges three
or five phases apart. A whole number of phases later the same pair of edges
comes round to phases 5 and 0, where the logic reads them as five apart. So
an arrival with edges three apart at phases x and x+3 is repeated 5 - x
phases later, and without one the gap where both edges stepped together is
halved, up to three more arrivals.

**Slicer decision.** Four sa_slicer cells sit on clk_even and clk_odd as the
receive path's do, with a dfe_mux input's gates on their outputs. Each input
steps through the slicer threshold (vref at code 32) by plus and minus the
eye's best margin, behind 20 ohm with 15 ps edges. On every other cycle the
step comes at a new instant against the clock crossing, from -24 to +14 ps in
2 ps steps, and the cycle before it decides the level before the step, as a
data transition does. The decision delay of a clock is the step instant at
which its slicer stops catching the step, taken as the mean of rising and
falling steps. The same run then selects each picked k and measures
clk_even's crossing after the crossing of ph k inside the clock path.

**Offset.** At each arrival, the decision instant of phase k is the crossing
of ph k in the preamble run, plus clk_even's delay after it, plus clk_even's
decision delay. The offset is that instant less the eye centre, in UI and
wrapped to -0.5 to 0.5, as the median over the clock cycles after 16 UI.
pick_offset_ui is the signed worst over the arrivals.

## Interface

`pick_offset_over_arrival(corner, det_code=6, edge_code=32)` takes the read
bench's corner (name, vdd, vddq, header, netlist, folder, wire_scale) and
writes its decks, waveforms and snapshot files in the corner's folder. It
raises PickError when a run fails, when an arrival makes no pick (the
arrivals are then listed in arrivals.txt) or when the eye is closed, and
ValueError when a measurement finds no answer.

| key | meaning |
|---|---|
| pick_offset_ui | signed worst offset over the arrivals, UI |
| arrivals | per arrival: arrival_ps, snapshot, edges_apart, k, offset_ui, spread_ui, preamble_lag_ui |
| decision_delay_ps | clk_even's decision delay used in the offset |
| decision_delay_even_rise_ps and the like | each slicer's flip point, for even and odd, rising and falling |
| clock_delay_ps | clk_even's crossing after ph k, for each picked k |
| eye_centre_ps, eye_width_ui, eye_amplitude_mv | the noiseless eye at the slicer input |
| cpu_seconds | CPU time of every ngspice and Icarus run of the call |

## Results

The figures below come from schematic transistors, in the runs
"pick_arrivals at tt" and "pick_arrivals at ss". They use the edge path as
first rebuilt with the vref_edge port and the trimmed detector, with
det_code 6 (the edge path block bench's code at tt) and vref_edge code 32 at
both corners, since the logic does not train them yet. The pulse and
preamble runs come from one call of the function at each corner. The slicer
figures come from a second run of its slicer stage at the same corner, made
after the sweep was changed to follow a decision of the opposite level (see
Failures met).

| figure | tt | ss |
|---|---|---|
| pick_offset_ui, signed worst over arrivals | +0.303 | +0.131 |
| offsets over the five spread arrivals (UI) | +0.104 to +0.303 | -0.055 to +0.131 |
| clk_even decision delay, rising / falling step (ps) | 3.5 / 3.5 | -7.3 / -1.3 |
| clk_odd decision delay, rising / falling step (ps) | 3.1 / 3.1 | -17.3 / -5.3 |
| clk_even after ph k, over the picked k (ps) | 23.09 to 23.11 | 27.05 to 27.67 |
| eye centre after a bit's start at the DRAM source (ps) | 341.5 | 342.7 |
| eye width (UI), best margin (mV) | 0.82, 55.2 | 0.73, 48.7 |
| eye centre after the preamble's mid-bit at the pad (UI) | -0.006 | -0.012 |
| arrivals run, of them with edges five apart | 6, 1 | 6, 1 |
| CPU seconds (pulse, six preamble runs, slicer) | about 1330 | about 1150 |

| arrival (ps) | tt snapshot | tt edges apart, k | tt offset (UI) | ss snapshot | ss edges apart, k | ss offset (UI) |
|---|---|---|---|---|---|---|
| +0.00 | 11101101 | 3, 7 | +0.205 | 01001100 | 3, 2 | +0.046 |
| +3.12 | 11001101 | 3, 7 | +0.155 | 01001100 | 3, 2 | -0.004 |
| +6.25 | 11001001 | 3, 7 | +0.104 | 01001100 | 3, 2 | -0.055 |
| +9.37 | 11011001 | 4, 0 | +0.303 | 10001100 | 4, 3 | +0.131 |
| +12.50 | 11011001 | 4, 0 | +0.253 | 10011100 | 3, 3 | +0.081 |
| +78.13 at tt, +62.50 at ss | 10111101 | 5, 0 | +0.204 | 11000100 | 5, 2 | +0.047 |

The snapshot is the one the logic picked on, written capture[7] first. The
arrival with edges five apart gives the same offset as the first arrival,
as it should, because it differs from it by whole phases. The ss run was
made before the search moved by whole phases. It took one UI instead, which
also left the pair of edges five apart (phases 7 and 2).

At tt the worst offset is 0.003 UI over the specification's 0.3 UI limit. At
ss it is inside, largely because the slicers decide before their clock
crosses mid-supply there (see below).

## Pick budget

The plan shares the 0.3 UI as 0.125 UI of quantisation, 0.016 UI of
residual rise and fall skew, 0.056 UI of static clock skew and 0.032 UI of
tracking, which includes the slicer's decision delay. The five spread
arrivals give the shares as follows. The middle of their offsets is the
static part, and half their spread is the quantisation.

| share | plan (UI) | tt (UI) | ss (UI) |
|---|---|---|---|
| quantisation, half the spread over arrivals | 0.125 | 0.100 | 0.093 |
| static part, middle of the offsets | | +0.204 | +0.038 |
| of which slicer decision delay on clk_even | in tracking | +0.057 | -0.069 |
| of which eye centre against the preamble at the pad | | -0.006 | -0.012 |
| clk_even skew between the picked k, a spread outside the sum | 0.016 (mux) | 0.000 | 0.010 |
| of which cap_delay against the mux and edge path, the rest | 0.032 | +0.153 | +0.119 |

Five arrivals sample the rounding every 0.05 UI, so half their spread falls
short of the full 0.125 UI by up to 0.025 UI. Adding that back, the worst
arrival at tt would reach about +0.33 UI.

- The largest share is cap_delay, late by about 9.6 ps at tt and 7.4 ps at
  ss. cap_delay was sized for the first edge amplifier and detector and has
  not been retargeted to the rebuilt ones yet. The pick needs the capture
  clocks about that much later, or the step back taken from a later point.
- Rise and fall skew is not trimmed here. Edges three apart appear at three
  of the five spread arrivals at tt and four at ss, so the two trailing
  edges step 6 to 12 ps of arrival apart at tt and 9 to 16 ps at ss. That
  skew is the edge path's together with the line's at vref_edge code 32,
  which is set by hand. The plan allows 2 ps after the vref_edge trim, and
  untrimmed skew widens the rounding to about 0.5 + skew/(2 s) phases.
- The line's share is small. Across the preamble the pad crossings lie
  within 0.012 UI of the data eye's middle, so the preamble stands in well
  for the data.

## Slicer decision at the slow corner

At ss clk_even and clk_odd are high for 91 ps of each 125 ps period at
mid-supply (75 ps at tt), which leaves about 34 ps to precharge the
StrongARM's internal nodes. They do not fully recover, so a slicer keeps
memory of its last decision. A step of the eye's best margin (48.7 mV) that
follows a decision of the opposite level is caught only when it arrives
7.3 ps (rising) or 1.3 ps (falling) before clk_even's crossing, and 17.3 or
5.3 ps before clk_odd's. The odd half therefore decides about 7 ps earlier
than the even half. pick_offset_ui takes clk_even's delay because phase k is
on clk_even, so the odd half's earlier decision is not in it.

This memory is a dynamic offset of the same order as the eye margin, and it
can explain part of the ss read lane's bit errors together with the late
pick. It belongs to the receive path and stays open there.

## Cost

A call costs about 22 CPU minutes at tt and 19 at ss on this host, against
an aim of 8 minutes at tt. The pulse run takes about 40 s, each preamble run
170 to 190 s and the slicer run about 200 s at tt. The clock path and the
edge path switch at every step of a preamble run, and about 2.6 ns of
preamble are needed before the logic can pick (first snapshot with two runs,
two settling snapshots, then two that agree). The pick stops each run as
soon as it is made, and the three slicer muxes are left out of it. Fewer
arrivals or a coarser slicer sweep are the remaining levers.

## Failures met

- In the first slicer sweep a step did not follow a decision of the
  opposite level, and the even and odd slicers' decisions were counted
  together. At ss the odd rising-step slicer started from a low decision and
  never caught a step, yet the count still placed a flip point (0.5 ps) from
  the even slicer alone. Every slicer must now flip exactly once, and every
  step follows a cycle that decided the level before it, as a data
  transition does.
- The first search for edges five apart repeated an arrival one UI later.
  At tt the edges were at phases 0 and 3, and one UI later they were at 4
  and 7, still three apart, so the same arrival was run three times. The
  search now moves by the whole phases that bring the pair round to phases
  5 and 0, and never repeats an arrival.
- The first pulse run started under uic, and its idle level had not settled
  by the pulse (6 mV high and falling). Superposed over 223 bits the error
  closed the eye. The pulse run now starts from its operating point.
- With all four reference muxes, a preamble run cost about 76 CPU s per
  simulated ns at tt against 51 s without the three slicer muxes.
