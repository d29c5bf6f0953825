# Block testbenches at the crossed corners

The locked corners move the transistors, the supply, the temperature and the passives together. Two of the four points below move the supply and temperature against the transistors (ssc is ss devices cold, where FinFETs at low supply can be slowest, and ffh is ff devices at low supply and hot, where keepers fight the most leakage). The other two put the passives at the other end from the transistors (ss with resistors and capacitors at 0.8, ff at 1.2), which is where a delay set by resistors and capacitors stops tracking one set by devices.

| point | devices | VDD (V) | temperature (C) | res_scale, cap_scale |
|---|---|---|---|---|
| ssc | ss | 0.665 | -10 | 1.2 |
| ffh | ff | 0.665 | 110 | 1.0 |
| ss_lowrc | ss | 0.665 | 110 | 0.8 |
| ff_highrc | ff | 0.735 | -10 | 1.2 |

## Run

`make crossed` runs every testbench of benches/blocks through tools/blocksim at each point, one ngspice run at a time, into build/crossed/DECK_POINT, and then `tools/crossed_table.py build/crossed build/crossed/table.md` writes the table below from their logs. The table is generated, and its bounds are those written in that script. Every figure is from schematic transistors at wire scale 1. The target is outside CI.

Some rows are judged otherwise than by one figure of a deck's log:

- capdelay_tb also runs at tt, and its tracking is given both on its own and against the tt run of the same cells. The capture delay was retargeted 4.4 ps later at tt on purpose (capture delay retarget note), so the absolute figure misses its bound at tt as well, and the difference from tt is the figure that shows tracking over the crossings.
- edgecount_tb is judged by `python3 -m measure.counting` on its waves, whose check log the target writes beside the run. The rows are the bursts checked (17) and the failed bursts (0). The earlier rows (low count, high parity, held, cleared) belonged to a testbench of the old count gate that no longer prints them.
- A row with no figure in its log, a run that exits non-zero and a point that was not reached all count as misses.

The table below was made on the cells and levels of commit 87e7a58, which this branch has not changed, with the slicer testbench of commit e310f61 (Bench changes). The runs were the target's own commands for one deck and point at a time (`make crossed CROSSED_DECKS=DECK CROSSED_POINTS=POINT` runs the same), in build/crossed of this branch's worktree, with txpath_tb and rxpath_tb first and the decks that missed before next. A whole pass takes more than three CPU hours, and this one was stopped after about 155 CPU minutes, trace runs included, so the entries marked "not run" were not reached. Their figures in the previous table were made on the cells of commit f7f0b4e and do not hold for these cells. The calibration edge (edge_det, edgepath, edgedet_tb, edgepath_tb), the capture chain and the duty of clk_even (clkpath, clk_duty, cap_delay, clkpath_tb, capdelay_tb) and the serialiser (txpath, ser2, ser_final, txpath_tb) are being changed on other branches, so their rows hold for the cells of this commit only.

## Table

| testbench | figure | bound | ssc | ffh | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|
| capdelay_tb | tracking_ps | -2 to 2 | **5.05** | **4.908** | **-6.816** | 1.875 |
| capdelay_tb | tracking_ps - tracking_ps@tt | -2 to 2 | **2.276** | **2.134** | **-9.59** | -0.8995 |
| capdelay_tb | edge_skew_ps | -2 to 2 | 0.767 | -0.333 | **-4.265** | -0.76 |
| clkpath_tb | phase_error_ps | at most 1.5 | run failed | run failed | run failed | run failed |
| clkpath_tb | complement_skew_ps | at most 1 | run failed | run failed | run failed | run failed |
| clkpath_tb | divided_spread_ps | at most 2 | run failed | run failed | run failed | run failed |
| clkpath_tb | divider_slack_ps | at least 0 | run failed | run failed | run failed | run failed |
| clkpath_tb | clk4g_duty_pct | 45 to 55 | run failed | run failed | run failed | run failed |
| clkpath_tb | clk2g_duty_pct | 45 to 55 | run failed | run failed | run failed | run failed |
| clkpath_tb | clk1g_duty_pct | 45 to 55 | run failed | run failed | run failed | run failed |
| edgecount_tb | sweep_bursts | 17 | not run | not run | 17 | not run |
| edgecount_tb | sweep_failures | 0 | not run | not run | 0 | not run |
| edgedet_tb | max_step_ps | at most 4 | 2.812 | not run | not run | not run |
| edgepath_tb | t_edge_rise_ps - t_edge_fall_ps | -2 to 2 | run failed | -0.462 | **-3.793** | run failed |
| leg_tb | pd_leg_ohm | 216 to 264 | not run | not run | not run | not run |
| leg_tb | pu_leg_ohm | 216 to 264 | not run | not run | not run | not run |
| rxpath_tb | bit_errors_k0 | 0 | not run | 0 | 0 | 0 |
| rxpath_tb | bit_errors_k3 | 0 | not run | 0 | 0 | 0 |
| rxpath_tb | bit_errors_k6 | 0 | not run | 0 | 0 | 0 |
| slicer_tb | offset_sigma_mv | at most 15 | not run | not run | not run | 6.071 |
| txpath_tb | bit_errors | 0 | 0 | 0 | 0 | 0 |
| txpath_tb | serial_bit_errors | 0 | 0 | 0 | 0 | 0 |
| vref_tb | settle_lo_27lsb_ns | at most 150 | not run | not run | not run | 77.74 |
| vref_tb | vref_edge_peak_error_mv | at most 5.4 | not run | not run | not run | **6.068** |
| zqcomp_tb | offset_sigma_mv | at most 3 | not run | not run | not run | not run |

Reference runs:

- capdelay_tb at tt: tracking_ps = 2.774

CPU seconds of each run (user and system):

| testbench | ssc | ffh | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| capdelay_tb | 38 | 43 | 52 | 45 |
| clkpath_tb | 118 | 137 | 115 | 145 |
| edgecount_tb | - | - | 706 | - |
| edgedet_tb | 238 | - | - | - |
| edgepath_tb | 59 | 308 | 205 | 48 |
| leg_tb | - | - | - | - |
| rxpath_tb | - | 1096 | 926 | 951 |
| slicer_tb | - | - | - | 176 |
| txpath_tb | 703 | 694 | 686 | 740 |
| vref_tb | - | - | - | 341 |
| zqcomp_tb | - | - | - | - |

A bold entry misses its bound. "run failed" means ngspice stopped with an error or a measure failed, and "not run" that the point was not reached in this pass.

## Outcome

At the crossings the transmit and receive paths carry every bit, and the misses come from four causes: the edge amplifier's load resistors at ss_lowrc (rise against fall 3.8 to 4.3 ps, capture delay 9.6 ps off its tt tracking), the capture chain scaling apart from the path it copies at ssc and ffh (2.1 to 2.3 ps), the phase blender at ssc (2.41 ps) and the shared ladder's pull on vref_edge at ff_highrc (6.07 mV), while edgepath_tb and clkpath_tb fail as benches.

## Earlier misses that pass

- edgecount_tb at ss_lowrc. The high parity miss came from the old count gate, a bare AND of count_en and the amplifier output (edge counters note). With the latched gate every burst of the sweep passes: 7 of 17 bursts count one edge more, the narrowest counter clock pulse is 0.83 UI and the counters settle 222 ps after the fall, against the read at 350 ps.
- slicer_tb at ff_highrc. The nominal offset measure now finds its flip (Bench changes), and the sigma over eight seeds is 6.07 mV.

## Misses

- Capture delay at ss_lowrc. The chain lands 6.8 ps early on its target, 9.6 ps from its tt figure (+2.8 ps), and the edge path's rise and fall differ by 4.27 ps in capdelay_tb and 3.79 ps in edgepath_tb, against 2 ps. Both come from the edge amplifier's 8 kohm load resistors, which scale with res_scale against a tail current set by devices. Two runs of capdelay_tb at ss devices and 110 C separate the passives: with the resistors at 0.8 and the capacitors at 1.2, T_EDGE is 89.3 ps with -5.44 ps of skew and the chain tracks at -9.3 ps. With the resistors at 1.2 and the capacitors at 0.8, T_EDGE is 68.6 ps with -0.23 ps of skew and the chain tracks at +6.5 ps. The resistors set the skew (-0.23 ps at 1.2 against -4.27 ps at 0.8, capacitors at 0.8) and the larger part of the delay (13.3 ps, against 7.4 ps from the capacitors). The chain is devices only and cannot follow a delay set by a resistor. This is the open cap_delay replica, and the amplifier would need a swing that does not move with its load resistors (a bias that sets the tail current from a resistor of the same kind) to remove the skew.
- Capture delay at ssc and ffh. The chain moves 2.28 and 2.13 ps from its tt figure, against 2 ps, because its stages and the path it copies scale apart when the temperature moves against the devices. Against tt, the chain's own delay (the capture delay less the 15.6 ps phase step) grows by 24.5% at ssc while the mux delay plus T_EDGE grows by 20.1%, and by 2.9% at ffh against 0.0%. The capture delay retarget note gives the same tracking (+5.1 and +4.9 ps against +2.8 ps at tt).
- clkpath_tb at every point. The deck prints its figures and then stops on measures of v(x1.xcap0.delay7), a node of the first lane's resistor and capacitor chain that the device chain no longer has, so every run exits with errors and the table reads "run failed". This is a bench fault of clkpath_tb, which is being changed on another branch. The figures that it printed before the errors are below. The phase spacing error (2.41 ps) and the complement skew (1.25 ps) at ssc miss 1.5 ps and 1 ps as in the slow-cold note. The six divided edges spread by 7.3 to 11.9 ps against the table's 2 ps, which the clock path note gives as 7 to 12 ps at the locked corners (clk1g carries 6 fins against 108 and 142 on clk4g and clk2g), so the 2 ps bound predates the retimed dividers and no current note gives one.

| figure | bound | ssc | ffh | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| phase_error_ps | at most 1.5 | 2.407 | 1.019 | 0.234 | 0.938 |
| complement_skew_ps | at most 1 | 1.247 | 0.74 | 0.857 | 0.758 |
| divided_spread_ps | at most 2 | 10.65 | 9.127 | 11.85 | 7.27 |
| divider_slack_ps | at least 0 | 59.59 | 77.01 | 61.65 | 85.29 |
| clk4g_duty_pct | 45 to 55 | 51.62 | 51.06 | 51.53 | 50.86 |
| clk2g_duty_pct | 45 to 55 | 50.85 | 50.56 | 50.79 | 50.47 |
| clk1g_duty_pct | 45 to 55 | 50.45 | 50.32 | 50.45 | 50.25 |

- vref_edge at ff_highrc. While vref_hi steps 10 taps and vref_lo 27 taps, vref_edge rises by up to 6.07 mV at 16.6 ns after the step, against one tap there (5.74 mV). It is more than one tap off from 12.2 to 22.0 ns and back within 1 mV of its tap by 64.8 ns, before vref_lo itself has settled (77.7 ns). The shared ladder's resistors are 1.2 times their size there while the ff pass devices charge the other outputs' 0.5 pF quickly, so the taps are pulled harder than at any locked corner. A burst read after the settling wait that the logic keeps after every code change does not see it, so we leave the block as it is and list the figure.
- edgepath_tb at ssc and ff_highrc (both -10 C). The operating point fails (gmin and source stepping, then "Transient op failed, timestep too small"), so the deck stops. A copy of the deck that ramps both supplies from zero over 50 ps and starts with uic, as edgecount_tb and capdelay_tb already do, runs at both points: rise against fall is +0.77 ps at ssc and -0.78 ps at ff_highrc. The miss is a bench fault of edgepath_tb, which is not changed here because that deck is being changed on another branch.

## Bench changes

- slicer_tb. At ff_highrc the nominal slicer's offset measure failed because outp never rose on the offset ramp. Kickback lifts inn to 0.5311 V behind its 1.2 kohm reference there, and the nominal slicer is +2.6 mV off against that, so it flips at 5.15 ns, after the old ramp had stopped at +8 mV (4.957 ns). The ramp now runs on at the same 0.5 mV a clock to +24 mV, so the flip time and the offset are unchanged wherever the slicer flipped on the old ramp. The eight seeds gave the same sigma (6.07 mV) before and after.
- tools/crossed_table.py and the crossed target, as listed under Run.

## Trace runs

These runs are not in the table. Each was one ngspice run through tools/blocksim at wire scale 1, from an altered copy of the deck that was not committed. The two capdelay_tb copies wrote their own corner lines (ss models, 0.665 V, 110 C) in place of the header.

| run | point | figures | CPU (s) |
|---|---|---|---|
| edgepath_tb with both supplies ramped over 50 ps and uic | ssc | rise 66.29 ps, fall 65.52 ps, pulses 20.3 and 20.5 ps | 257 |
| the same | ff_highrc | rise 47.03 ps, fall 47.80 ps, pulses 13.9 and 14.1 ps | 193 |
| capdelay_tb, res_scale 0.8 and cap_scale 1.2 | ss, 110 C | T_EDGE 89.3 ps, skew -5.44 ps, tracking -9.29 ps | 48 |
| capdelay_tb, res_scale 1.2 and cap_scale 0.8 | ss, 110 C | T_EDGE 68.6 ps, skew -0.23 ps, tracking +6.50 ps | 48 |
| slicer_tb before the ramp change | ff_highrc | inn 0.5311 V at the 20th clock, t_flip not found, sigma 6.07 mV | 157 |

The vref_edge times above come from the waves that vref_tb writes in its own run at ff_highrc.

In the ssc run of the ramped edgepath_tb copy, every snapshot of cycles 20 to 25 read 11111111, so no capture flop caught a detector pulse. The pulses were 20.3 and 20.5 ps wide with the deck's det_code 6, against capture clocks 15.6 ps apart. The same deck caught each of the two pulses of a cycle once at ss_lowrc (10111011, pulses of 21.4 and 22.1 ps) and in the ramped copy at ff_highrc (11101110). edgepath_tb has no row for its snapshots, so this is not in the table. It has the form of the read at ss in the sign-off run, where nearly every pulse fell between capture samples.
