# Capture flop pulse window

The capture flops only ever see the detector's low pulses, on the line and in calibration. The model catches a pulse from `close` to `close + width` at a sampling instant t when the pulse starts no later than t plus a start limit and ends no earlier than t plus an end limit, both taken from a sweep of low pulses into capture_ff and interpolated between the swept widths. A pulse narrower than the narrowest one caught in the sweep is swallowed. det_cal keeps the first code whose two low runs count two or three capture phases on every snapshot of the code, never a code after the count has fallen and never code 15. edge_det takes ph_cal through one inverter into its select gate.

## Failure

In the CI run of commit ecf0a9f the read at the project's slow-cold corner made no pick within the preamble. The model bench at ssc on that commit (`tools/blocksim benches/model_bench.py ssc`, 124 CPU s) shows why: the logic's detector calibration failed on seven of the eight model lanes (det_fail_lanes 7, det_code 0 on those lanes and 10 on lane 2), only 689 of 1000 bursts picked, and 4087 lane bursts were misframed.

## Cause

We traced lane 0 of that run with `model_tb +trace_search=0` on its parameters. The lane's longer run counted two phases at det_code 3 in all three snapshots and one at code 4, which det_cal takes for the fall past half the calibration period, so it ended in det_fail. From the same parameters every calibration edge at ssc lands 1.5 to 3.7 ps after a capture sample, and the capture samples come 13.2 to 14.3 and 17.3 to 18.2 ps apart by turns (phase_spacing_ssc). The model caught a sample when the pulse began no more than 1.5 ps after it, the middle of the flop's falling-step window. The sample before the edge therefore fell inside or outside with the random jitter, and the count changed from snapshot to snapshot.

That limit came from the flop run's step windows, which put data edges at nine offsets 3 to 6 ps apart and say nothing about pulses. A sweep of low pulses into capture_ff on schematic transistors shows that the flop needs a pulse of a minimum width and that it reads the pulse's end later than a rising step's. The table gives the committed sweep's limits against the capture instant (the step windows' centre, as before) for a 24 ps pulse, and the rule that the step windows gave. It is from the characterisation runs of the model bench at each corner on the cells of commit e3b7760 (`tools/blocksim benches/model_bench.py C`, wire scale 1).

| figure (ps) | tt | ss | ff | ssc |
|---|---|---|---|---|
| narrowest pulse caught | 16 | 24 | 12 | 24 |
| latest start of a 24 ps pulse | 0.8 | -2.2 | 0.8 | -2.2 |
| earliest end of a 24 ps pulse | 0.8 | 3.8 | -0.7 | 2.3 |
| latest start, step windows | 1.5 | 1.5 | 3.0 | 1.5 |
| earliest end, step windows | -1.5 | -3.0 | -3.0 | -3.0 |

With the step windows the model counted pulses that end 1.5 to 3 ps before the sampling instant and any pulse however short, while the transistors need 24 ps at ss and ssc. A 20 ps line pulse at ss, which the model caught, is swallowed by the flop, as the calibration edge note found in the read at ss.

## Changes

- The characterisation's flop run adds 273 capture flops, one for each of seven widths (12, 16, 20, 24, 28, 32 and 40 ps) and 39 starts 1.5 ps apart, driven by 8 ps edges behind 100 ohm, whose 20 to 80 percent time (4.8 ps) is that of det_out (4 to 6 ps). Each width has its own clock source loaded like the step sweep's, and its starts are taken against its own clock crossing. `pulse_windows` turns the sweep into each width's latest start and earliest end, halfway between the last caught and first missed start, and fails when a width's caught starts are not one run or do not reach a missed start on both sides. The parameters are capture_pulse_width_s, capture_pulse_start_s, capture_pulse_end_s and capture_pulse_narrowest_s. They replace capture_rise_shift_s and capture_fall_shift_s. The edge run's stopping code, around which it measures five codes on the line, now asks that the calibration pulse end past the capture instant 1.5 phase spacings on by the table's end limit. It gave codes 10, 7, 12 and 9 at tt, ss, ff and ssc, against kept codes of 10 to 12, 7, 9 to 11 and 12 to 14, so at ssc the kept codes' line pulses are filled from the calibration pulses and not measured.
- det_cal took a code only when both runs counted exactly two on all three snapshots. A sample at the pulse's start within the jitter makes one snapshot count two and the next three, and at ss on the pulse window (model bench parameters with edge_det as before) lane 5 counted two or three in its snapshots from code 10 to 12, three at code 13 and one merged run from code 14, and ended at det_code 0. det_cal now takes two or three. It still never takes a code whose every snapshot counts less than every one of the code before, and it no longer takes code 15, whose characterised pulse is 45.2 and 48.1 ps at ff and tt against 26.7 and 32.2 ps at code 14, and a whole UI at ss, as is code 14's there. model_tb already counted a trained det_code of 15 as a code error. At ff on the one-inverter cell, lane 0 recalibrated at 10.5 us, counted one or two from code 6 to 14 and took code 15, and 24 of the run's 120 bursts missed their pick, all from burst 44 on (model_tb, 120 bursts, lane 0 traced).
- edge_det's ph_cal passed two 2-fin inverters, a copy of the amplifier's output stage, before the select gate. It now passes one. The calibration edge comes 1.6, 3.3, 1.6 and 1.9 ps earlier at tt, ss, ff and ssc (cal_delay_s), and the pulses of a period follow the other clock edge, which the detector does not tell apart.

## Attempts

Each was judged by the model bench's training and burst run at tt, ss, ff and ssc, and at tt, ss and ff with doubled wire loads, on the commit's cells. The numbers are bursts of 1000 that picked, from the model.

| attempt | tt | ss | ff | ssc | tt, 2x wire | ss, 2x wire | ff, 2x wire |
|---|---|---|---|---|---|---|---|
| commit ecf0a9f | 1000 | 994 | 1000 | 689 | not run | not run | not run |
| pulse window, det_cal as before, edge_det as before | 1000 | 983 | not run | 1000 | not run | not run | not run |
| pulse window, two or three, edge_det as before | 1000 | 1000 | 686 | 999 | not run | not run | not run |
| pulse window, two or three, ph_cal straight into the select gate | 1000 | 1000 | 1000 | 1000 | 1000 | 803 | 463 |
| kept: pulse window, two or three, no code 15, one inverter | 1000 | 1000 | 999 | 1000 | 1000 | 570 | 998 |

With the edge_det of commit ecf0a9f the calibration edge at ff lands within 2.4 ps of a capture sample on every k, and two lanes ended in det_fail (the third row). With ph_cal straight into the select gate the edge came 7.6 to 13.6 ps earlier, which put it 12 ps before a sample at ff with doubled wire loads. A count of two there needs 28 ps, the top of the trim range at ff, so two lanes failed. One inverter keeps the edge 2.2 to 4.4 ps before a sample there. At ss with doubled wire loads no pulse of 32 ps or less is caught and the capture samples come in pairs (capclk_spacing_ss_wire2x), so every lane fails its calibration on each cell.

The kept row's figures at the model's locked corners are from model_tb's 1000-burst run on the model bench's parameters, because the code 15 rule came after those bench runs. The trained det_code is 10 to 12 at tt, 7 at ss, 9 to 11 at ff and 12 to 14 at ssc.

## Reads on the kept cells

Each read ran as sign-off runs the read bench, `python3 benches/lane.py read` in a run folder of its own with the corner's header, on commit e3b7760, training its codes on the model at its own corner and wire load. Every figure is from schematic transistors except the model margin.

| figure | tt | ss | ff | tt, 2x wire | ss, 2x wire | ff, 2x wire | ssc |
|---|---|---|---|---|---|---|---|
| det_code | 10 | 7 | 10 | 13 | 0 | 10 | 14 |
| picked k | 0 | 3 | 1 | no pick | no pick | 1 | no pick |
| bit errors, of 127 | 0 | 0 | 0 | | | 0 | |
| pick offset, signed worst over the arrivals (UI) | +0.240 | +0.152 | +0.177 | | | +0.218 | |
| vertical margin (mV) | 56.4 | 41.8 | 58.1 | | | 65.5 | |
| model margin at the lane's arrival (mV) | 58.9 | 40.7 | 60.6 | | | 59.5 | |
| margin agreement (%) | 4.4 | 2.6 | 4.2 | | | 9.2 | |
| CPU (s) | 786 | 733 | 822 | 341 | 335 | 803 | 343 |

The read at ss carries every bit for the first time since the capture flops were clocked from the next phase. The reads at tt with doubled wire loads and at ssc pick nothing. Their snapshots read 00011100 and 00001100, one low run of five or six phases. We reran both pick decks to 4 ns with det_out, the pad and the capture clocks saved (ngspice on the saved decks, 60 and 61 CPU s):

- At tt with doubled wire loads the detector's pulses are 30.4 to 35.8 ps and its falls come 44.8 to 51.0 and 75.2 to 78.4 ps apart by turns, while the pad's crossings come 56.3 to 60.0 and 65.7 to 68.4 ps apart. After the close pair's first pulse ends there are 9 to 15 ps before the next one starts, and no capture sample reads high in that gap.
- At ssc the pulses are 36.0 to 39.6 ps and the falls 50.2 to 51.1 and 74.6 to 75.7 ps apart, so the close pair merges the same way.

Both codes are long because the calibration edge lands 1.3 to 3.0 ps after a capture sample at tt with doubled wire loads and within 1.7 ps of one at ssc. A count of two then needs the pulse to reach the sample after next, nearly two phase spacings on. The read at tt with doubled wire loads carried every bit in the CI run of commit ecf0a9f, so this change loses it, and it is listed (read_prbs_wire2x). At ss with doubled wire loads every lane fails its calibration on the model, as before.

## Cost

The flop run takes 145 to 149 CPU s in each characterisation at tt, ss, ff and ssc, against 4.8 s before, which brings the characterisation at tt from 91 to 221 CPU s on this machine (characterise_cpu.txt of the model bench runs of commits ecf0a9f and e3b7760, characterisation_cpu). The run grew 30 times for 8.6 times the flops. The pulses' 1092 source corners, each a breakpoint for the time step, are the suspect, and this was not traced.
