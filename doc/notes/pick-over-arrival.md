# Pick offset over arrival

One burst arrival shows the pick at one point of its rounding. The read
bench therefore prints pick_offset_ui as the signed worst over five
arrivals spread across one phase spacing (15.6 ps), where the captured
pattern changes, measured from the slicer's decision instant. The first
arrival is the read's own pick stage and the other four are preamble-only
runs of the clock and edge paths. The figure of the read's one arrival,
taken from the crossing of clk_even in its data stage, is still printed as
pick_offset_one_arrival_ui.

benches/pick_arrivals.py holds the measurement. The read bench calls
`pick_offset_in_read`, and the module's main (`make pick-arrivals`) runs the
reference method below, which makes every arrival a preamble-only run and
adds a pulse run and a slicer run, outside CI.

## Method

Every run is made of schematic transistors with the kit's models at the
corner. The eye centre in the read bench comes from the characterisation's
pulse, which is itself measured on schematic transistors. No figure comes
from the model.

**Eye centre, reference method.** One low bit among ones is sent from the
DRAM end (40 ohm, 250 fF, 15 ps edges) through the bench channel to the pad.
The pad carries the 200 fF pad cell, the six pull-up legs as 40 ohm ODT, the
six pull-down legs (off) and the gates of the slicer and edge amplifier
inputs. This run starts from its operating point and lasts 64 UI after the
bit. The pad's response, less its idle level, is superposed into the read
lane's 96 UI preamble and 127-bit PRBS7 with no aggressors, and the lane's
loop-unrolled eye measure (vref_hi and vref_lo at vref_code plus and minus
h1_code) gives the centre. It is kept as a delay after a bit's start at the
DRAM source.

**Preamble runs.** Each run holds the clock path, the edge path (cal low,
ph_cal on clk_even), the reference ladder with the tap mux of vref_edge, and
the same line and pad. The three slicer reference muxes are left out,
because their outputs do not move during a preamble and they took about a
third of the run time. Each clock net that leaves the clock path carries the
gates that the receive and transmit paths hang on it in the slice (146 fins
on clk_even and clk_odd, 111 on ph4o, 128 on clk2g), as one MOS capacitor
per device model with the summed fins and its channel tied to its own rail,
plus the local wire load. The six pull-up and six pull-down legs are one
merged copy of each cell with every element six times, as in the lanes
(lane CPU note). The codes are the ones the logic trains on the model for
the read, or the hand codes of the first runs (det_code 6, edge_code 32,
vref_code 32, h1_code 5, both leg codes 24) under `make pick-arrivals`
without training. The line starts at rest with every channel node at VDDQ,
as after a long idle. The decks run with KLU, and ngspice runs in pipe mode
and stops every clk2g cycle from 1.5 ns after the arrival. The capture
flops are sampled at each clk2g rise, rtl/phase_pick.sv picks from those
snapshots through tb/pick_replay.sv, and the run ends once it has picked.

**Arrivals.** Five arrivals are spread evenly over one phase spacing, from
0.4 ns in the reference method and from the read's own arrival (0.5 ns) in
the read bench. Rise and fall skew in the edge path makes the two trailing
edges step at slightly different arrivals, and between those steps the
snapshot shows edges three or five phases apart. A whole number of phases
later the same pair of edges comes round to phases 5 and 0, where the logic
reads them as five apart. So an arrival with edges three apart at phases x
and x+3 is repeated 5 - x phases later, and without one the gap where both
edges stepped together is halved, up to three more arrivals.

**Slicer decision.** Four sa_slicer cells sit on clk_even and clk_odd as the
receive path's do, with a dfe_mux input's gates on their outputs. Each input
steps through the slicer threshold (vref at vref_code) by plus and minus the
eye's best margin, behind 20 ohm with 15 ps edges. On every other cycle the
step comes at a new instant against the clock crossing, from -24 to +14 ps in
2 ps steps, and the cycle before it decides the level before the step, as a
data transition does. The decision delay of a clock is the step instant at
which its slicer stops catching the step, taken as the mean of rising and
falling steps. Where a slicer's decisions go back and forth near that
instant, the flip from caught to missed that disagrees with the fewest
decisions is taken (the middle of the tied ones), and the sweep fails if it
does not start caught and end missed or if every flip disagrees with more
than two decisions (see Metastable band of the decision sweep). In the reference method this is a run of its own, which then
selects each picked k and measures clk_even's crossing after the crossing of
ph k inside the clock path.

## In the read bench

The read bench takes the reference method apart where a cheaper run
measures the same thing, and runs four preamble runs instead of six to
eight runs of three kinds.

- **First arrival.** The read's pick stage is the arrival at 0.5 ns. It
  saves clk_even and the eight phases, its snapshots are replayed through
  the same logic, and the k that the replay picks must be the read's k.
  Unlike the other arrivals it carries both neighbours' PRBS, the
  serialiser and the lanes' own stand-in loads.
- **Eye centre.** It comes from the characterisation's victim pulse, which
  the read already has, kept every 0.25 UI and read linearly in between as
  the model reads it. The pulse is superposed and measured exactly as in
  the reference method, with the read's trained vref_code and h1_code.
- **Decision delay.** The characterisation's slicer_delay_s is the delay
  from the clock to the slicer's output at 100 mV, not the step instant
  that the slicer still catches, so it cannot stand in (14.7 ps against
  3.4 ps at tt). The 20 step instants of the sweep are dealt over the four
  preamble runs instead, five to a run, each run taking every fourth
  instant. The four slicers replace the slicers' fin loads on clk_even and
  clk_odd there, and each step is measured against the clock crossing of
  its own run. The sweep is read by about 1.8 ns into the run, before the
  first pick can stop it.
- **Clock delay.** Each run keeps k = 0 until its end (the pick stage until
  its switch), so clk_even's delay after ph0 is measured in each run and
  used with ph k of the same run. The characterisation's mux_delay_s
  (23.4 ps at tt) and the delays measured in the runs (23.2 to 23.6 ps)
  agree within 0.4 ps.
- **Edges five apart.** While no arrival has shown edges five apart, each
  spread arrival is moved on by the whole phases that would bring the
  previous arrival's pair, if three apart, to start at phase 5 or 6, where
  it straddles the wrap. A move by whole phases leaves the offset as it
  was, as the reference runs show (+0.205 and +0.204 UI at tt). The search
  of the reference method runs after the spread arrivals only if none of
  them shows edges five apart.

A preamble run that stalls at the 2.5 ps cap runs once more at 1 ps, as the
lane stages do.

**Offset.** At each arrival, the decision instant of phase k is the crossing
of ph k in the preamble run, plus clk_even's delay after it, plus clk_even's
decision delay. The offset is that instant less the eye centre, in UI and
wrapped to -0.5 to 0.5, as the median over the clock cycles after 16 UI.
pick_offset_ui is the signed worst over the arrivals.

## Interface

`pick_offset_in_read(corner, params_path, codes, own, own_arrival, switch)`
takes the read bench's corner (name, vdd, vddq, header, netlist, folder,
wire_scale), its model.params, its trained codes, the pick stage's waves and
the time its sel switched. `pick_offset_over_arrival(corner, codes=None)` is
the reference method, with the hand codes when none are given. Both write
their decks, waveforms and snapshot files in the corner's folder (arrival0
to arrivalN, arrivals.txt with each arrival, its move in whole phases, k,
edges apart and snapshot). They raise PickError, a BenchError of the lanes,
when a run fails, when an arrival makes no pick or when the eye is closed,
and ValueError when a measurement finds no answer.

| key | meaning |
|---|---|
| pick_offset_ui | signed worst offset over the arrivals, UI |
| arrivals | per arrival: arrival_ps, snapshot, edges_apart, k, offset_ui, spread_ui, preamble_lag_ui |
| decision_delay_ps | clk_even's decision delay used in the offset |
| decision_delay_even_rise_ps and the like | each slicer's flip point, for even and odd, rising and falling |
| decision_sweep_misses_even_rise and the like | decisions of each slicer that its flip point disagrees with |
| clock_delay_ps | clk_even's crossing after ph k, for each picked k (reference method), or after ph0 in each run (per arrival, read bench) |
| eye_centre_ps, eye_width_ui, eye_amplitude_mv | the noiseless eye at the slicer input |
| cpu_seconds | CPU time of every ngspice and Icarus run of the call |

The read bench prints these with the prefix `pick_`: pick_offset_ui,
pick_arrivalN_ps (after its own arrival), pick_arrivalN_k,
pick_arrivalN_edges_apart and pick_arrivalN_offset_ui for N = 0 to 4 or more,
pick_decision_delay_ps and each slicer's, pick_decision_sweep_misses_even_rise
and the other three slicers', pick_eye_centre_ps and
pick_arrivals_cpu_seconds.

## Results in the read bench

The figures below come from schematic transistors, in the read bench
(`signoff sim signoff/wakeful_dq.toml read --corner C --at wire_scale=1`),
one run at each corner, with the codes that the logic trained on the model.
The eye centre is from the characterised pulse, which is also measured on
schematic transistors. The read's pick stage holds 1517 transistors with its
stand-in loads, and each of the four preamble runs 1285 with the four
slicers and the fin loads, against 1636 in the preamble runs before the legs
were merged and the loads lumped.

| figure | tt | ss |
|---|---|---|
| pick_offset_ui, signed worst over arrivals | +0.261 | +0.090 |
| pick_offset_one_arrival_ui (clk_even crossing in the data stage) | +0.014 | -0.020 |
| clk_even decision delay, rising / falling step (ps) | 3.4 / 3.4 | -11.4 / -1.6 |
| clk_odd decision delay, rising / falling step (ps) | 3.2 / 3.2 | -17.2 / -3.3 |
| clk_even after ph0, preamble runs / pick stage (ps) | 23.22 to 23.29 / 23.58 | 27.73 to 27.84 / 29.37 |
| eye centre after a bit's start at the DRAM source (ps) | 344.3 | 344.0 |
| bit_errors of 127 | 0 | 0 |
| margin_mv at the read's own clk_even | 55.3 | 55.4 |
| cpu_seconds of the read, of which the four preamble runs | 1117, 367 | 1150, 371 |
| run folder | /work/runs/arrival/read_tt2 | /work/runs/arrival/read_ss |

| arrival (ps) | tt snapshot | tt edges apart, k | tt offset (UI) | ss snapshot | ss edges apart, k | ss offset (UI) |
|---|---|---|---|---|---|---|
| 0.00 (the read's own) | 01111011 | 5, 1 | +0.067 | 00111001 | 5, 0 | -0.080 |
| 3.13 | 01110111 | 4, 2 | +0.261 | 00111011 | 4, 1 | +0.090 |
| 6.25 | 01110111 | 4, 2 | +0.213 | 01111011 | 5, 1 | +0.043 |
| 9.38 | 01110110 | 4, 2 | +0.163 | 01111010 | 5, 1 | -0.010 |
| 12.50 | 11110110 | 5, 2 | +0.112 | 01110010 | 5, 1 | -0.062 |

At both corners the read's own snapshot already shows edges five apart
(phases 1 and 6 at tt, 0 and 5 at ss), so no arrival was moved and no
search ran. Both corners are inside the 0.3 UI limit, tt by 0.039 UI, which
rests on the trained h1_code (see below). The
characterisation at tt was taken from the cache of an earlier read at the
same corner and is not in its cpu_seconds. At ss the read made it (128 CPU
s of its 1150).

At ss the four preamble runs fall on one sawtooth, the offset falling
0.050 UI for each 3.1 ps of arrival with k held. The read's own arrival
lies 0.032 UI above it, and at tt 0.005 UI. Most of that is clk_even's
delay after ph0, which is 1.6 ps longer in the pick stage at ss than in the
preamble runs (0.3 ps at tt). The pick stage carries the receive path's
clock fins as MOS capacitors, while the preamble runs carry the two real
slicers on clk_even and clk_odd. The characterisation's clock deck, also
with MOS capacitors, gives 29.0 ps at ss, and the reference method's slicer
run, with real slicers, 27.1 to 27.7 ps. The own arrival is not the worst
at either corner.

At ss the even slicer's rising step is caught until 11.4 ps before the
clock crossing, against 7.3 ps in the reference run. The read steps through
its trained vref_code (34 at ss, 32 in the reference) by the characterised
eye's best margin. The ss codes differ from the reference run's hand codes
in every field (legs 47 and 50 against 24, edge_code 31), so the ss figures
are not compared with the reference method here.

**Against the reference method at tt.** The read's arrivals lie 6.25 ps
after the reference runs' arrivals within a phase spacing, so its five
offsets stand against the reference's +0.104, +0.303, +0.253, +0.205 and
+0.155 UI. Every one is lower by 0.037 to 0.044 UI. The eye centre
accounts for that: it is 2.8 ps (0.045 UI) later, because the read trains
h1_code to 3 where the reference used 5 by hand (a pulse run at the read's
codes gives 343.8 ps against 341.6 ps at the hand codes), and the
characterised pulse's 0.25 UI grid puts it another 0.5 ps later. The
decision delay (3.4 against 3.5 ps) and the clock delay (23.2 to 23.6
against 23.1 ps) move the offsets by less than 0.01 UI. The pattern of
snapshots and k is the reference's turned by six phases, and the read's
own arrival, with neighbours, serialiser and the lanes' stand-in loads,
falls on the same sawtooth as the preamble-only runs. With h1_code 5 the
eye centre would move 2.2 ps earlier and the worst arrival back to about
+0.30 UI, so the tt margin of 0.039 UI is the trained h1_code's and not a
change of the pick.

**Checks of the shortcuts at tt.** On the same pulse run at the read's codes
(run folder /work/runs/arrival/eyecheck_tt), the eye centre from the
characterised pulse is 0.0085 UI later than the one from the run's own
waveform (344.3 against 343.8 ps), within the 0.01 UI asked of it. The eye
width reads 0.78 against 0.82 UI, and the best margin 61.0 against 59.4 mV,
which sets the step amplitude of the decision sweep. The characterisation's
slicer_delay_s (14.7 ps) is a clock-to-output delay and does not agree with
the step instant (3.4 ps), so the sweep stays on transistors.

## Results of the reference method

The figures below come from schematic transistors, in the runs
"pick_arrivals at tt" and "pick_arrivals at ss", before the read bench
carried the measurement. They use the edge path as
first rebuilt with the vref_edge port and the trimmed detector, with
det_code 6 (the edge path block bench's code at tt) and vref_edge code 32 at
both corners, since the logic does not train them yet. At tt every figure
comes from one call of the function as committed. At ss the pulse and
preamble runs come from one call, and the slicer figures from a second run
of its slicer stage, made after the sweep was changed to follow a decision
of the opposite level (see Failures met).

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
| CPU seconds (pulse, six preamble runs, slicer) | 1354 | about 1150 |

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

The plan shares the 0.3 UI as 0.125 UI of quantisation, 0.016 UI of residual
rise and fall skew, 0.056 UI of static clock skew and 0.032 UI of tracking,
which includes the slicer's decision delay. The five spread arrivals of the
reference runs give the shares as follows. The middle of their offsets is
the static part, and half their spread is the quantisation.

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

## Metastable band of the decision sweep

A read at ss, made with the divided calibration edge that is not yet in
this slice, picked within the preamble and then stopped in the decision
sweep. The odd slicer on rising steps, in order of step instant, gave
caught up to -12.3 ps, missed at -10.3 and -8.3 ps, caught at -6.4 ps and
missed from -4.4 ps on. The other three slicers flipped once. All figures
below are from schematic transistors at ss, one ngspice thread, on copies of
that read's spread deck (arrivals1to4.sp) in a scratch folder.

We first reran the deck unchanged to 2.0 ns (`ngspice -b`, 256 CPU s) with
each arrival's vth, slicer inputs and the internal nodes of its odd
rising-step slicer saved. It gave the same decisions as the read.

- The threshold source is not the cause. vth stays within -2.2 to +2.6 mV
  of its set value in every arrival and moves the same way in all four, and
  the step is plus and minus 56 mV with 15 ps edges (about 7.5 mV/ps), so
  the threshold moves the flip by 0.3 ps at most.
- The reading instant is not the cause. Every odd rising-step latch that
  we looked at (three step clocks, four arrivals) had split by 30 ps after
  the crossing, and its outputs were settled long before 110 ps.
- The clocks are steady over the sweep (clk_odd high for 91.0 to 91.5 ps at
  mid-supply, the same crossing for every arrival).
- The stray decision is a real band of the slicer. At each step clock the
  four arrivals' decisions are in order, but the flip lies near -11.3 ps at
  the second step clock (1.03 ns) and near -5.4 ps at the third (1.28 ns).
  The latch nodes start each evaluation at 0.64 and 0.71 V, because the
  34 ps of precharge is too short, so the latch already leans about 70 mV
  towards its last decision while the step is 56 mV at the input. A
  step that was fully up by the crossing (-10.3 ps) was missed at the second
  clock, and one still rising at the crossing (-6.4 ps) was caught at the
  third.

To separate the slicer from the deck, we drove 32 slicers (eight groups of
the four, each group holding one step instant on all of 14 step clocks)
from the recorded clk_even and clk_odd as PWL sources, at a step cap of
2.5 ps (274 CPU s) and of 1 ps (297 CPU s). Both caps gave identical
decisions, so the band is not an artefact of the step cap. The crossings
of the recorded clocks vary by about 0.3 ps from cycle to cycle, which
spreads each held instant over about 0.5 ps. Even so, the odd rising-step
slicer missed at -6.27 ps and caught at -4.65 to -4.46 ps on other clocks,
a band of about 2 ps, and missed the first step of the sweep (after a long
run of the level before it) at -6.12 ps while catching later ones at that
instant. The even rising-step and odd falling-step slicers mixed their
decisions over 0.3 ps or less. So at ss the decision near the flip depends
on more than the step instant, on the slicer's earlier decisions or on small
differences between clock cycles, which these runs do not separate. The
slowest of these latches split by 50 to 60 ps, still well before the
reading instant. The slicer-only decks sit on ideal clock sources without
the slicers' kickback into the clock path, so their flip points (near
-5 ps for the odd rising step) and band widths are not the read's, whose
odd rising-step slicer mixes its decisions from -10.3 to -6.4 ps.

The measure now fits the step function that disagrees with the fewest
decisions and prints the count for each slicer
(pick_decision_sweep_misses_even_rise and so on). A monotone sweep gives
exactly the old figure, the midpoint of its last caught and first missed
instant. At most two disagreements are allowed for each slicer. The
decisions that disagree with a fit of k disagreements can lie up to about
k + 1 sweep steps from its flip, so two allow a band of about 6 ps (0.1 UI,
a third of the pick limit) about the flip point. A wider band means that no
single decision instant stands for the slicer, and the read then fails, as
it does on a sweep that does not start caught and end missed.

On the saved waves of that read (arrivals1to4.dat, records built as the
read builds them from its pick stage's clk_even, each over the whole saved
run rather than up to its last look), the bench's own code gives:

| slicer | flip point (ps) | disagreeing decisions |
|---|---|---|
| even, rising step | -3.53 | 0 |
| even, falling step | -1.53 | 0 |
| odd, rising step | -11.30 | 1 |
| odd, falling step | -1.42 | 0 |

pick_decision_delay_ps would be -2.53 ps. The odd slicers' flip points do
not enter the offset. The memory itself stays open in the receive path
(see Slicer decision at the slow corner).

## Cost

In the read bench the four preamble runs and their replays cost 367 CPU s
at tt (pick_arrivals_cpu_seconds), about 6 CPU minutes on top of the read,
and 371 CPU s at ss. The pulse run and the slicer run of the reference method
are gone, and the read's own pick stage is one of the five arrivals.

The cuts in each preamble run, timed on the first 1.5 ns of the reference
deck at tt on this host:

| deck | transistors | CPU s for 1.5 ns |
|---|---|---|
| reference deck | 1636 | 70.7 |
| with KLU | 1636 | 61.7 |
| with KLU, merged legs and one fin load per model and net | 1201 | 46.4 |
| the same with the four slicers of the sweep | 1285 | 45.4 |

A run lasts 3.0 to 3.5 ns, about 90 CPU s at tt. The clock path and the
edge path switch at every step, and the logic needs four snapshots after the
burst arrives. One lever is left: the run stops to read its snapshots at
the arrival plus 1.5 ns and every clk2g period after that, which is up to
0.3 ns after the clk2g edge whose snapshot makes the pick. Stopping just
after each clk2g edge would save about a tenth.

The reference method (`make pick-arrivals`) costs about 22 CPU minutes at tt
and 19 at ss as first measured, before the cuts above. Its pulse run took
about 40 s, each preamble run 170 to 190 s and the slicer run about 200 s at
tt.

## Failures met

- The first read at tt with the measurement inside it stopped after its
  first preamble run on an error in the bench's own code (a run's result
  was unpacked as three values), so it printed no figures (run folder
  /work/runs/arrival/read_tt, 997 CPU s with the characterisation). The
  read at tt in the table is the second run, which found the
  characterisation in the cache.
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
