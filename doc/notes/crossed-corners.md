# Block testbenches at the crossed corners

The locked corners move the transistors, the supply, the temperature and the passives together. Two of the four points below move the supply and temperature against the transistors (ssc is ss devices cold, where FinFETs at low supply can be slowest, and ffh is ff devices at low supply and hot, where keepers fight the most leakage), and two put the passives at the other end from the transistors (ss with resistors and capacitors at 0.8, ff at 1.2), which is where a delay set by an RC chain stops tracking one set by devices.

| point | devices | VDD (V) | temperature (C) | res_scale, cap_scale |
|---|---|---|---|---|
| ssc | ss | 0.665 | -10 | 1.2 |
| ffh | ff | 0.665 | 110 | 1.0 |
| ss_lowrc | ss | 0.665 | 110 | 0.8 |
| ff_highrc | ff | 0.735 | -10 | 1.2 |

## Run

`make crossed` runs every testbench of benches/blocks through tools/blocksim at each point, one ngspice run at a time, into build/crossed/DECK_POINT, and then `tools/crossed_table.py build/crossed build/crossed/table.md` writes the table below from their logs. The table is generated, and its bounds are those written in that script: the budgets that the block notes give for each figure. Every figure is from schematic transistors at wire scale 1. The target is outside CI.

The run behind this table used the cells of this branch at commit f7f0b4e. The clock path, cap_delay, count_gate and the ZQ blocks were being changed on other branches at the same time, so the table does not hold for those changes and must be made again once they land.

A whole pass should take about three CPU hours on this host. Most decks take 10 s to 6 CPU minutes a point, but rxpath_tb took 18 CPU minutes at ssc. The pass behind this table ran `make crossed` up to rxpath_tb at ssc, then the same blocksim commands by hand for slicer_tb and vref_tb, and was stopped after about 90 CPU minutes, so txpath_tb at every point and rxpath_tb at ffh, ss_lowrc and ff_highrc are listed as not run. They miss their rows until the target is run again.

## Table

| testbench | figure | bound | ssc | ffh | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|
| capdelay_tb | tracking_ps | -2 to 2 | **21.81** | **7.556** | **-27.33** | **26.86** |
| capdelay_tb | edge_skew_ps | -2 to 2 | 0.617 | -0.586 | **-3.959** | -0.828 |
| clkpath_tb | phase_error_ps | at most 1.5 | **2.392** | 1.016 | 0.239 | 0.935 |
| clkpath_tb | complement_skew_ps | at most 1 | **1.247** | 0.74 | 0.857 | 0.758 |
| clkpath_tb | divided_spread_ps | at most 2 | 1.629 | 1.38 | 1.748 | 1.104 |
| clkpath_tb | divider_slack_ps | at least 0 | 48.62 | 68.97 | 50.19 | 78.61 |
| clkpath_tb | clk4g_duty_pct | 45 to 55 | 52.05 | 51.44 | 52.19 | 51.03 |
| clkpath_tb | clk2g_duty_pct | 45 to 55 | 51.03 | 50.73 | 51.11 | 50.52 |
| clkpath_tb | clk1g_duty_pct | 45 to 55 | 50.52 | 50.37 | 50.56 | 50.26 |
| edgecount_tb | low_count | 5 | 5 | 5 | 5 | 5 |
| edgecount_tb | high_parity | 0 | 0 | 0 | **1** | 0 |
| edgecount_tb | held | 1 | 1 | 1 | 1 | 1 |
| edgecount_tb | cleared | 1 | 1 | 1 | 1 | 1 |
| edgedet_tb | max_step_ps | at most 4 | 2.812 | 2.517 | 3.273 | 1.962 |
| edgepath_tb | t_edge_rise_ps - t_edge_fall_ps | -2 to 2 | run failed | -0.46 | **-3.792** | run failed |
| leg_tb | pd_leg_ohm | 216 to 264 | 240.1 | 240.8 | 240.2 | 241.1 |
| leg_tb | pu_leg_ohm | 216 to 264 | 239 | 239.6 | 240 | 239.5 |
| rxpath_tb | bit_errors_k0 | 0 | 0 | not run | not run | not run |
| rxpath_tb | bit_errors_k3 | 0 | 0 | not run | not run | not run |
| rxpath_tb | bit_errors_k6 | 0 | 0 | not run | not run | not run |
| slicer_tb | offset_sigma_mv | at most 15 | 6.968 | 7.86 | 8.077 | run failed |
| txpath_tb | bit_errors | 0 | not run | not run | not run | not run |
| txpath_tb | serial_bit_errors | 0 | not run | not run | not run | not run |
| vref_tb | settle_lo_27lsb_ns | at most 150 | 117.9 | 70.19 | 79.57 | 77.74 |
| vref_tb | vref_edge_peak_error_mv | at most 5.4 | 3.482 | 3.977 | 2.35 | **6.068** |

A bold entry misses its bound. "run failed" means ngspice stopped with an error, and "not run" that the point was not reached.

## Misses

- cap_delay misses its target at every point: +21.8 ps at ssc, +7.6 ps at ffh, -27.3 ps at ss_lowrc and +26.9 ps at ff_highrc (capdelay_tb). The chain is resistors and capacitors and the path it copies is devices, so it cannot track them where the two move apart; this is the open cap_delay replica.
- The edge path's rise and fall delays differ by 3.96 ps in capdelay_tb and 3.79 ps in edgepath_tb at ss_lowrc, against 2 ps, because the smaller load resistors shrink the CML swing (edge path note).
- The phase spacing error is 2.39 ps and the complement skew 1.25 ps at ssc, against 1.5 ps and 1 ps (clkpath_tb), as in the slow-cold note.
- The arrival counters count one high too many or too few at ss_lowrc (high_parity 1 against 0, edgecount_tb), while the low count is right. The cause has not been traced.
- edgepath_tb does not reach an operating point at ssc or at ff_highrc (both at -10 C): gmin and source stepping fail and ngspice stops with "Transient op failed, timestep too small". The ssc column of the edge path note was taken before the arrival counters joined the edge path level.
- slicer_tb at ff_highrc prints its offsets over eight seeds (sigma 6.07 mV) but its measure of the nominal-device offset fails, because outp does not rise after 1 ns on the bench's input ramp, so the run counts as failed.
- vref_edge moves by 6.07 mV at ff_highrc while the other two muxes step, more than one ladder step there (5.74 mV), so an edge reference can sit a tap off during an h1 search (vref_tb).
