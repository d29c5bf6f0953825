# Block testbenches at the crossed corners

The locked corners move the transistors, the supply, the temperature and the passives together. Two of the four points below move the supply and temperature against the transistors (ssc is ss devices cold, where FinFETs at low supply can be slowest, and ffh is ff devices at low supply and hot, where keepers fight the most leakage). The other two put the passives at the other end from the transistors (ss with resistors and capacitors at 0.8, ff at 1.2), which is where a delay set by resistors and capacitors stops tracking one set by devices.

| point | devices | VDD (V) | temperature (C) | res_scale, cap_scale |
|---|---|---|---|---|
| ssc | ss | 0.665 | -10 | 1.2 |
| ffh | ff | 0.665 | 110 | 1.0 |
| ss_lowrc | ss | 0.665 | 110 | 0.8 |
| ff_highrc | ff | 0.735 | -10 | 1.2 |

## Run

`make crossed` runs every testbench of benches/blocks through tools/blocksim at each point, one ngspice run at a time, into build/crossed/DECK_POINT, and then `tools/crossed_table.py build/crossed build/crossed/table.md` writes the table below from their logs. The table is generated, and its bounds are those written in that script. Every figure is from schematic transistors at wire scale 1. The target is outside CI. With one deck and one point (`make crossed CROSSED_DECKS=DECK CROSSED_POINTS=POINT`) it clears and writes only that run's folder, plus the deck's tt folder where a row needs one, so two such commands can run side by side on different decks.

Some rows are judged otherwise than by one figure of a deck's log:

- capdelay_tb also runs at tt, and its tracking is given both on its own and against the tt run of the same cells. The capture delay was retargeted 4.4 ps later at tt on purpose (capture delay retarget note), so the absolute figure misses its bound at tt as well, and the difference from tt is the figure that shows tracking over the crossings.
- edgecount_tb is judged by `python3 -m measure.counting` on its waves, whose check log the target writes beside the run. The rows are the bursts checked (17) and the failed bursts (0).
- A row with no figure in its log, a run that exits non-zero and a point that was not reached all count as misses.

The table below is from the cells and levels of commit e3b7760. Every testbench ran at every point with the target's own command, four to five runs at a time in build/crossed: first all of them on the cells of commit ecf0a9f, then capdelay_tb (with its tt reference), edgedet_tb, edgepath_tb and edgecount_tb again on those of commit e3b7760 in one command, because edge_det changed between the two commits and nothing else in the cells, levels or block testbenches did. The runs in the table took 5,882 CPU seconds, and every one exited cleanly. The table before this one, on the cells of commit 2a17049, left rxpath_tb out at ffh, ss_lowrc and ff_highrc. It was made before clk_duty and its two stages in every cap_delay came into the level.

## Table

| testbench | figure | bound | ssc | ffh | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|
| capdelay_tb | tracking_ps | -2 to 2 | **4.125** | **3.929** | **-8.575** | **2.325** |
| capdelay_tb | tracking_ps - tracking_ps@tt | -2 to 2 | 1.735 | 1.54 | **-10.96** | -0.0645 |
| capdelay_tb | edge_skew_ps | -2 to 2 | 0.806 | -0.504 | **-4.443** | -0.767 |
| clkpath_tb | phase_error_ps | at most 1.5 | **2.385** | 1.016 | 0.234 | 0.937 |
| clkpath_tb | complement_skew_ps | at most 1 | **1.247** | 0.74 | 0.857 | 0.758 |
| clkpath_tb | divided_spread_ps | at most 2 | **10.64** | **9.127** | **11.85** | **7.27** |
| clkpath_tb | divider_slack_ps | at least 0 | 59.59 | 77.01 | 61.65 | 85.29 |
| clkpath_tb | clk4g_duty_pct | 45 to 55 | 51.62 | 51.06 | 51.53 | 50.86 |
| clkpath_tb | clk2g_duty_pct | 45 to 55 | 50.85 | 50.56 | 50.79 | 50.47 |
| clkpath_tb | clk1g_duty_pct | 45 to 55 | 50.45 | 50.32 | 50.45 | 50.25 |
| edgecount_tb | sweep_bursts | 17 | 17 | 17 | 17 | 17 |
| edgecount_tb | sweep_failures | 0 | 0 | 0 | 0 | 0 |
| edgedet_tb | max_step_ps | at most 4 | 2.888 | 2.483 | 3.317 | 1.975 |
| edgepath_tb | t_edge_rise_ps - t_edge_fall_ps | -2 to 2 | 0.769 | -0.446 | **-3.77** | -0.775 |
| leg_tb | pd_leg_ohm | 216 to 264 | 240.1 | 240.8 | 240.2 | 241.1 |
| leg_tb | pu_leg_ohm | 216 to 264 | 239 | 239.6 | 240 | 239.5 |
| rxpath_tb | bit_errors_k0 | 0 | 0 | 0 | 0 | 0 |
| rxpath_tb | bit_errors_k3 | 0 | 0 | 0 | 0 | 0 |
| rxpath_tb | bit_errors_k6 | 0 | 0 | 0 | 0 | 0 |
| slicer_tb | offset_sigma_mv | at most 15 | 6.968 | 7.86 | 8.077 | 6.071 |
| txpath_tb | bit_errors | 0 | 0 | 0 | 0 | 0 |
| txpath_tb | serial_bit_errors | 0 | 0 | 0 | 0 | 0 |
| vref_tb | settle_lo_27lsb_ns | at most 150 | 117.9 | 70.19 | 79.57 | 77.74 |
| vref_tb | vref_edge_peak_error_mv | at most 5.4 | 3.482 | 3.977 | 2.35 | **6.068** |
| zqcomp_tb | offset_sigma_mv | at most 3 | 2.772 | **3.64** | **3.617** | 2.876 |

Reference runs:

- capdelay_tb at tt: tracking_ps = 2.389

CPU seconds of each run (user and system):

| testbench | ssc | ffh | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| capdelay_tb | 25 | 21 | 21 | 22 |
| clkpath_tb | 44 | 46 | 45 | 49 |
| edgecount_tb | 236 | 238 | 231 | 250 |
| edgedet_tb | 89 | 62 | 69 | 89 |
| edgepath_tb | 75 | 77 | 74 | 77 |
| leg_tb | 28 | 23 | 23 | 36 |
| rxpath_tb | 373 | 375 | 359 | 397 |
| slicer_tb | 51 | 51 | 51 | 53 |
| txpath_tb | 269 | 278 | 271 | 270 |
| vref_tb | 129 | 105 | 104 | 120 |
| zqcomp_tb | 163 | 184 | 154 | 154 |

A bold entry misses its bound. "run failed" means ngspice stopped with an error or a measure failed, and "not run" that the point was not reached in this pass.

## Outcome

Every testbench runs at every point. The legs, the slicers, the counters, the detector trim and the receive and transmit paths meet every row at every point, rxpath_tb now at all four. With clk_duty's two stages in every cap_delay the capture chain stays within 1.74 and 1.54 ps of its tt figure at ssc and ffh, so it misses the absolute bound there only by the 2.39 ps that tt itself carries. The misses come from five causes: the edge amplifier's load resistors at ss_lowrc (rise against fall 3.8 to 4.4 ps, capture delay 11.0 ps off its tt tracking), the phase blender and clk_in_buf at ssc (2.39 and 1.25 ps), the divided clocks' edge spread at every point (7.3 to 11.9 ps against 2 ps), the ZQ comparator's offset when hot (3.62 and 3.64 mV against 3 mV) and the shared ladder's pull on vref_edge at ff_highrc.

The lane at the crossing that the project holds in sign-off (ssc) is not a block testbench and is not in the table. Its read makes no pick within the preamble, as in the CI run of commit ecf0a9f, where the model's detector calibration failed on seven lanes. The capture pulse window note traces that failure and mends it, and the read at ssc then fails on a detector pulse too long for the uneven line (read_prbs_ssc).

## Misses

- Capture delay at ss_lowrc. The chain lands 8.6 ps early on its target, 11.0 ps from its tt figure (+2.4 ps), and the edge path's rise and fall differ by 4.44 ps in capdelay_tb and 3.77 ps in edgepath_tb, against 2 ps. Both come from the edge amplifier's 8 kohm load resistors, which scale with res_scale against a tail current set by devices. Two runs of capdelay_tb at ss devices and 110 C separate the passives (trace runs below, made two passes before this one on the cells of commit 87e7a58, whose edge_amp is the one in the level, with cap_delay before clk_duty's stages and edge_det before its single ph_cal inverter): with the resistors at 0.8 and the capacitors at 1.2, T_EDGE is 89.3 ps with -5.44 ps of skew and the chain tracks at -9.3 ps. With the resistors at 1.2 and the capacitors at 0.8, T_EDGE is 68.6 ps with -0.23 ps of skew and the chain tracks at +6.5 ps. The resistors set the skew and the larger part of the delay (13.3 ps, against 7.4 ps from the capacitors). The chain is devices only and cannot follow a delay set by a resistor. This is the open cap_delay replica, and the amplifier would need a swing that does not move with its load resistors (a bias that sets the tail current from a resistor of the same kind) to remove the skew. Neither is in the files of this change.
- Capture delay at ssc and ffh, met against tt. In the table before this one, without clk_duty's stages, the chain moved 2.28 and 2.13 ps from its tt figure, because its stages and the path it copies scale apart when the temperature moves against the devices. It now moves 1.74 and 1.54 ps.
- Phase spacing and complement skew at ssc. The phase spacing error is 2.39 ps and the complement skew 1.25 ps, against 1.5 and 1 ps, as in the slow-cold note, which traces both to the ratio of PMOS to NMOS strength in the shorted blend inverters and in clk_in_buf's pass gate against its inverter, and records one sizing attempt.
- Divided clock spread at every point. The six edges of clk4g, clk2g and clk1g spread by 7.3 to 11.9 ps against the table's 2 ps. The clock path note gives 7 to 12 ps at the locked corners and puts it on the loads: clk1g carries 6 fins in the slice against 108 on clk4g and 142 on clk2g, all behind the same clk_drv. A copy of clkpath_tb with 102 more fins on clk1g (trace runs below) takes the spread at ss_lowrc from 11.85 to 6.45 ps, so the load difference holds 5.4 ps of it and the rest is mostly clk_drv's rise against its fall. The divided clocks keep their duty within 1.7 percent of 50 and settle with 59.6 ps or more of slack, so the spread costs no settling. Evening the loads is a change to the clock path level, which is outside this change.
- ZQ comparator offset at ffh and ss_lowrc. The offset sigma over the 40 seeds is 3.64 and 3.62 mV, against 3 mV, where ssc and ff_highrc give 2.77 and 2.88 mV and the ZQ note gives 2.98 mV at tt. Both misses are at 0.665 V and 110 C, and the committed deck at the locked ss corner (the same supply and temperature) gives 3.55 mV, so the miss is not one of the crossings. A copy of the deck that keeps only the input pair's draws (the same draws, the others set to zero) gives 2.35 mV at ffh, close to the 2.2 mV that the 256-fin pair's own sigma predicts. The rest, about 2.8 mV by quadrature, comes from the 64-fin cross-coupled pairs and the other devices, whose share grows when hot at low supply. The ZQ searches run once with each zq_swap and cancel the comparator's offset (ZQ note), so the calibrated legs do not carry it, but the comparator misses its own target. zq_comp is outside this change.
- vref_edge at ff_highrc. While vref_hi steps 10 taps and vref_lo 27 taps, vref_edge rises by up to 6.07 mV, against one tap there (5.74 mV), the same figure as in the table before this one on the same ladder and deck. In the earlier pass's waves it was more than one tap off from 12.2 to 22.0 ns and back within 1 mV of its tap by 64.8 ns, before vref_lo itself had settled (77.7 ns). The shared ladder's resistors are 1.2 times their size there while the ff pass devices charge the other outputs' 0.5 pF quickly, so the taps are pulled harder than at any locked corner. A burst read after the settling wait that the logic keeps after every code change does not see it, so the block stays as it is and the figure is listed.

## Bench changes of the pass on commit 2a17049

Both changes are in commit 212920a. The figures are from schematic transistors, `tools/blocksim benches/blocks/DECK.sp CORNER RUNDIR`, wire scale 1.

- clkpath_tb measured the slow edge and swing of v(x1.xcap0.delay7), a node of the first lane's resistor and capacitor chain. The device chain has no such node, so four measures failed and every run exited with errors after printing its figures. The deck now takes the slow edge and swing at net19, the last stacked stage of cap_delay, which falls as its phase rises and drives the output inverter. Its capture delay error was stale as well. The target held T_EDGE as three constants picked by the supply (57.4, 78.3 and 43.3 ps, from the edge path before it was rebuilt), so ssc, ffh and ss_lowrc all took the ss figure, and it placed flop k on the chain of its own phase, where each flop now takes the chain of the next phase. It read -14.9 ps at tt. The deck now prints the capture sample (the phase step to ph k+1 plus that phase's chain, averaged over the eight flops) and leaves the tracking against T_EDGE to capdelay_tb, which carries the edge path. The capture sample agrees with capdelay_tb's capture delay within 0.4 ps at all three corners. sampling_duty_error_pct was not wrong. clk_even and clk_odd are still the mux outputs (sampling clock duty note, Not adopted in the slice), so the deck reads the muxed phases' own duty, 60 to 61 percent at tt.

| figure | tt | ss | ff |
|---|---|---|---|
| capture sample after ph k (ps) | 89.46 | 117.06 | 72.64 |
| capdelay_tb capture delay, for comparison (ps) | 89.4 | 117.4 | 72.7 |
| capture sample spread over the eight flops (ps) | 0.63 | 1.23 | 1.74 |
| chain delay, ph k to capclk k (ps) | 73.83 | 101.43 | 57.01 |
| net19 fall, 80 to 20 percent (ps) | 5.72 | 8.33 | 4.42 |
| net19 swing, of the supply (percent) | 120 | 116 | 123 |
| sampling_duty_error_pct | 10.75 | 23.16 | 8.13 |
| exit status, error lines | 0, none | 0, none | 0, none |
| CPU (s) | 159 | 143 | 166 |

  net19 swings past both rails (0.772 V to -0.069 V at tt) because its input couples through the stack's gate to drain capacitance. The deck before the change took 150 CPU s at tt and printed the same phase, divider, mux and duty figures.

- edgepath_tb found no operating point at ssc and ff_highrc. Both of its supplies now ramp from zero over 50 ps and the run starts from rest (uic), as edgecount_tb, capdelay_tb and zqcomp_tb do. The nodesets on the capture flops' latches went with the operating point. vhalf and the supply powers take the supply at the end of the run, because its first sample is now zero. At tt the rise and fall delays (54.935 and 55.952 ps), both pulse widths (16.898 and 17.192 ps), the six snapshots (11101110) and the aperture table are the same to the last printed digit before and after. The idle power moved from 0.369 to 0.356 uW, the power with en low from 27.19 to 27.24 uW and with en high from 267.24 to 267.25 uW, and the aperture flop's clock to output delay from 52.46 to 52.76 ps, because the flops now come up from rest instead of from the nodeset. CPU 322 s before and 305 s after.
- slicer_tb, from the pass before the one on commit 2a17049. At ff_highrc the nominal slicer's offset measure failed because outp never rose on the offset ramp. Kickback lifts inn to 0.5311 V behind its 1.2 kohm reference there, and the nominal slicer is +2.6 mV off against that, so it flips at 5.15 ns, after the old ramp had stopped at +8 mV (4.957 ns). The ramp now runs on at the same 0.5 mV a clock to +24 mV.

## Trace runs of the passes on commits 87e7a58 and 2a17049

These runs are not in the table. Each was one ngspice run through tools/blocksim at wire scale 1 on schematic transistors, from an altered copy of the deck that was not committed unless stated. The first three were made in the pass on the cells of commit 2a17049. The others were made in the pass before it, on the cells of commit 87e7a58, whose edge_amp, edge_det, cap_delay, clock path, slicer and the decks named are the same as now. The two capdelay_tb copies wrote their own corner lines (ss models, 0.665 V, 110 C) in place of the header.

| run | point | figures | CPU (s) |
|---|---|---|---|
| zqcomp_tb with only the input pair's draws (the same draws, the others at zero) | ffh | offset sigma 2.35 mV, mean 0.07 mV | 571 |
| zqcomp_tb as committed | ss | offset sigma 3.55 mV, mean 0.01 mV | 548 |
| clkpath_tb with a clock_sink of 51 and 51 fins more on clk1g (108 fins, as on clk4g) | ss_lowrc | divided spread 6.45 ps against 11.85 ps, clk1g rise 46.31 ps against 39.97 ps, clk4g and clk2g unchanged | 103 |
| edgepath_tb with both supplies ramped over 50 ps and uic, the change now committed | ssc | rise 66.29 ps, fall 65.52 ps, pulses 20.3 and 20.5 ps | 257 |
| the same | ff_highrc | rise 47.03 ps, fall 47.80 ps, pulses 13.9 and 14.1 ps | 193 |
| capdelay_tb, res_scale 0.8 and cap_scale 1.2 | ss, 110 C | T_EDGE 89.3 ps, skew -5.44 ps, tracking -9.29 ps | 48 |
| capdelay_tb, res_scale 1.2 and cap_scale 0.8 | ss, 110 C | T_EDGE 68.6 ps, skew -0.23 ps, tracking +6.50 ps | 48 |
| slicer_tb before the ramp change | ff_highrc | inn 0.5311 V at the 20th clock, t_flip not found, sigma 6.07 mV | 157 |

With clk1g loaded as clk4g, the three divided clocks' rises lie within 2.6 ps of each other, and the 6.45 ps left is mostly the rise against the fall of each clock behind clk_drv (4.0 ps on clk4g and 3.8 ps on clk2g at ss_lowrc).

The committed edgepath_tb gives the same figures at ssc and ff_highrc in the table's runs as the ramped copy did. At ssc every snapshot of cycles 20 to 25 reads 11111111, so no capture flop catches a detector pulse. The pulses are 20.3 and 20.5 ps wide with the deck's det_code 6, against capture clocks 15.6 ps apart. At ffh and ff_highrc the deck catches each of the two pulses of a cycle once (11101110), and at ss_lowrc as well (10111011, pulses of 21.4 and 22.1 ps). edgepath_tb has no row for its snapshots, so this is not in the table. It has the form of the read at ss in the sign-off run, where nearly every pulse fell between capture samples.
