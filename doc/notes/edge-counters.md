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
  phase_pick opens the gate two clk2g cycles after start, and the pick starts three clk1g cycles
  ahead of the earliest arrival.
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

RESULTS_TABLE

## Model parameters

The characterisation takes count_gate_delay_s from count_en's rise to high_clk's rise on the idle
line. It used to average the opening and the shut, but on the idle line high_clk now holds until
the next falling edge after the shut. The sweep places the shut in the model's terms: an edge is
counted when its counter clock rises no later than a fixed delay after count_en's fall, and that
delay is the latest counted amplifier edge after the fall plus the amplifier-to-clock delay.
SHUT_TEXT

## Problems met

- The gate was a bare AND of count_en and the amplifier output. The same sweep with that gate
  (tt, commit f7f0b4e, build/count/old_tt) failed 11 of 17 bursts: runts on the counter clocks down
  to 4.8 ps (0.08 UI) peaking at 0.38 V, and counts one edge short of the amplifier edges before
  the fall, because an edge just ahead of the fall had not yet reached the NOR. The fixed
  testbench, which set the fall by hand between two counts, could not show it.
- The first sweep opened count_en later in each burst along with its shut, and the opening pulse
  of high_clk narrowed to 0.57 UI in the last bursts as the opening approached the first line
  edge. Only the shut moves now.
- The first ss sweep read the counts 250 ps after the fall and found the master of the third low
  stage 117 mV from a rail in one burst. It was still rippling from the edge counted last, and
  every node settled by 252 ps. The read moved to 350 ps, which the logic's sampling allows.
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
  clk2g, or the pick would run in co-simulation.
- The counts read through frame_align's two flops and compared with the framing that the model
  gives for the same arrival, k and stop, so that the lane shows the counted framing and not only
  a count.
- The edge supply's energy then includes the counters for the 40 to 50 UI that they run. With the
  gate held in reset the amplifier still toggles its four inverters.
