# ZQ calibration on transistors

The zq level (`spice/zq.sp`) holds the replica legs, the comparator and its three swaps. A replica pd_leg with its data gate tied on sits on the zq pin with the pad, against the 240 ohm reference to VDDQ. A second replica pd_leg and a replica pu_leg meet on the internal node pun, where the pull-up is matched against the calibrated pull-down. zq_comp compares the selected node with VDDQ/2 from the ladder's mid.

| instance | cell | function |
|---|---|---|
| xpad | dq_pad | pad of the zq pin |
| xpin | pd_leg | replica pull-down on the pin, code zq_pd_code |
| xpd_node | pd_leg | replica pull-down on pun, code zq_pd_code (the averaged code during the pull-up searches) |
| xpu_node | pu_leg | replica pull-up on pun, code zq_pu_code |
| xselect | swap2 | zq_select low passes the pin, high passes pun; its second output is left open |
| xin | swap2 | zq_swap exchanges the node and the reference at the comparator inputs |
| xcomp | zq_comp | clocked comparator, resolves on each rising clk |
| xout | swap2 | zq_swap exchanges the comparator outputs back, so comp is high when the node is above VDDQ/2 in both positions |

Because the output swap undoes the input swap, only the sign of the comparator's offset changes with zq_swap, as rtl/zq_cal.sv expects.

## Cells

zq_comp is a StrongARM latch turned over: a 64-fin PMOS tail, a 256-fin pmos_lvt input pair, 64-fin cross-coupled PMOS and NMOS pairs, NMOS reset switches on the four internal nodes and a NOR latch that holds the answer through the reset phase. The lvt input pair keeps about 0.3 V of gate drive with the pin at 0.33 V at ss. The pair alone gives 2.2 mV of offset sigma (25 mV over the root of 256 fins, times the root of 2), and the latch pairs are large so that they add little to it. The first sizing, a 192-fin pair with 32-fin latch pairs, gave 3.44 mV over 40 seeds at tt in the comparator testbench, against the 3 mV target.

swap2 is four transmission gates of 16 + 16 lvt fins and an inverter for the complement of swap. The same cell serves the analog inputs, the digital outputs and the select. The pass gates were 4 + 4 rvt fins at first (see Continuous clocking below).

## Bench

The zq bench (`benches/zq_bench.py`) runs rtl/zq_cal.sv in Icarus (`benches/zq_step.sv`) cycle by cycle with its default eight settling cycles. Each time the logic compares a state (select, swap, pull-down code, pull-up code) for the first time, the bench runs the whole zq level at that state in ngspice and answers with the comparator's output. A decision run starts from the operating point with the comparator in reset, clocks it once at 0.1 ns and reads comp at 0.4 ns. A comp level between 20 % and 80 % of VDDQ fails the bench. The logic sees each answer from the next cycle on, so the settling wait is spent on its synchroniser alone.

We did not run the logic inside one transient through d_cosim. A whole calibration is about 225 clk1g cycles, and at the 2.5 ps step cap that these decks need, ngspice takes about 12 ms per device and simulated ns, about 300 s for the level's 110 devices, against about 1.4 s for each of the 24 decision runs.

After the logic is done, six pd_leg and six pu_leg in parallel are read at the calibrated codes against 40 ohm, to VDDQ for the pull-down and to ground for the pull-up, as the leg testbench does. pulldown_ohm and pullup_ohm come from these operating points. The same calibration with the 240 ohm left out gives zq_fail.

## Mismatch seeds

For each of the 40 seeds, every device of the replica pd_leg and of six driver pd_legs gets a delvtrand of sigma 25 mV over the root of its fin count (numpy `default_rng(seed)`), written with `alter` into two ngspice sessions. The logic runs its two pull-down searches, and each decision is the sign of the replica's pin against the ladder's mid at an operating point. The six driver legs are then read at the seed's code against 40 ohm. pulldown_seeds_dev_pct is the largest deviation from 40 ohm. The comparator is not in these runs, so its offset is not part of this figure. The swapped searches cancel that offset in the transistor calibration above.

At ff the operating point of one seed's replica at code 16 came out at 80.9 kV, and the search ended at code 16 with 35.0 ohm (12.4 %). Where an operating point lands outside the supply, the session now reads the node at the end of a 0.5 ns run from zero instead and counts it in `seed_settle_runs`, and a level still outside the supply fails the bench.

## Results

Every figure comes from `signoff sim signoff/wakeful_dq.toml zq --corner CORNER` at wire scale 1, on schematic transistors.

| figure | tt | ss | ff |
|---|---|---|---|
| pulldown_ohm | 39.58 | 39.83 | 39.30 |
| pullup_ohm | 40.60 | 40.16 | 40.47 |
| pd_code (searches in swap 0 and 1) | 25 (25, 25) | 47 (47, 47) | 9 (9, 9) |
| pu_code (searches in swap 0 and 1) | 23 (23, 23) | 49 (49, 49) | 6 (6, 6) |
| zq_fail with the reference open | 1 | 1 | 1 |
| pulldown_seeds_dev_pct, 40 seeds | 0.40 | 0.77 | 1.84 |
| seed levels read from a run instead of an operating point | 0 | 0 | 2 |
| CPU seconds | 88 | 85 | 87 |

With the 4-fin rvt pass gates the same runs gave 40.13, 40.27 and 39.99 ohm at codes 24, 46 and 8.

## Comparator offset

The comparator testbench (`benches/blocks/zqcomp_tb.sp`) places zq_comp between two swap2 cells with the level's input and reference capacitors, the pin's 120 ohm source with its pad and the ladder, and ramps the pin through VDDQ/2. Forty more comparators with delvtrand from ngspice's `setseed 11` see a stiff ramp from -9 mV to +9 mV in 0.5 mV a clock. `tools/blocksim benches/blocks/zqcomp_tb.sp tt` gave an offset sigma of 2.98 mV and a mean of -0.01 mV over the 40, and 0.12 mV of offset with 96 ps from the clock edge to comp for the comparator between its swaps (transistors, wire scale 1, 8 CPU minutes). It was not run at ss or ff.

## Kickback

In the first runs the comparator's inputs had only wire loads, and the input pair kicked its gates by some 250 mV through the pass gates when the tail turned on. The two sides recovered at different rates: the pin through 120 ohm and its pad, the ladder's mid through 6.4 kohm. The decision point moved by 17 mV towards a high pin, the same in both swap positions, so the averaging kept it, and the tt calibration ended at code 17 instead of 24 (about 14 % high). A 2 pF decoupling capacitor on mid alone turned this into an error of about 60 mV the other way. The level now puts 50 fF on each comparator input after the swap and keeps the 2 pF on mid. The kick is then a common step of about 50 mV. With the first sizing the comparator then flipped at tt between pin levels 0.1 mV above and 2.4 mV below mid in both swap positions. With the present cells both tt searches end at code 25, one code above the code nearest 240 ohm in the leg testbench.

## Continuous clocking

In the calibration each decision run starts from the operating point, so the comparator decides once at each state. The real comparator is clocked on every clk1g cycle. A scratch run of the level clocked for 15 cycles at a fixed code (not part of the bench) showed the difference. With 4-fin rvt pass gates the inputs did not recover from the kick within a cycle, and the comparator answered low from the second cycle on, even with the pin 5.5 mV above mid at tt. With 16-fin lvt pass gates the answers at tt are steady for pin levels 1.1 mV and 3.5 mV above mid. At 1.3 mV below mid the answer turns after 11 cycles, because the net kick charges the 2 pF on mid with a time constant of about 13 ns.

The same scratch run at the calibrated code and one code either side, answers read 0.7 ns after each of the 15 clock edges, in both swap positions alike:

| corner | code one below | calibrated code | code one above |
|---|---|---|---|
| tt | 24, +1.1 mV, all high | 25, -1.3 mV, low from the second edge, high from the 12th | 26, not run |
| ss | 46, +1.3 mV, all high | 47, -0.5 mV, low from the second edge | 48, -2.3 mV, all low |
| ff | 8, +0.9 mV, all high | 9, -2.3 mV, low for three or four edges, then high | 10, -5.4 mV, all low |

The level is the pin against mid before the last edge. A search that took its answer at the eighth edge would end one code lower at tt and at ss, at codes 24 and 46, where the bench measured 40.13 and 40.27 ohm with the earlier pass gates. The first answer of each run is the one the bench uses, and it reads the pin about 1 mV to 2 mV high against the steady answers. This is within one code at every corner, but the bench does not cover it.
