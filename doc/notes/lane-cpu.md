# Lane CPU

ngspice spends the same time on every device at every time point, so a lane's
CPU grows with its device count times its time points. We cut both where the
data path and the figures allow it, and compared every cut at tt with the
first lane, which ran with the step capped at 1 ps. All figures below come
from schematic transistors in ngspice at tt, wire_scale 1, unless a row says
otherwise. CPU seconds are those the bench prints (`cpu_seconds`, its own time
and its children's) on a shared host, so they move by about 10% between runs.

## Cuts that were kept

**Step cap.** Every transient now runs as `tran 1p STOP 0 2.5p`. The print
step stays at 1 ps, but ngspice keeps every accepted point, so the
measurements interpolate on the real time points either way. On the cut read
deck (read at tt, direction split, described below) TMAX 2.5 ps and 2 ps gave
the same seven failing bits, offsets of 0.044 and 0.045 UI, margins of 53.3
and 53.8 mV and 0.1207 and 0.1206 pJ/bit, for 1251 and 1379 CPU s. The
typical step was 1.3 and 1.6 ps, because the local error control cuts it
below the cap around every clock edge. We kept 2.5 ps.

**Legs merged.** The six pull-down legs share every pin, and so do the six
pull-up legs. They now sit in their own level (`legs`), which the transmit
path instantiates. ngspice does not honour m on a subcircuit instance with
these OSDI transistors: it multiplies the resistors and capacitors inside but
leaves the transistors at one, so the level as two instances of m = 6 is
wrong. The lane benches therefore merge identical instances into one copy of
the cell with m on each element, which ngspice honours. DC levels of the
legs at code 24:

| case | six instances | one instance, m = 6 | merged copy |
|---|---|---|---|
| pull-up on, 40 ohm to ground (V) | 0.3499 | 0.1296 | 0.3499 |
| pull-down on, 40 ohm to VDDQ (V) | 0.3506 | 0.5845 | 0.3506 |
| pull-up as ODT, line at 0.35 V behind 40 ohm (V) | 0.5269 | 0.4390 | 0.5269 |

The merged copy agrees to seven digits and takes 40 transistors for the 240
of the twelve legs.

**Shorter read.** The burst now arrives at 0.5 ns, one clk2g period after the
start, instead of 1 ns, so the data keep their phase to the clocks and to the
word boundaries. The flush after the last data bit is 28 UI instead of 36.
The last data bit needs about 5 UI through the channel and about 16 UI
through the slicers, the handover and the shift register, and the bench reads
it one clk2g period after its word loads. At tt it was read 4.3 UI before the
end of the run. The slower corners need that margin, so the read lane is 259
UI long in all, not the 235 UI that the plan estimated from the preamble and
data alone.

**Real loads for the benches' stand-ins.** The capacitors that stood in for
the logic and for blocks left out of a deck are now the gate fins of the real
inputs, counted through the hierarchy from the netlists at run time, as MOS
capacitors (source, drain and body on the rail). The logic's inputs are taken
as an x1 standard cell of 3 + 3 fins (the library's DFFHQNx1 D pin is
0.56 fF at tt).

| net | fins of the real inputs |
|---|---|
| pad | receiver 256 (nmos_lvt), edge path 8 (nmos_slvt) |
| clk_even, clk_odd | receiver 101 n and 45 p each |
| ph0o | receiver 10 + 10, serialiser 5 n and 6 p |
| ph4o | receiver 50 + 50, serialiser 5 n and 6 p |
| clk2g | receiver 40 + 40, serialiser 24 + 24, logic 3 + 3 |
| clk4g | serialiser 12 + 12 |
| capclk0 to capclk7 | edge path 2 n and 4 p each |
| rx0 to rx7, cap0 to cap7, clk1g | logic 3 + 3 each |

A MOS capacitor was chosen over an inverter of the same fins because most of
these fins sit in clocked stacks, pass gates and tail devices whose drains do
not swing against the gate. An inverter adds Miller charge that they do not
present. In a clock-path run with the receiver (clock path at tt, 2.2 ns)
clk4g, which only the serialiser loads, rose 25.9 ps after ph0o with the real
serialiser, 28.3 ps with MOS capacitors and 28.9 ps with inverters.

**Write lane on its own direction.** The write lane runs the clock path and
the transmit path. The receiver and the edge path load the clock nets and the
pad through MOS capacitors of their input fins, in place of the 6 fF and 2 fF
capacitors of the first lane. The deck has 904 transistors.

## Cuts that were not kept

**Read lane without the serialiser.** The read lane without the serialiser
and predriver (1783 transistors, gate lines held by their predriver's
resistance) dropped 7 bits of 127 at TMAX 2.5 ps and at 2 ps, and 4 bits with
the first lane's lead-in and flush. The pad was good (offset 0.044 UI, margin
53.3 mV). Every lost one was read as the next bit of its own stream. The
stand-ins for the serialiser's clock inputs, then inverters, put clk2g 91 ps
after ph0o and 20 ps after ph4o, so the word flops sampled the ph4 shift
register 0.3 ps before it changed. With the real serialiser clk2g rises 82 ps
after ph0o. MOS capacitors still put it at 86 ps, which leaves too little
margin to trust the stand-in. The read lane therefore keeps the serialiser
and the predriver, with the data inputs held high, and has 2079 transistors.
The race itself belongs to the rippling dividers and goes away with the
retimed dividers of the plan.

**rxclk with 16 bits at each k.** This would give 128 bits, and the
specification's all_phases_bits row asks for at least 256, so rxclk keeps 32
bits at each k.

**rxclk with loads for the edge path and serialiser.** rxclk keeps its clock
nets as the first lane had them, because counted stand-ins for the serialiser
would move clk2g onto the same race. Only the logic's loads on rx0 to rx7,
clk2g and clk1g were added. Its netlist holds the receive cells only, so its
clock-only run, which places the data, carries the receiver's loads and no
others.

## Final runs

| figure | first lane | read at tt | read at ss |
|---|---|---|---|
| transistors | 2243 | 2079 | 2079 |
| CPU (s) | 1700 to 2243 | 1521 | 1419 |
| bit errors, of 127 | 0 (ss 33) | 0 | 43 |
| picked k | 1 (ss 1) | 1 | 1 |
| pick offset (UI) | 0.048 (ss 0.252) | 0.044 | 0.246 |
| vertical margin (mV) | 54.8 (ss 31.6) | 53.3 | 30.8 |
| eye width (UI) | 0.78 (ss 0.74) | 0.78 | 0.74 |
| energy (pJ/bit) | 0.120 (ss 0.101) | 0.120 | 0.100 |
| preamble energy (pJ) | 11.6 (ss 9.8) | 11.65 | 9.76 |

The read at tt holds every figure of the first lane and costs 1521 CPU s
against 2215 s for the first lane at 1 ps on the same host. The slow corner
still fails as before, with the same k, offset and margin, and lost 43 bits
where the first lane lost 33. Its pick sits 0.25 UI off the eye centre, so the
count moves with small shifts of the sampling clock.

| figure | first lane | write at tt |
|---|---|---|
| transistors | 1072 | 904 |
| CPU (s) | about 750 | 480 |
| bit errors, of 127 | 0 | 0 |
| eye height (mV) | 87 | 73 |
| eye width (UI) | 0.32 | 0.29 |
| energy (pJ/bit) | 0.313 | 0.319 |

The write eye lost 14 mV and 0.03 UI. The write lane now carries the
receiver's and edge path's input fins on the pad and on the clock nets, where
the first lane had no pad load and 6 fF or 2 fF on the clocks. We did not run
the write lane with the loads alone to separate them from the step cap.

| figure | first lane | rxclk at tt |
|---|---|---|
| transistors | 1055 | 1075 |
| CPU (s) | about 1300 | 949 |
| bit errors | 0 of 256 | 0 of 256 |
| phase spacing error (ps) | 0.51 | 0.47 |
| handover window (ps) | 16.7 | 16.8 |

## Budget

Sign-off runs six read lanes, six write lanes and three rxclk runs. At these
figures they come to about 150, 50 and 45 CPU minutes, so CI stays above the
200-minute budget before the short benches are counted. The read lane is the
lever that is left. It still carries the serialiser for the reason above and
three tap muxes (414 transistors) that sit idle behind 0.5 pF during a burst.
`make runtimes` prints every bench point's figure after sign-off and fails
when one is missing.


## Step control on the repaired clock path

With the retimed dividers, `clk_pair` and the clock drivers in the lanes,
ngspice stopped with "timestep too small" at the bench clock node in some runs
at the 2.5 ps cap: the clock-only run of the write lane at ff at 171 ps, the
read lane at ff at 764 ps, and the write lane at ff at 2.3 ns. The same decks
run at a 2 ps or a 1 ps cap, and without the stand-in loads. These were tried
at tt or ff on schematic transistors:

- A 4 ps and a 5 ps cap on the read lane at tt stalled at 331 and 335 ps.
- Gear integration at 2.5 ps passed the ff clock-only run (39 CPU s against
  72 s for trapezoidal integration at 1 ps), but the read lane at tt and the
  write lane at ff stalled with it too.
- `trtol=10` and `reltol=2e-3` on the read lane at tt gave the same bits,
  k, offset (0.0436 UI) and margin (53.2 mV) as the default, for 1503 and 1469
  CPU s against 1521 s, so neither is kept.

Each lane stage now runs once more from the start at the 1 ps cap of the
first lane when ngspice reports "timestep too small", and every lane prints
the cap that made its figures (`step_cap_ps`). The stalled attempt's message is
kept in `stalled_run.txt` in the run folder. The first sign-off run printed it
with the figures, and sign-off took the ngspice text in it for a failure of
the run that made them, so the bench now names the stall in its own words. In
that run every ff lane stalled at 2.5 ps (read, rxclk, and the write at
nominal loads), and none at tt or ss. The rxclk run at tt also wrote two time points within a
femtosecond near such a step, which the waveform reader rejects as time that
does not increase, so the lanes write their vectors with 12 digits. The ff
write lane at 1 ps later wrote time points within 1e-19 s of each other near
such a step, so the lanes now write 17 significant digits (`numdgt=16`), which
is the full precision of a double.

## Second cut: sources without breakpoints, KLU and two read stages

Every figure in this section comes from schematic transistors in ngspice,
each run once through `signoff sim` on this host with other runs beside it.

**Where the time went.** On the first 2 ns of the read deck at tt, ngspice
took 1547 time points, a mean step of 1.29 ps against the 2.5 ps cap, and 4.1
Newton iterations a point. The matrix load (the BSIM-CMG evaluations) took
107 of 136 s and the LU factorisation 21 s. The step was held down by
breakpoints: ngspice sets one at every corner of a PULSE or PWL source, cuts
the step after each to a tenth of the gap to the next and restarts at first
order. The two clocks and three data sources put a corner every 8 ps or so.

**Sources without breakpoints.** The bench clocks and the DRAM, neighbour and
rxclk line sources are now behavioural sources with the same trapezoid and PWL
points (`pwl(time, ...)` in a B source), which set no breakpoints. On the same
2 ns the run took 956 points and 4492 iterations instead of 6394. Two hazards
came with them:

- ngspice's `pwl()` goes on along its last segment after the last point. The
  read at tt stalled at 15.17 ns, after the DRAM source's last edge, and the
  pulse deck of the characterisation drove the pad to 8.7 V at ff. Each source
  now ends with a point one second later at its last level.
- The clock levels sit 5 mV inside the rails. With the levels at the rails the
  clock-only deck of the write lane at ff stalled at 171 ps, and 5 mV inside
  them it ran through 4 ns.

**KLU.** `.options klu` cut the factorisation from 20.7 s to 7.4 s on the same
2 ns and left the points and iterations unchanged. A `reltol` of 2e-3 saved
another 10% of the points. It was dropped while the stalls below were traced,
before their cause was found, and was not tried again.

**Two read stages.** The read now runs as a pick stage and a data stage. The
pick stage holds the clock path, the edge path with the vref_edge tap mux and
the transmitter for its ODT legs (1517 transistors), and the receiver's input
fins on the nets it shares. It runs from the start until two words after the
logic's pick, at the arrival of the full burst. The data stage holds the clock
path, the receiver with its three tap muxes and the transmitter (2098
transistors), and the edge path's input fins. It sets the picked k and rt_sel
from the start and carries the last 32 UI of the preamble, so the data start
64 UI (four clk1g periods) earlier and keep their phase to every divided
clock, and the neighbours' streams are cut at the same bit. The edge path's
energy over the data is its idle current in the pick stage after edge_en
falls. The preamble energy is now counted from the arrival to the pick: clock
path, edge path and ladder from the pick stage, and the receiver at its power
in the data stage's preamble.

| figure | one deck, PWL, codes by hand | one deck, B sources, KLU, model codes | two stages |
|---|---|---|---|
| CPU (s), with characterisation and training where run | 1389 | 1126 | 822 |
| picked k | 1 | 1 | 1 |
| bit errors, of 127 | 0 | 0 | 0 |
| pick offset (UI) | 0.0468 | 0.0460 | 0.0453 |
| vertical margin (mV) | 52.47 | 59.02 | 58.96 |
| eye width (UI) | 0.772 | 0.809 | 0.807 |
| energy (pJ/bit) | 0.1262 | 0.1262 | 0.1261 |
| preamble energy (pJ) | 12.93 | 12.59 | 7.27 (to the pick) |

The margin moved by 6.5 mV between the first two columns because the codes
changed (vref 33 and pu_code 23 from the logic on the model, against 32 and 24
by hand); between the last two the cut moved it by 0.06 mV and the offset by
0.0007 UI.

| figure | write at tt, PWL | write at tt, B sources and KLU |
|---|---|---|
| CPU (s) | 382 | 251 |
| bit errors, of 127 | 0 | 0 |
| eye height (mV) | 84.02 | 84.46 |
| eye width (UI) | 0.502 | 0.505 |
| energy (pJ/bit) | 0.3276 | 0.3276 |

rxclk at tt with the new sources took 572 CPU s, with 0 of 256 bits wrong, a
phase spacing error of 0.49 ps and a handover window of 4.39 ps (4.6 ps and
0.47 ps in the sign-off run before).

**The stall at the clock input.** With the new sources the write lane at ff
still stalled, at 358 ps at ck0. In a copy of the ff model card with the gate
tunnelling current turned off (`igcmod = 0`) the same deck ran through 1 ns,
while turning off GIDL did not help, and neither did 10 or 30 fF on the clock
input, gear integration, `xmu=0.4`, a larger `abstol`, `gmin` or `rshunt`. The
kit's model card stays as it is, so the lanes keep their rerun at a 1 ps cap.

## Budget after the second cut

The sign-off run (`bash .ci/run` on a clean clone, all 23 bench points at once
on 8 cores) took 32 minutes and printed these CPU seconds. Each lane point
includes its share of the characterisation and training on the model, which
the first bench of a corner and wire load makes and the others copy.

| bench | tt | ss | ff | tt, wire x2 | ss, wire x2 | ff, wire x2 |
|---|---|---|---|---|---|---|
| read | 719 | 816 | 1487 (both stages at 1 ps) | 5 (no pick) | 21 (characterisation stopped) | 1351 (data stage at 1 ps) |
| write | 376 | 238 | 667 (at 1 ps) | 351 | 23 (characterisation stopped) | 280 |
| rxclk | 550 | 490 | 1215 (at 1 ps) | | | |
| model | 47 | 23 | 140 | | | |
| slicer | 164 | 162 | 167 | | | |
| logic, channel | 106, 13 | | | | | |

The total is 156.8 CPU minutes against the budget of 200. The read at tt with
doubled wire loads printed 5 s because its pick stage did not wait for ngspice
when it stopped without a pick; it now does, which adds about 300 s. The ff
points carry most of the rest: every ff lane stalls at 2.5 ps and its stage
runs again at 1 ps.

## The ff stall traced: a failed Newton step that never recovers

Every figure in this section comes from schematic transistors in ngspice at
ff. The short decks are cut from the lane decks and run on their own in
`/work/runs/stall/mini`. The benches ran through `signoff sim` in the folders
named in the table at the end.

**The shortest deck.** The rxclk deck at ff (clock path and receiver, 1075
transistors) stalls at 318.75 ps at the 2.5 ps cap, 10 CPU s into the run,
and the same deck cut to 0.6 ns runs through at a 2 ps cap. The clock path
without the dividers and the receiver, or only the input buffers and blenders
with the `clk_pair` path, also stall, at 441.7 and 537.7 ps. The input buffers
and blenders on their own run through.

**ck0 is not the place.** The message names the first node in the matrix that
fails the convergence test. The bench clock sources are the first lines after
the supplies in every lane deck, so that node is ck0. With the ck90 source
written before the ck0 source, the rxclk deck stalls at the same 318.75 ps and
the message names ck90. One cut deck named sel0, and the read at ff with
doubled wire loads named pdc0.

**What the failure looks like.** Up to the stall the accepted points sit on
the 2.5 ps grid through the clock edges, with single steps in which a clock
buffer's node moves by about 0.4 V (in one cut deck a buffer output sat 54 mV
above the rail at the last point). One step then fails to converge, and the
step is cut by eight again and again down to 3e-24 s without converging. Just
before the message KLU reports a singular matrix six times, at an internal
node (`#di` or `#t`) of a BSIM-CMG device that differs from deck to deck (a
blender, a receive flop, a MOS-capacitor stand-in). A step of 0.3 ps from the
last accepted point should converge on a smooth circuit. We think it does not
because ngspice starts the shortened step from the last Newton iterate of the
failed one, and the OSDI devices take their voltages from that iterate. The
kit's BSIM-CMG source has no `$limit`, so nothing pulls a wild iterate back.
This reading rests on the ngspice transient and OSDI load code and fits every
run below, but we did not instrument ngspice to show the iterate.

**What did not remove it** (rxclk deck, or its cut versions, to 0.6 ns):

- `igcmod = 0` in a copy of the card, for the clk_in_buf devices alone or for
  every device. The stall stayed, at 318.75 or 321.25 ps. The write lane that
  ran through with it earlier fits a stall that moves with the time points.
- A raised-cosine clock edge with the same 10 to 90% time (9.6 ps) and no
  corners. The rxclk deck stalled earlier, at 136 ps.
- A source resistance of 20, 50 or 200 ohm in place of 100 ohm.
- Tighter `reltol` (1e-4, 1e-5) or `vntol` (1e-7, 1e-8), and `trtol` of 1 or
  3. Each of them stalled earlier. At `reltol=1e-5` even the two input
  buffers stall with the rest of the clock path taken out.
- `itl4=100`, and the sparse solver in place of KLU.

A PULSE clock source, with its breakpoints, runs the rxclk deck through 0.6 ns
at 2.5 ps, but takes 27 CPU s against 19 s for the breakpoint-free source at a
2 ps cap. The rxclk deck also runs through on the ff card with `xl` set back
to its tt value, while setting back eot, tfin, hfin, u0, rdsw or dsub only
moves the stall. This does not point at a device either. In the cut deck the
tt `xl` on the input buffers alone, or on `clk_pair` alone, removes the stall,
and on those, the blenders and the clock drivers together it brings the stall
earlier. The stall comes and goes with the placement of the time points, as a
rare Newton failure would.

We found no change of the bench clock source, within what a pin sees, that
removes the stall, and the model card stays as it is. The edge shape and
source resistance are therefore unchanged.

**Ladder of caps.** A lane stage that stalls now runs again from the start at
2 ps, and then at 1 ps, instead of going straight to 1 ps
(`STEP_CAPS` in the lane bench). The cap that made the figures is printed as
before (`step_cap_ps`, and `pick_step_cap_ps` for the read's pick stage), and
every stalled attempt adds a line to `stalled_run.txt`, `stalled_pick.txt` or
`stalled_data.txt`.

**Runs with the ladder.** Each bench ran once through `signoff sim` at wire
scale 1, on schematic transistors, with other runs on the host. The sign-off
runs that we compare with ran every stalled stage at 1 ps and took their model
parameters from the cache. Ours characterised the model themselves, which the
CPU seconds include (123 s of ngspice at ff and 134 s at tt). Transistors are
counted from the decks through the hierarchy, a merged leg copy as one, and
without the MOS-capacitor stand-ins (33 in the pick stage, 39 in the data
stage, 20 in rxclk).

| figure | read ff, sign-off | read ff, ladder | rxclk ff, sign-off | rxclk ff, ladder | read tt, sign-off | read tt, ladder |
|---|---|---|---|---|---|---|
| folder | | `/work/runs/stall/read_ff` | | `/work/runs/stall/rxclk_ff` | | `/work/runs/stall/read_tt` |
| transistors, pick and data | 1484 and 2059 | 1484 and 2059 | 1300 | 1300 | 1484 and 2059 | 1484 and 2059 |
| step cap, pick and data (ps) | 1, 1 | 2, 2 | 1 | 2 | 2.5, 2.5 | 2.5, 2.5 |
| stalls at 2.5 ps | 1.952 ns, 358 ps | 1.952 ns, 358 ps | 319 ps | 319 ps | none | none |
| CPU (s) | 1487 | 1234 | 1215 | 754 | 719 | 865 |
| codes (pd, pu, det, edge, vref, h1) | 8, 6, 9, 34, 31, 4 | 8, 6, 9, 34, 31, 4 | | | 24, 23, 6, 32, 32, 3 | 24, 23, 6, 32, 32, 3 |
| picked k | 3 | 3 | | | 1 | 1 |
| bit errors | 0 of 127 | 0 of 127 | 0 of 256 | 0 of 256 | 0 of 127 | 0 of 127 |
| pick offset (UI) | 0.3183 | 0.3170 | | | 0.0137 | 0.0137 |
| vertical margin (mV) | 11.46 | 11.23 | | | 55.26 | 55.26 |
| energy (pJ/bit) | 0.1515 | 0.1516 | | | 0.1262 | 0.1262 |
| phase spacing error (ps) | | | 1.26 | 1.34 | | |
| handover window (ps) | | | 3.52 | 3.35 | | |

At ff the 2 ps cap keeps the bits, k and codes, moves the margin by 0.23 mV
and the pick offset by 0.0013 UI, and saves 253 s on the read (about 370 s
without the characterisation) and 461 s on rxclk. The rxclk phase spacing
error moved by 0.08 ps and the handover window by 0.17 ps, with the
phase_spacing row (1.5 ps) still met. The read at tt did not stall and gave
the figures of the sign-off run to the last digit. Its 865 s are 731 s without
the characterisation, against 719 s. The pick offset at ff misses its row
(0.3 UI) with either cap, as in the sign-off run.

## Budget with the pick over arrival

The read now runs four preamble-only arrivals after its data stage (about 380
to 450 CPU s a point), the characterisation's clock run steps through every k
with the real receive and transmit paths on the clocks, and a stalled stage
goes down the ladder of caps. The sign-off run (`bash .ci/run` on a clean
clone of commit a4e320c, all points at once on 8 cores) took 36 minutes and
printed these CPU seconds. As before, the first bench of a corner and wire
load pays for the characterisation.

| bench | tt | ss | ff | tt, wire x2 | ss, wire x2 | ff, wire x2 |
|---|---|---|---|---|---|---|
| read | 1108 | 1030 | 1273 | 1541 (stopped after the arrivals) | 51 (characterisation stopped) | 1463 |
| write | 449 | 435 | 446 | 245 | 60 (characterisation stopped) | 276 |
| rxclk | 538 | 496 | 708 | | | |
| model | 54 | 33 | 234 | | | |
| slicer | 167 | 185 | 170 | | | |
| logic, channel | 123, 14 | | | | | |

The total is 185.0 CPU minutes against the budget of 200. The ladder took
the ff read from 1487 to 1273 CPU s and rxclk at ff from 1215 to 708, which
pays for most of the arrivals. A read at ss with doubled wire loads that gets
through its characterisation would add about 1100 s, which the budget holds
only just.

A second sign-off run on commit 4afee8f, with the same figures and the read
at tt with doubled wire loads now printing its own (1521 CPU s), printed
175.5 CPU minutes in 37 minutes. The points' CPU seconds moved by up to 20%
between the two runs, mostly with which bench of a corner paid for the
characterisation and with the load on the host.

A third sign-off run on commit b055cee, which differs from 4afee8f only in
documents, gave the same figures and printed 203.6 CPU minutes in 34 minutes,
over the budget of 200. Every point took 10 to 20 percent more CPU seconds
than in the second run (the slicer points 203 to 210 s against 179 to 181 s,
the read at tt 1240 s against 1038 s), so the total moves with the load on the
host by more than the budget's margin. The row ci_cpu_budget in the pending
list holds this until the read lanes are cut further.

## Characterisation in each bench's own folder

The model cache is gone: every bench point characterises what it needs in
its own run folder, and make builds the Verilator and Icarus binaries before
sign-off (model note, Bench). The write lane now runs only the leg and ladder
decks (about 9 CPU s of ngspice) and zq_cal on the model's ZQ comparator,
where it ran the whole characterisation (about 240 CPU s of ngspice at tt),
built model_tb and trained the whole logic.

| run (`signoff sim signoff/wakeful_dq.toml write --corner tt --at wire_scale=1`) | before | after |
|---|---|---|
| pd_code, pu_code | 24, 23 | 24, 23 |
| bit errors, bits checked | 0, 127 | 0, 127 |
| eye height (mV), eye width (UI) | 84.49, 0.508 | 84.49, 0.508 |
| energy (pJ/bit) | 0.3278 | 0.3278 |
| CPU (s) | 620 | 340 |

Both runs are on schematic transistors, on commit f7f0b4e before and with
this change after, on a host shared with other runs. The read lanes and the
model bench no longer take the characterisation from whichever bench of
their corner ran first, so each read point and each model point now pays for
its own (about 250 to 350 CPU s with training). A whole CI run then holds
nine whole characterisations (six read points and three model points)
against six shared ones before, and the whole-CI total has not been
measured with it yet.

## Spread arrivals in one deck, not adopted

The read's four spread arrivals were also tried as one deck: one clock path
with its fin loads, and per arrival its own line, pad, legs, edge_amp,
edge_det, vref_edge tap mux and eight capture flops, each capture clock
buffered from capclk so that the shared clock path sees one set of flops. On
the first lane's capture delay at tt it gave the same pick offsets per
arrival as the four runs within 0.0024 UI (+0.2305 against +0.2329 UI at the
worst arrival) and cut the arrivals from 422 to 279 CPU s in back-to-back
calls on the same pick stage. At ss a slicer's coarse decisions were not
monotonic (slicer memory), the read stopped without a figure, and the
fallback to four runs that followed was run only on a saved pick stage
(-0.120 UI, 942 CPU s). The deck also copied the last RC stage of the first
lane's capture delay to form each arrival's clock, and the capture delay is
now a chain of transistors clocked from the next phase (capture delay note).
The change was therefore not merged, and the read keeps its four preamble
runs.

## Third cut: arrivals beside one clock path, and the ladder at ff

Every figure in this section comes from schematic transistors in ngspice,
from runs of `signoff sim signoff/wakeful_dq.toml BENCH --corner C --at
wire_scale=1` on this host with other runs beside it. The lane bench now
writes `cpu.txt` in its run folder, with the CPU seconds and step cap of every
ngspice run in order, stalled attempts included, and the read prints the CPU
seconds of its parts (`characterisation_cpu_seconds`,
`pick_stage_cpu_seconds`, `data_stage_cpu_seconds` and
`pick_arrivals_cpu_seconds`).

**Where the CPU goes.** The read at tt, from the run after this change (its
characterisation, pick stage and data stage are those of the run before):

| part of the read at tt | CPU (s) | transistors | simulated (ns) | time points | steps at the cap |
|---|---|---|---|---|---|
| characterisation and training | 303 | | | | |
| pick stage | 254 | 1517 | 5.16 | 2186 | 80% |
| data stage | 767 | 2214 | 12.94 | 5393 | 85% |
| four arrivals, one run each (before) | 565 | 1576 each | 3.00 each | 1431 (first) | 63% |
| four arrivals in one run (after) | 489 | 3736 | 3.50 | 2182 | 41% |

The characterisation's own decks took 98 s (clocks), 66 s (edge), 45 s
(pulses), 41 s (edge_cal) and 39 s for the rest. The data stage is the largest
part, and most of every stage's steps sit at the 2.5 ps cap, so a stage's CPU
follows its transistors times its simulated time.

**Why the cap holds the steps.** The OSDI device interface in the ngspice
source that we read registers no truncation-error routine for its devices and
loads them from the last Newton iterate, with no predictor. Step control
therefore sees only the resistors, capacitors and sources, and after a step
that fails to converge the next, shorter one starts from the failed iterate.
The clock-only deck of the rxclk bench at tt (clock path with the receiver's
fins, 1.6 ns) ran at 2.5 ps in 28 CPU s with 661 points, and stalled at every
larger cap:

| cap (ps) | stall (ps) | singular node before the stall |
|---|---|---|
| 3 | 287.5 | `xclock.xblend6.nm4#di` |
| 3.5 | 459.75 | `nrxpath_clk_even_nmos_rvt#di` (clk_even stand-in) |
| 4 | 128 | `nrxpath_clk_even_nmos_rvt#di` |
| 5 | 142.5 | `nrxpath_clk_even_pmos_rvt#di` |

At ff the same deck and the rxclk deck both stalled at 2 ps at 181 ps, where
the next step crosses the corner at which ck0's falling ramp starts (181.5
ps). The rxclk deck stalled at 2.5 ps at 318.75 ps in the earlier ladder runs,
just past the end of the same ramp (318.5 ps). In four of the five stalls at
tt the failing step also crosses a corner of a clock source's ramp (ck90 at
287.25 and 462.75 ps, ck0 at 131 ps). The sources carry no breakpoints there
on purpose (second cut), and with no truncation error from the transistors
nothing shortens the step at a corner but the cap. The cap cannot be raised,
and at ff it must come down, so we kept the ladder and cut the attempts that
it wastes.

**Arrivals beside one clock path.** The four preamble-only arrivals now run
in one deck. Its clock path is the level with m = 4 on every element of every
leaf cell and on every wire load of the level, driven through a quarter of the
clock sources' resistance and a quarter of the sel and reset lines'
resistance. Each arrival keeps what it had in its own run (line, pad, legs,
edge path, vref_edge tap mux and the four slicers of its share of the decision
sweep) as a subcircuit of its own on the clock nets, and the fin and wire
loads on the clock nets are four times those of one run. Four clock paths in
step with four sets of loads give every arrival the clocks of its own run, at
the same voltages and four times the currents. What the arrivals share that
they did not before is the kick of each other's flops and slicers on the
clock nets.

An arrival's move by whole phases depends on the picks before it. The first
waiting arrival's move is known when the run starts and the others run
unmoved. Each move is then checked against the one-by-one rule, and from the
first arrival whose move turns out otherwise the rest run again together.
Every arrival is looked at on its own grid of clk2g cycles and its waves end
at its own last look, as in its own run.

The shared deck costs 2.4 times the transistors of one run and, at tt, 1.3
times its points per ns, because the four lines' edges pull the step below the
cap more often (41% of the steps at the cap, against 63%). The run at tt also
went one clk2g cycle past the last look (to 3.50 ns against 3.01 ns), since it
stopped on the earliest arrival's grid, and it now stops at each arrival's own
looks. The cut is therefore 76 s at tt as run, and about 140 s with the stop
at the last look.

**vref tap mux out of the data stage.** No block of the data stage takes
vref, so its tap mux (138 of 2214 transistors) now stays out, as the pick
stage leaves out the three taps it does not use. vref_hi and vref_lo keep
theirs, and the ladder current that books the reference energy is the same.

**Data stage stopped by count.** FLUSH (40 UI) covers the slowest k. The data
stage now runs in pipe mode from the end of the eye scan (data start plus 139
UI) by clk2g cycles, and stops once the word that reads the last data bit, and
the four bits beyond it that the logged slip looks at, has been read. On the
waves of the run before, cut at each such look, the first stop fell at 12.19
ns against 12.94 ns (12 UI, 6% of the stage at tt and k = 1), with the same eye
centre, width and best margin and the same 0 of 127 errors and slip as the
whole run. At ff the read picks k = 2, whose latency is the longest, and the
stage stopped at 12.69 ns, 4 UI short of the flush.

**The ladder at ff.** Read and rxclk decks at ff start at 2 ps, because every
ff lane stage has stalled at 2.5 ps in the sign-off runs, and their ladder has
a 1.5 ps step before 1 ps. rxclk climbs the ladder deck by deck, where a stall
used to run its whole bench again from the clock-only deck, and a stalled
attempt's message now carries the last singular node. We also tried sending
every later deck of a bench to the cap below one that stalled, and dropped it,
because the clock-only deck of rxclk at ff stalled at 2 ps at 181 ps and would
have sent the rxclk deck to 1 ps.

rxclk at ff (`signoff sim signoff/wakeful_dq.toml rxclk --corner ff`) ran with
2 ps and 1 ps only: the clock-only deck stalled at 2 ps at 181 ps and ran at 1
ps in about 67 s, the retime window ran at 2 ps, and the rxclk deck stalled at
2 ps at 181 ps (trouble at ck0) and went on at 1 ps. We stopped it after 9.6
CPU minutes at 1 ps, to make room for the read at ff, so rxclk at ff has no
new figure. In the sign-off run it printed 1718 CPU s, of which the stalled
attempts of the whole bench and two extra clock-only runs were a part; the
1 ps run of the rxclk deck carries the rest, and the 1.5 ps step is there for
it.

## Figures before and after the third cut

Both reads ran at tt, wire_scale 1, on schematic transistors, the first on
commit 87e7a58 and the second on commit 1c58d42 (arrivals in one deck,
stopped on the earliest arrival's grid).

| figure (read at tt) | before | after |
|---|---|---|
| CPU (s) | 1856 | 1817 |
| arrivals CPU (s) | 565 | 489 |
| codes (pd, pu, det, edge, vref, h1) | 24, 23, 9, 33, 33, 4 | 24, 23, 9, 33, 33, 4 |
| picked k, bit errors of 127 | 1, 0 | 1, 0 |
| pick offset, own arrival (UI) | +0.0951 | +0.0985 |
| pick offset at +3.125 ps, k 1, edges 5 apart (UI) | +0.0393 | +0.0416 |
| pick offset at +6.25 ps, k 2 (UI) | +0.2403 | +0.2420 |
| pick offset at +9.375 ps, k 2 (UI) | +0.1903 | +0.1920 |
| pick offset at +12.5 ps, k 2 (UI) | +0.1399 | +0.1420 |
| pick offset, signed worst (UI) | +0.2403 | +0.2420 |
| slicer decision delay (ps) | 3.436 | 3.651 |
| vertical margin (mV), eye width (UI) | 64.24, 0.808 | 64.24, 0.808 |
| energy (pJ/bit), preamble energy (pJ) | 0.0856, 5.285 | 0.0856, 5.285 |
| model margin (mV), agreement (%) | 61.48, 4.30 | 61.48, 4.30 |

Every figure of the pick and data stages is the same to the digit. The
offsets moved by +0.0017 to +0.0034 UI (0.1 to 0.2 ps). At the read's own
arrival, whose waves did not change, the whole move is the decision delay,
which the shared deck puts 0.21 ps later: the step instants are read against
the clock crossings of the deck that carries them, and the shared deck places
its time points elsewhere on the clock edges. The other arrivals moved a
little less.

Later changes (the stop at each arrival's own looks, the vref tap mux out of
the data stage, the data stage stopped by count and the 1.5 ps step) were not
run at tt. rxclk was not run at tt either: its clock-only, retime window and
rxclk decks at tt, generated by the code before and after on the same inputs,
are the same text, so its figures there are those of the sign-off run (0 of
256 bits wrong, handover window 32.3 ps).

## Read at ff after the third cut

`signoff sim signoff/wakeful_dq.toml read --corner ff --at wire_scale=1` on
commit a11441a, on schematic transistors, against the sign-off run of commit
dda7242 as the README gives it. No deck stalled at 2 ps.

| figure | read at ff, sign-off run | read at ff, this change |
|---|---|---|
| CPU (s) | 2328 | 1977 |
| characterisation, pick stage, data stage, arrivals (CPU s) | | 280, 271, 838, 581 |
| picked k, bit errors of 127 | 2, 0 | 2, 0 |
| codes (pd, pu, det, edge, vref, h1) | | 8, 6, 8, 31, 32, 3 |
| pick offset, signed worst over five arrivals (UI) | +0.199 | +0.1997 |
| pick offsets by arrival (UI) | | +0.0867, +0.0324, -0.0176, +0.1997, +0.1497 |
| vertical margin (mV), eye width (UI) | 59.7, 0.78 | 60.79, 0.791 |
| energy (pJ/bit), preamble energy (pJ) | 0.108, 6.9 | 0.1085, 6.876 |
| model margin (mV), agreement (%) | 60.7, 1.7 | 60.67, 0.20 |

The read at ff is now under the 2100 s of a bench point. The margin is 1.1 mV
and the eye width 0.011 UI above the sign-off run's, which we did not trace;
k, bits, pick offset, energies and the model margin agree with it to its
printed digits. A first run of this deck stopped in the arrivals
after 1498 CPU s, because the check that ngspice reached each look did not
allow for ngspice stopping a femtosecond short of a stop time. The check now
allows 1 ps. Its pick stage (262 s) and data stage (653 s) ran at 2 ps
without a stall as well.

The whole of CI was not run again. At tt the read fell from 1856 to 1817 CPU s
as run; the stop at the last look, the vref tap mux and the count stop should
take about 70, 45 and 45 s more there. That is far from the 40 percent that
the budget asks of the read and rxclk points, because the cap holds most steps
and the stages keep their transistors and the simulated time that the checks
read.

## Fourth cut: held counters, rxclk's capture chains and the idle window

Every figure in this section comes from schematic transistors in ngspice at
tt, wire_scale 1, from runs of `signoff sim signoff/wakeful_dq.toml BENCH
--corner tt --at wire_scale=1 -j 1` on this host with four other designers'
runs beside it. CPU seconds move by about 10 percent with that load, so each
cut is also given as the devices and time points it removes, which do not
move. Devices are OSDI transistors counted through the hierarchy of each deck,
the MOS-capacitor stand-ins included.

**Where the CPU goes.** The read at tt on commit 2a17049 printed 1897 CPU s,
of which 574.9 s were arrivals generated after two trial changes were in the
working tree (the bench imports the arrival code only when it reaches it).
The arrival rows below therefore come from a run of the commit's own arrival
step alone, on the saved pick stage of the read after the cuts.

| part of the read at tt | CPU (s) | devices | simulated (ns) | time points | steps at the cap |
|---|---|---|---|---|---|
| characterisation decks | 262.8 | | | | |
| training on the model | 12.1 | | | | |
| pick stage | 278.0 | 1853 | 5.16 | 2185 | 80% |
| data stage | 764.2 | 2132 | 12.19 | 5096 | 83% |
| four arrivals in one deck | 403.5 | 3792 | 3.01 | 1992 | 37% |
| two search arrivals | 215.2 | 1521 each | 3.00 each | 1308, 1306 | 72% |
| model matched pass, pick replays and Python | 5 | | | | |

The characterisation's decks took 86.7 s (clocks), 69.2 s (edge), 46.1 s
(edge_cal), 19.4 s (slicer seeds), 16.6 s (flops), 12.0 s (pulses) and 12.8 s
(legs, ladder, slicer timing). The read now also runs two search arrivals at
tt, because none of its five spread arrivals showed trailing edges five
phases apart. The sign-off run of commit d359b39 took its offset at tt over
five arrivals, and the two searches cost more than the 189 s between this run
and the 1708 s of that one.

| part of rxclk at tt | CPU (s) | devices | simulated (ns) | time points | steps at the cap |
|---|---|---|---|---|---|
| clock-only deck | 31.3 | | 1.60 | | |
| retime window deck | 28.9 | | 0.42 | | |
| rxclk deck | 927.7 | 1476 | 23.17 | 9376 | 98% |
| Python | 1 | | | | |

The model bench at tt printed 336 CPU s: 275.1 s for the characterisation
decks (clocks 99.2 s, edge 64.1 s, edge_cal 48.6 s, the rest 63.2 s) and about
61 s for training, the 1000 bursts in Verilator and the matched pass.

Every deck's CPU follows its devices times its time points, at 6 to 7e-5 CPU
s a device and point. Python and the logic's replays take under 1 percent.

**Counters out of the arrival decks.** The arrivals hold the edge counters in
reset with the count gate shut, and they book no energy. The four clk_div2
counters of each arrival (120 transistors) only leak into an ideal supply,
so the arrival decks now take the edge path level without them
(`edgepath_arrival`, made from the level at run time), and the count gate
keeps the first counters' clock fins on its outputs as four MOS capacitors.
The pick stage keeps the counters, because their leakage is part of the edge
path's energy. The arrival step ran twice on the saved pick stage of the read
on commit 2a17049, without and with this cut. Both runs also had the slicer
sweep's step sources as behavioural sources (tried below and not kept), so
the pair shows this cut alone:

| figure | arrivals before | arrivals after |
|---|---|---|
| CPU (s): four in one deck, first search, second search | 378.9, 133.9, 134.8 | 335.1, 118.9, 123.3 |
| devices: four in one deck, one search arrival | 3792, 1521 | 3328, 1405 |
| time points | 1400, 1308, 1306 | 1400, 1308, 1306 |
| k and edges apart by arrival | 1/4, 1/4, 2/4, 2/4, 2/4, 2/4, 1/5 | the same |
| pick offset, signed worst (UI) | +0.2657907242 | +0.2657907239 |
| decision delay, even and odd (ps) | 3.42242, 3.16041 | 3.42242, 3.16041 |

The offsets by arrival agree to eight digits.

**rxclk's capture chains cut to their input stage.** rxclk reads no capture
clock, and its deck carried the eight capture delay chains (224 transistors)
only as loads on ph0 to ph7. Each chain is now cut to its input stage, the
16 + 16 fin inverter on the phase with its own wire load, and the fins of the
chain's next stage as MOS capacitors on that inverter's output
(`level_with_input_stage` in the lane bench). The phase therefore sees the
Miller charge of a real inverter, which a MOS capacitor of 32 fins would miss.
The clock-only deck, which gives phase_error_ps, keeps the whole clock path.

| figure (rxclk at tt) | before | after |
|---|---|---|
| CPU (s), rxclk deck (s) | 989, 927.7 | 786, 716.9 |
| devices, time points of the rxclk deck | 1476, 9376 | 1284, 9379 |
| bit errors, bits checked | 0, 256 | 0, 256 |
| phase spacing error (ps) | 0.495453 | 0.495453 |
| handover window, worst k (ps) | 32.2903 (k 5) | 32.2614 (k 5) |
| largest move of a handover window or clk_even after ph0o over the eight k (ps) | | 0.036 |
| rt_sel_rule_mismatches | 0 | 0 |

rxclk at ff ran once with the cut (commit cfd826f, `--corner ff --at
wire_scale=1`): the clock-only deck stalled at 2 ps at 181 ps and ran at 1.5
ps, and the rxclk deck ran through at 2 ps in 878 CPU s, 977 s for the bench
against 1326 s in the sign-off run of commit d359b39. It checked 256 bits
with none wrong, with a phase spacing error of 1.268 ps and a worst handover
window of 34.22 ps. rxclk at ff was not run without the cut on this commit,
so these figures have no before column, and a stall at 2 ps comes and goes
with the placement of the time points, so the saving at ff is not all the
cut's.

**Idle window of the edge path.** The pick stage ran 16 UI past the pick and
booked the edge path's idle current over 6 UI from 8 UI after it. On the
pick-stage waves of the read above, the edge supply's mean power over each
2 UI after the pick was 123.3, 32.3, 28.0, 28.0, 28.0, 28.1, 27.8 and 28.1 uW,
so it has settled by 4 UI. The window is now the 6 UI from 4 UI after the
pick, and the stage stops 1 UI after it, 5 UI earlier than before (312 ps of
5.16 ns). On the same waves the idle power moves from 27.928 to 27.995 uW,
which moves the read energy from 0.0857244 to 0.0857286 pJ/bit.

**Write lane's eye scan.** The write lane ran four clk2g words past the last
bit's launch, so that its eye scan covered 32 UI of delay. The write path
takes 14.2 UI from the launch to the eye centre at tt, so the scan now covers
three words (`WRITE_SCAN`), and the run ends one word earlier. A write eye
whose far edge comes within 1 UI of the end of the scan fails the bench
instead of being cut short. At ss with doubled wire loads the eye centre
sits 14.6 UI after the launch, 9 UI inside the scan
(write at ss, wire_scale 2, commit e6eae81: 0 of 127 errors, 54.8 mV, 0.264
UI, 271 CPU s).

| figure (write at tt) | before | after |
|---|---|---|
| CPU (s), write deck (s) | 429, 382.0 | 389, 349.2 |
| devices, time points, simulated (ns) | 1253, 4902, 11.63 | 1253, 4698, 11.13 |
| bit errors, bits checked | 0, 127 | 0, 127 |
| eye height (mV), eye width (UI) | 84.1706, 0.559626 | 84.1706, 0.559626 |
| energy (pJ/bit): all, clock, transmitter, terminations | 0.290958, 0.0690405, 0.0280365, 0.193881 | the same |

**The read at tt after the cuts.** The read ran again on commit 376271f, and
its arrival step alone ran with the code of commit 2a17049 on that read's
saved pick stage, which gives the arrival figures before the counter cut.

| figure (read at tt) | commit 2a17049 | commit 376271f |
|---|---|---|
| CPU (s) | 1897 | 1822 |
| characterisation and training, pick stage, data stage (CPU s) | 274.9, 278.0, 764.2 | 286.1, 264.2, 714.1 |
| pick stage: simulated (ns), time points | 5.16, 2185 | 4.85, 2059 |
| arrivals: shared deck, two searches (CPU s) | 403.5, 215.2 | 364.7, 187.9 |
| codes (pd, pu, det, edge, vref, h1), picked k | 24, 23, 9, 34, 32, 4 and 1 | the same |
| bit errors, slip | 0 of 127, 0 | 0 of 127, 0 |
| vertical margin (mV), eye width (UI), offset at the read's own arrival (UI) | 59.7307, 0.781694, +0.033334 | the same |
| energy (pJ/bit): all, clock, receiver, reference | 0.0857244, 0.0699045, 0.0146145, 0.00120545 | 0.0857286, 0.0699045, 0.0146187, 0.00120545 |
| preamble energy (pJ), model margin (mV), agreement (%) | 5.30513, 57.211, 4.21849 | the same |
| pick offset, signed worst over seven arrivals (UI) | +0.269419 | +0.269419 |
| decision delay, even and odd (ps) | 3.64921, 3.29499 | 3.64921, 3.29499 |

The arrival offsets of the seven arrivals agree to six digits, and the
arrivals took 66 s less (10.7 percent) on the same pick stage. The data stage
and the characterisation did not change, so their 50 s and 11 s moves are the
host's. Only the receiver energy moved, by the idle window above.

## Tried in the fourth cut and not kept

- **A data stage preamble of 16 UI** (five clk1g periods skipped instead of
  four). The data stage ended 1 ns earlier (11.19 against 12.19 ns) and took
  645 s against 764 s, with 0 of 127 errors. The margin moved from 59.731 to
  59.459 mV, the eye width from 0.7817 to 0.7799 UI and the preamble energy
  from 5.305 to 5.346 pJ. The line is not the cause: the superposed line eye
  from the characterised pulse is the same for 96, 32, 16 and 8 UI of
  preamble. vref_hi and vref_lo start from their ideal tap levels (`.ic`) and
  rise by about 3.5 mV over the stage (544.0 to 547.6 mV for vref_hi), and
  the margin takes them from samples at the data start and 100 UI later, so
  data that come 1 ns earlier meet them 0.3 mV lower. The preamble energy
  moves with the receiver's power window, which is half the data stage's
  preamble. Both moves come from the bench's unsettled references, so the
  cut was dropped (data run on the saved pick stage of the read above).
- **Slicer sweep step sources without breakpoints** in the shared arrival
  deck (behavioural sources in place of PWL sources). The deck took 1400
  time points to its last look instead of 1992, but the points it saved are
  the short steps after each breakpoint, which converge quickly, so its CPU
  fell only from 365 s (the read after the cuts) to 323 to 335 s (two runs at
  other times of the shared host). The decision delay moved from 3.649 to
  3.422 ps on the even slicers and from 3.295 to 3.160 ps on the odd ones, so
  every pick offset moved by -0.0036 UI (+0.2694 to +0.2658 UI at the worst
  arrival). That is the size of the time-placement move that the shared deck
  brought in the third cut (+0.21 ps), but it eases the pick_offset row, and
  the breakpoints are what place the sweep's steps exactly, so it was not
  kept.
- **KLU in the characterisation's gear decks.** Run alone with and without
  `klu`, the edge deck took 64.4 against 65.9 CPU s, edge_cal 42.3 against
  42.0 s and flops 14.1 against 14.2 s.
- **A count stop for rxclk**, as the data stage has. On the rxclk waves above
  the last word that the check and the slip read comes 0.53 ns before the end
  of the 23.17 ns deck, so it would save about 2 percent. It was not built.

## Budget after the fourth cut

The whole of CI was not run. The sign-off run of commit d359b39 printed
292.2 CPU minutes, with the reads at ss and at ss with doubled wire loads
stopped after 461 and 471 CPU s for want of a pick. Run whole at about 1800 s
each, like the read at tt here, they would bring it to about 337 CPU minutes.

The cuts remove, per point:

- read: the counters of every arrival (12 percent of the shared deck's devices
  and 8 percent of a search arrival's) and 5 UI of the pick stage, about 50 to
  85 s with zero to two search arrivals (75 s as measured at tt),
- rxclk: 13 percent of the rxclk deck's devices, about 110 to 170 s from tt to
  ff (203 s as measured at tt),
- write: 4 percent of the write deck's time points, about 17 s (40 s as
  measured at tt).

Over the seven read, four rxclk and seven write points of both
configurations that is about 19 CPU minutes from the devices and points
removed, or 27 from the CPU seconds measured at tt, which leaves about 310 to
318 CPU minutes against 280. The read at tt also makes two search arrivals
that the sign-off run did not (190 to 250 s). The two changes that were
dropped would have taken about 120 s and 35 s more from every read.

