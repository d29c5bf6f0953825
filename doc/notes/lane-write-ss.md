# Write lane at the slow corner

The 2:1 stage of the serialiser (ser_final) captures the even and odd streams of the 4:2 stage on the rising edge of ph0o. Both streams change one clk4g delay plus one ser2 clock-to-output delay after a ph0o rising edge, because clk4g is retimed on ph0o. The rest of the 125 ps ph0o period must cover the settling of the ser_final input latches (d0 and d1, transparent while ph0o is low).

## Failure

At ss the write lane lost 59 of 127 bits. The DRAM pad swung fully, and the wrong bits were zeros after a one, sent as ones. We saved the serialiser nodes in a copy of the ss lane deck and compared each stage with the sent stream:

| node | stage | wrong at the best alignment |
|---|---|---|
| q04, q26, q15, q37 | 8:4 on clk2g | 0 of 42 each |
| even, odd | 4:2 on clk4g | 0 of 84 each |
| serial | 2:1 on ph0o and ph4o | 13 of 168 |

The bench's word launch (40 ps after clk2g, about 200 ps ahead of the 8:4 capture) and the 8:4 and 4:2 stages are right, and ser_final is the stage that fails.

## Cause

With the retimed dividers, clk4g rises 41.6 ps and falls 47.6 ps after ph0o at ss, and the 4:2 outputs follow 23 to 37 ps later. Even and odd therefore change 65 to 85 ps after ph0o. Their falling edges are late (74 to 85 ps), because ser2 pulls its mux node up through a 1-fin PMOS leg, and they are also the edges that ser_final latches slowest. Its input latch needed about 40 ps from a falling input to a settled a0 or b1, because its internal node rises through two 1-fin PMOS in series. An input that changed after about 85 ps was not latched before the ph0o edge, so the latch kept the previous one for a whole UI.

The transmit path testbench did not show this because its clock loads put clk4g 38 ps after ph0o and the latest 4:2 edge at 80 ps, and the latch just made it. It still cost the pad eye there (see Results).

## Fix

| cell | devices | fins | effect at ss |
|---|---|---|---|
| ser_final | the four devices of each input C2MOS stage (d0 and d1 latches) | 1 to 2 | the latch settles in about 30 ps |
| ser2 | the eight devices of the two mux legs | 1 to 2 | the 4:2 edges arrive 5 to 10 ps earlier |

- The NMOS of the ser_final input stages were resized with the PMOS, so ph4o (clkb) gains the two fins that ph0o (clk) gains.
- The clock pins grow by two fins on ph0o and on ph4o, four on clk4g and eight on clk2g. The lane benches count them from the netlists.
- No clock edge in the lane at ss moved by more than 0.6 ps.

The sizes were chosen on partial copies of the ss lane deck (3 ns and 7 ns), with the settling margin of the ser_final latches as the figure. The latch PMOS alone at 2 fins left 9 ps in the 3 ns copy, and the ser2 PMOS legs alone 7 ps. The 2-fin input stages with the ser2 PMOS legs left 6.5 ps over the full lane, because the rising 4:2 edge through the 1-fin NMOS leg came 5 ps later with the larger ser_final inputs. The NMOS legs then brought the margin to 16.9 ps. A 3-fin local clock inverter in ser2 gained 2 ps more and was not kept.

## Results

All figures are from schematic transistors in ngspice. Lane figures come from the write lane bench run by sign-off, at wire_scale 1 unless stated, with the CPU seconds that the bench prints. The run folders are under /work/runs/write.

| run | corner | bit errors, of 127 | eye height (mV) | eye width (UI) | energy (pJ/bit) | CPU (s) | folder |
|---|---|---|---|---|---|---|---|
| before the fix | ss | 59 | closed (-277) | 0 | 0.245 | 350 | ss_before |
| ser_final inputs and ser2 PMOS legs only | ss | 0 | 52.7 | 0.17 | 0.282 | 347 | ss_first_try |
| fix | ss | 0 | 52.8 | 0.18 | 0.282 | 319 | ss_fix |
| fix | tt | 0 | 84.0 | 0.50 | 0.328 | 426 | tt_fix |
| fix | ff | 0 | 93.9 | 0.59 | 0.380 | 778 | ff_fix |
| fix, doubled wire loads | ss | 62 | closed (-252) | 0 | 0.161 | 308 | ss_wire2_fix |

The ff run stalled at the 2.5 ps step cap and ran again at 1 ps, and its CPU time covers both. The tt and ff figures match those of the sign-off run before the fix (datasheet, Results) to 0.2 mV and 0.001 pJ/bit. The energy at ss rose from 0.245 pJ/bit because the terminations' share follows the data, and the failing run sent a different pattern.

Serialiser timing in the lane, from copies of the same decks with the internal nodes saved (ph0o rising edge as the reference, every bit of the run):

| figure | ss before | ss fix | tt fix | ff fix |
|---|---|---|---|---|
| clk4g rise / fall after ph0o (ps) | 41.6 / 47.6 | 41.8 / 47.8 | 30.1 / 34.0 | 23.2 / 25.7 |
| 4:2 edges after ph0o, earliest to latest (ps) | 64.8 to 85.0 | 60.5 to 79.5 | 43.3 to 56.1 | 32.8 to 41.9 |
| latch settled ahead of the capturing edge, worst (ps) | missed | 16.9 | 44.2 | 49.5 |

The earliest 4:2 edge, 32.8 ps after the capturing edge at ff, is the hold margin of the ser_final latches.

Transmit path testbench (PRBS7, 64 bits into 40 ohm and 250 fF, codes 24 and 24, CPU of the testbench process):

| run | corner | pad bits | ser_final bits | eye height (mV) | eye width (UI) | energy (pJ/bit) | latency (ps) | CPU (s) | folder |
|---|---|---|---|---|---|---|---|---|---|
| before the fix | ss | 61 of 64 | 64 of 64 | 20 | 0.05 | 0.193 | 567.5 | 527 | txpath_tb_ss_before |
| fix | tt | 64 of 64 | 64 of 64 | 316 | 0.90 | 0.259 | 541.2 | 518 | txpath_tb_tt_fix |
| fix | ss | 64 of 64 | 64 of 64 | 231 | 0.63 | 0.196 | 559.2 | 446 | txpath_tb_ss_fix |
| fix | ff | 64 of 64 | 64 of 64 | 391 | 0.93 | 0.330 | 530.9 | 404 | txpath_tb_ff_fix |

The three pad errors at ss are gone with the tt codes, and the pad eye opened from 20 to 231 mV while the pad duty-cycle distortion stayed at 13.8 ps. The late ser_final latch, not the legs, closed that eye.

## Doubled wire loads

At ss with wire_scale 2 the lane still loses 62 bits (54 in the sign-off run before the fix). Two faults stack there, and neither is mended:

- The clk2g divider output (div2) settles 92.5 and 115.4 ps after ph0o on its two edges, against 74.1 and 90.3 ps at wire_scale 1. The retime flop on the next ph0o edge misses the late one, so clk2g edges come alternately 131 and 368 ps apart, and the 4:2 outputs carry 12 (even) and 15 (odd) wrong bits of 84. The late edge is set by the slave stack and the output inverter of clk_div2, both PMOS-limited.
- With the divider mended, the 4:2 edges still land up to 100 ps after ph0o (clk4g at 49.7 and 57.3 ps), and ser_final misses again.

A trial with 4-fin slave PMOS, a 3-fin q NMOS stack and a 6-fin output PMOS in clk_div2 brought the late div2 edge to 98 ps and the clk2g edges back to 243 to 257 ps apart. The lane then lost 45 bits (292 CPU s, folder ss_wire2_div), all in ser_final, and the trial was not kept.

Fix to make: the 4:2 data must reach ser_final well ahead of its capture edge at every load. The dividers could be retimed on the clk_pair output ahead of its clk_drv, or ser_final clocked from a pair on later phases, with the clk_div2 sizes above for the divider. Either moves clock positions for the receive path as well, so the clock path testbench must be run again at all five corners. The doubled-wire row stays pending.

## Left open

- The clock path testbench's stand-in loads, and the clock pin tables of the clock path and lane CPU notes, still give the serialiser's clock fins as they were before this change.
- The transmit path note still gives about 80 ps of setup at ser_final and the pad errors at ss as a driver effect. Both figures are superseded by the tables above.
- No mismatch was simulated, and ssc and ffh were not run.
