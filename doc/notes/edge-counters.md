# Arrival counters

The arrival counters count the preamble's edges at the edge amplifier's output while count_en is
high. count_gate turns the amplifier output into two counter clocks: low_clk rises at every falling
line edge and high_clk at every rising one. low_clk drives a ripple counter of three clk_div2
stages and high_clk a single stage, all cleared by count_rst_n. The logic's side (count_en from
phase_pick, count_rst_n from frame_align and the framing that reads the counts) is described in
the logic's note under Framing.

## Count gate

count_en comes from the clk2g domain, and its fall lands anywhere against the line. Each clock is
therefore gated by a latch in the line's domain followed by a NOR:

- The low latch may clear only while the line is high, when low_clk is held low, and the high
  latch only while the line is low. A fall of count_en while a clock pulse is running takes
  effect after that pulse, so the counters see either a whole pulse or none.
- The latch clocks (amp_d for the low latch, amp_b for the high one) lead the NOR clock inputs
  (amp_dd and amp_db) by two inverters. A latch that closes in the middle of a clear has those two
  stages to settle before its NOR can pulse.
- count_en reaches the latches through a NAND with count_rst_n and two inverters. That delay is
  longer than the amplifier's path to the latch clocks, so an amplifier edge ahead of count_en's
  fall is always counted, and the one that follows it may be.
- count_en sets both latches at once. This keeps the extra high edge when the gate opens on the
  idle line, which the framing expects, and it is glitch-free only because the line is idle then:
  phase_pick opens the gate two clk2g cycles after start, and the pick starts three cycles ahead
  of the earliest arrival (logic's note, Read bursts).
- count_rst_n low clears both latches. Without it, a burst whose count_en falls on the idle line
  would leave the high latch set, and the next burst would lose its extra high edge.

| port | direction | function |
|---|---|---|
| amp | in | edge amplifier output, one fin of load |
| en | in | count_en |
| rst_n | in | count_rst_n, clears the latches while low |
| low_clk | out | rises at every falling line edge while the gate is open |
| high_clk | out | rises at every rising line edge, and once at the opening on the idle line |

The gate has 44 transistors and 68 fins (14 and 30 before): four inverters on the amplifier output, the
NAND and two inverters on count_en, one inverter on count_rst_n, and for each clock a latch of
seven transistors, an inverter and a NOR.

## Sweep testbench

benches/blocks/edgecount_tb.sp runs the edge path with its counters on a toggling preamble from a
40 ohm source, in seventeen bursts of 1.5 ns. Each burst clears the counters, opens count_en on
the idle line 150 ps ahead of the first edge, runs sixteen line edges and shuts count_en after
about ten of them. The shut moves by 7.8125 ps from one burst to the next, so the sweep covers one
period of each edge type (125 ps). A replica of the amplifier, detector, gate and counters on the
same line puts its count gate on a supply of its own for the gate's energy.

measure/counting.py reads the waves and checks every burst:

- The counts read 350 ps after count_en's fall must equal the amplifier edges before the fall, or
  include exactly one more edge. count_en falls on a clk2g edge and the logic samples the counts
  on clk1g, no earlier than one clk2g period after that edge, and 150 ps of that period is left
  for count_en's launch and route.
- Every excursion of low_clk or high_clk above 0.2 vdd must reach 0.8 vdd and stay above
  mid-supply for at least 0.5 UI. No clock may move after the read.
- Every storage node of the four counter stages (m, mq, s, q and both outputs) must be within
  0.1 vdd of a rail at the read. The check also reports the latest time after the fall at which
  any of them is between the rails, which a metastable stage would stretch.

The reference is the amplifier output, the domain the gate works in, not the line. Its delay
from the line is the edge path's and is part of the count delays below.

```
tools/blocksim benches/blocks/edgecount_tb.sp CORNER build/count/CORNER
python3 -m measure.counting build/count/CORNER
```

## Results

Every figure below comes from schematic transistors in the sweep testbench above, one run a
corner (`tools/blocksim benches/blocks/edgecount_tb.sp CORNER build/count/CORNER`, and with
`WIRE_SCALE=2` for doubled wire loads), checked by measure/counting.py. The tt and ss runs used the
testbench with its shut times written out as numbers (commit 73dee10), the same stimulus as the
expressions that the later runs used.

| corner | failed bursts, of 17 | bursts with one edge more | narrowest counter clock pulse (UI) | counters settled after the fall (ps) | worst node from a rail at the read (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 5 | 0.91 | 175.1 | 1.0 | 639 |
| ss | 0 | 9 | 0.87 | 251.8 | 1.8 | 701 |
| ff | 0 | 5 | 0.92 | 126.6 | 1.3 | 796 |
| ssc | 0 | 8 | 0.87 | 232.6 | 1.0 | 866 |
| ffh | 0 | 3 | 0.92 | 162.3 | 1.2 | 827 |
| ss, wire_scale 2 | 0 | 11 | 0.79 | 340.3 | 33.9 | 784 |

| corner | line fall to low_clk (ps) | line rise to high_clk (ps) | count_en to high_clk at the opening (ps) | amplifier fall counted up to / missed from, after the shut (ps) | amplifier rise counted up to / missed from (ps) | amplifier to low_clk / high_clk (ps) | gate energy a burst (fJ) |
|---|---|---|---|---|---|---|---|
| tt | 73.6 | 63.3 | 54.0 | 14.6 / 22.4 | 21.4 / 29.2 | 47.2 / 37.7 | 14.7 |
| ss | 105.2 | 90.9 | 78.2 | 16.8 / 24.7 | 32.1 / 39.9 | 68.7 / 54.7 | 13.4 |
| ff | 56.3 | 48.0 | 39.5 | 10.0 / 17.9 | 16.1 / 23.9 | 34.4 / 27.6 | 16.8 |
| ssc | 92.8 | 81.2 | 72.6 | 18.1 / 25.9 | 26.4 / 34.2 | 62.8 / 50.6 | 13.1 |
| ffh | 72.2 | 62.8 | 52.2 | 6.6 / 14.4 | 14.2 / 22.0 | 45.9 / 36.4 | 14.5 |
| ss, wire_scale 2 | 139.1 | 122.1 | 110.7 | 26.8 / 34.6 | 42.2 / 50.0 | 93.2 / 75.6 | 18.5 |

The line-to-clock delays of the doubled wire loads come from the run's waves, each clock paired
with its edge by count. The testbench's measure then took the clock after a line edge, which
passes two UI there (it printed 14.6 ps for the falls), and now pairs them by count.

No burst failed at any corner. With doubled wire loads at ss the margins are thinnest: the
counters settled 340 ps after the fall against the read at 350 ps, one node was 34 mV from its
rail at the read, and the narrowest pulse was 0.79 UI. Every counter clock pulse was whole (a pulse of the toggling line
is about 1 UI wide), and no node was more than 2 mV from a rail at the read. The counted edges
always formed an unbroken run from the opening. A burst counted one edge more when the next
amplifier edge came soon enough after the shut, and the boundary columns bracket how soon at
each corner, for each type of edge, to within the 7.8 ps step. The line-to-clock delays grew by
about 17 ps at tt (56.9 and 46.5 ps before) because each clock now passes two more inverters, and
the opening by about 30 ps (23.9 ps before) because count_en passes the NAND, two inverters and
the latch.

The gate takes 14.7 fJ a burst at tt (sixteen line edges, ten or eleven counted, one opening and
one clear), against 9.4 fJ for the old gate in the first version of the sweep. That is about 0.2%
of the read's preamble energy (8.4 pJ at tt in the sign-off run).

The 7.8 ps step brackets each boundary but does not land inside the window where a latch closes
in the middle of a clear. A sweep with `.param step=0.5p shift=39p` would cross the low latch's
boundary at tt in 0.5 ps steps. It was started and stopped unfinished to make room for the model
bench, so it has not been run.

## Model parameters

The characterisation takes count_gate_delay_s from count_en's rise to high_clk's rise on the idle
line. It used to average the opening and the shut, but on the idle line high_clk now holds until
the next falling edge after the shut. The count delays trace each clock pulse back through the
last amplifier edge before it to the last line crossing before that. Looking for the first pulse
within two UI of a line crossing, as before, would take the previous edge's pulse once the delay
passes two UI (139 ps at ss with doubled wire loads). The sweep places the shut in the model's terms: an edge is
counted when its counter clock rises no later than a fixed delay after count_en's fall, and that
delay lies between the latest counted and the earliest missed amplifier edge after the fall,
plus the amplifier-to-clock delay. Taking the middle of each pair in the second table gives
65.7 ps (falls) and 63.0 ps (rises) at tt, against 54.0 ps at the opening, 89.5 and 90.7 ps at ss
against 78.2 ps, and 48.4 and 47.6 ps at ff against 39.5 ps. The model therefore shuts its count
about 10 ps (0.16 UI) earlier than the transistors. The framing learns its stop boundary from its
own bursts, so we expect the offset to move the learned boundary rather than the framing, but
this has not been run. A shut delay of its own in the model would remove the offset.

The model bench at tt with the new gate (`tools/blocksim benches/model_bench.py tt
build/count/model_tt`, 403 CPU seconds, not the sign-off command) characterised
count_delay_fall_s = 75.8 ps, count_delay_rise_s = 65.0 ps and count_gate_delay_s = 54.3 ps
(58.9, 48.0 and 25.3 ps with the old gate, logic's note). The model then misframed 3 of 8000 lane
bursts, with 979 of 1000 bursts picked. These figures come from the model, and this run alone does
not separate the gate's share of the change from that of the bench's environment.

## Problems met

- The gate was a bare AND of count_en and the amplifier output. The first version of the sweep
  with that gate (tt, the gate of commit f7f0b4e) failed 11 of 17 bursts: runts on the counter clocks down
  to 4.8 ps (0.08 UI) peaking at 0.38 V, and counts one edge short of the amplifier edges before
  the fall, because an edge just ahead of the fall had not yet reached the NOR. The fixed
  testbench, which set the fall by hand between two counts, could not show it.
- The first sweep opened count_en later in each burst along with its shut, and the opening pulse
  of high_clk narrowed to 0.57 UI in the last bursts as the opening approached the first line
  edge. Only the shut moves now. The old gate's run above used that version.
- The first ss sweep read the counts 250 ps after the fall and found the master of the third low
  stage 117 mV from a rail in one burst. It was still rippling from the edge counted last, and
  every node settled by 252 ps. The read moved to 350 ps, which the logic's sampling allows.
- The first model bench run with the new gate (`tools/blocksim benches/model_bench.py tt
  build/count/model_tt`, 274 CPU seconds) stopped in the characterisation, which then paired the
  counter clock pulses with the line's crossings in order. The characterisation's line crossed
  the amplifier's threshold once more each way inside the counting window than the amplifier
  switched (17 line falls against 16 low_clk pulses), so the pairing failed. The pulses are now
  traced through the amplifier's edges.
- With the replica on the line, ngspice stopped at 1.235 ns with a time step too small at node in
  under a 2 ps step cap. The testbench runs at a 1 ps cap.

## Running the counters in the read lane

The read lane holds the counters in reset with the gate shut (count_en and count_rst_n tied
low), so the gate and counters have run on transistors only in this testbench. To run them there,
the lane would need:

- count_rst_n released and count_en opened on the idle line as the logic does it, from the
  burst's start in the lane's clk2g time.
- count_en's fall one clk2g cycle after the first snapshot with two runs. That cycle comes from the
  pick replay of the lane's own snapshots, which runs after the transient, so the edge path would
  run a second time over the preamble with the fall placed there, on the lane's recorded line and
  clk2g, or the pick would run in co-simulation. Either costs CPU time in a bench that is already
  the longest.
- The counts read through frame_align's two flops and compared with the framing that the model
  gives for the same arrival, k and stop, so that the lane shows the counted framing and not only
  a count.
- The edge supply's energy then includes the counters for the 40 to 50 UI that they run. With the
  gate held in reset, as now, its four inverters on the amplifier output still toggle.

## Leading pulses swallowed at ss

The first whole CI run with this gate stopped the read at ss, at ss and ff with doubled wire loads, and the model bench at ss in the characterisation's count timing. The counter clocks rose 15 and 16 times for 16 falling and 16 rising amplifier edges at ss. The edge run's waves show why: after the idle line the amplifier's first low pulse is 21 ps wide at ss (24 and 39 ps for the first two at ss with doubled wire loads, against a median of about 50 ps there), and the count gate does not pass it to either counter clock. The gate then counts every later edge.

The characterisation now lets only such leading low pulses, shorter than 0.85 of the window's median low pulse, go without a counter clock, and fails on any other amplifier edge without its clock, on a clock without an edge and on two clocks on one edge (unit tests with a swallowed leading runt, a short pulse missed inside the burst and a missed leading pulse of full width). On the saved waves of that run the count delays are 106.8 and 95.8 ps at ss, 142.5 and 123.7 ps at ss with doubled wire loads and 68.1 and 60.6 ps at ff with doubled wire loads (fall and rise, from the line crossing).

The transistors therefore count one or two edges fewer than the line carries at ss after a long idle, while the model counts every edge that its line model crosses. The framing learns its boundary from the counts at training, so a constant shortfall is learned, but a shortfall that changes with the idle time before a burst is not, and it is listed as count_leading_runts.
