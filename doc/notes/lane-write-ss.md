# Write lane at the slow corner

The 2:1 stage of the serialiser (ser_final) captures the even and odd streams of the 4:2 stage on the rising edge of ph0o (since the fix for doubled wire loads, on a delayed copy of it). Both streams change one clk4g delay plus one ser2 clock-to-output delay after a ph0o rising edge, because clk4g is retimed on ph0o. The rest of the 125 ps ph0o period must cover the settling of the ser_final input latches (d0 and d1, transparent while ph0o is low).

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

### Failure

In the sign-off run the write lane at ss with wire_scale 2 lost 51 of 127 bits. The clk2g divider has since been retimed (clock path note), so clk2g lands one flop delay after ph0o at every corner and load, and the loss is in the serialiser and the driver.

The transmit path testbench shows the same failure at a fraction of the lane's cost. `WIRE_SCALE=2 tools/blocksim benches/blocks/txpath_tb.sp ss` on the cells before this fix gave 7 of 64 bits wrong at the ser_final output and 9 at the pad (623 CPU s). The testbench now times every serialiser latch against the edge that closes it (transmit path note, Results). That run took setup at the latch node, not yet at the latch output.

| figure, ss, wire_scale 2 | value |
|---|---|
| clk4g rise / fall after ph0o | 55.6 / 62.9 ps |
| 4:2 data after ph0o, earliest to latest | 82.3 to 107.1 ps |
| setup of the ser_final input latches | -23.2 ps |
| setup of the ser_final holding latch | -6.8 ps |
| setup of the 4:2 input latches | 37.4 ps |
| setup of the 8:4 input latches | 208.5 ps |

We checked the plain slips first, and none applies:

- No load in the testbench or in the transmit level is written as m on a subcircuit instance. The clock sinks take their fins as parameters.
- The testbench is not lighter than the slice. Its sinks carry the receive path's clock pin fins as the lane counts them from the netlists (45/101 on clk_even and clk_odd, 40/40 on clk4g and clk2g, two real retime_ff on ph0o and six on ph4o), and every clock net carries its wire load, which the write lane leaves out.
- No delay in the transmit path copies another block.

### Cause

The 4:2 data leave one clk4g delay and one ser2 delay after a ph0o edge. Both delays grow with the corner and the wire load, from about 37 ps at ff to 107 ps at ss with doubled loads, while ser_final captured on ph0o itself. The 125 ps window then had to hold that whole spread plus the settling of the input latch, about 40 ps at ss with doubled loads, and at the slow end it did not. The latest 4:2 edge came 18 ps ahead of the capture edge, and the latch was still moving 23 ps after it.

A copy of the lane deck with the serialiser nodes saved showed a second fault once the capture was delayed (first fix below). The lane then lost 9 bits, all zeros after runs of ones. The mux of ser_final switches to a1 on the edge that closes the holding latch, and a1, driven by 1-fin devices through the holding latch, settled only 3 ps ahead of that edge. The serial edges after long runs therefore came up to 18 ps later than those after single bits, and the predriver and pad added to the spread.

### Fix

- ser_final captures on a delayed copy of its clocks. Each of clk and clkb passes four inverters inside the cell (8/5 or 6/7, 1/1, 1/1 and 3/3 fins), and every clocked stack runs on the chain outputs clk_late and clkb_late. The chain is made of the same kind of gates as the launch path, so its delay tracks the corner and the load in the same way, from about 17 ps at ff to 46 ps at ss with doubled loads. It costs hold at the fast end, where the 4:2 data come earliest.
- The first inverter of each chain has the fins that the stacks used to present at the pin, so ph0o and ph4o keep the loads that clk_pair was balanced on, the clock path testbench's sinks for ser_final (8/5 and 6/7) stay exact, and the lanes count the same fins. The rxclk bench and the clock path testbench do not contain the transmit cells, so their decks are unchanged by this fix.
- In ser_final the holding latch and the even latch's output inverter go from 1 to 2 fins, so that a0 and a1 settle well before the mux selects them. The odd latch's output inverter stays at 1 fin, because b1 has half a period and a faster b1 would shorten the hold of the holding latch.
- The ser_final output inverter goes from 3/2 to 4/3 fins, and the predriver is tapered at about 5 per stage (transmit path note, Predriver), which sharpens the edges that carried the pattern-dependent delay.

ser_final grows from 40 to 56 devices.

### Results

Write lane runs, `signoff sim signoff/wakeful_dq.toml write --corner CORNER` with `--at wire_scale=2` where stated, schematic transistors. The CPU column is the bench's own figure.

| cells | corner | wire_scale | bit errors, of 127 | eye height (mV) | eye width (UI) | energy (pJ/bit) | CPU (s) |
|---|---|---|---|---|---|---|---|
| sign-off run of commit dda7242 | ss | 2 | 51 | -200.3 | not given | not given | not given |
| delayed capture only | ss | 2 | 9 | -36.1 | 0 | 0.246 | 355 |
| delayed capture, 2-fin holding latch and a0 | ss | 2 | 3 | 25.7 | 0 | 0.251 | 361 |
| final | ss | 2 | 0 | 54.8 | 0.26 | 0.257 | 375 |
| final | ss | 1 | 0 | 65.2 | 0.36 | 0.251 | 321 |
| final | tt | 1 | 0 | 84.2 | 0.56 | 0.291 | 427 |
| final | tt | 2 | 0 | 79.2 | 0.53 | 0.299 | 397 |

The final ss row at wire_scale 2 was run twice, alone and within `--corner ss`, with the same figures (375 and 317 CPU s). Against the sign-off run of commit dda7242 the write at tt moves from 84.9 to 84.2 mV and from 0.51 to 0.56 UI, and its energy rises from 0.287 to 0.291 pJ/bit, from the larger predriver and the two clock chains. At ss the eye opens from 51.6 mV and 0.16 UI to 65.2 mV and 0.36 UI. The ff lane was not run in these trials. In the sign-off run of commit d359b39 it carried every bit at wire scale 1 and 2 (93.7 and 91.4 mV).

With the delayed capture alone, the lane copy with the serialiser nodes saved gave the ser_final input latches 42.4 ps of setup at the latch node and 33.2 ps of hold, and the holding latch 29.4 ps (376 CPU s). With the 2-fin holding latch and a0, and setup taken at the latch outputs, the same copy gave 22.2 ps for the input latches and 25.6 ps for the holding latch (362 CPU s). The serial edges after long runs still came 8 ps later than after single bits there, and the pad edges spread over 29 ps. With the predriver taper and the larger output inverter the lane carried every bit.

The transmit path note gives the setup and hold of every serialiser stage at each corner and wire load that was run.

## Left open

- The clock path testbench's sinks and the clock pin table of the clock path note match the fins of the cells as the lane counts them. The clock pin table of the lane CPU note was not checked.
- No mismatch was simulated.
