# Receive data path

The read path slices the pad signal with four StrongARM slicers, resolves the one-tap DFE with two loop-unrolled muxes, retimes each half-rate stream into the ph4 domain and deserialises it into eight bits on clk2g. The cells are sa_slicer, dfe_mux and retime_ff, and the level is the rxpath subcircuit.

## Slicer

sa_slicer is a StrongARM comparator with an NMOS input pair and a NAND SR latch.

- The input pair is 64 fins of lvt so that it keeps headroom at a 0.45 V common mode, and the tail is 48 fins.
- The cross-coupled pair is slvt at 16 fins, because rvt regenerated too slowly at 0.665 V.
- Both pair drains and both latch nodes are reset while clk is low, so no decision is carried into the next one.
- The SR latch is built from lvt NANDs of 3 fins. The latch node drives the NMOS next to the rail in each NAND, so its gate load is the same whatever state the latch holds.

The outputs hold through the reset phase. The DFE uses outp only, and outn is left as the latch's own load.

## DFE and retiming

Each half has a hi slicer on vref_hi and a lo slicer on vref_lo. The even dfe_mux takes the odd mux output as prev and the odd mux takes the even output (prev = 1 selects hi). dfe_mux is a NAND-NAND select built from lvt devices, because the slicer, latch and mux must settle within 45 ps at ss.

A mux output holds only about one UI, so it is caught first on the other half's clock (even_bit on clk_odd, odd_bit on clk_even). Each stream then holds for 2 UI and is handed to ph0 or ph4 under rt_sel. dfe_mux cells also serve as the rt_sel data muxes.

| rt_sel | even stream | odd stream |
|---|---|---|
| 0 | ph0, then ph4 | ph4 |
| 1 | ph4, then ph4 | ph0, then ph4 |

Both settings leave the two streams in the ph4 domain with the odd bit one UI after the even bit, so the word order does not depend on rt_sel.

### rt_sel rule

Let θ be the delay from ph0 rising to clk_even rising, taken modulo 125 ps. The caught streams change about 16 ps after their clock (the clock-to-output time of retime_ff at tt). The handover window is centred when rt_sel is set as follows:

- rt_sel = 1 for 15 ps ≤ θ < 78 ps,
- rt_sel = 0 otherwise.

With this rule the data window at the handover flop is at least 31 ps on each side of the clock edge. A k that lands within a few ps of a boundary works with either setting. Here ph0 means the clock at the rxpath ph0 port, which is ph0o of the clock path. ph0o passes clk_pair and a clk_drv and lands 35 ps (tt) to 50 ps (ss) after the blended ph0, and the phase mux and clk_duty add 39 to 51 ps, so θ = k × 15.625 ps + 39 to 51 ps − 35 to 50 ps. At tt that places k = 1 to 4 inside the rt_sel = 1 range, and the map is 0001_1110 (k = 0 in the low bit). The measured windows favour the same map at ss and ff (below). Before clk_duty was wired in, clk_even landed about 15 ps earlier and the map was 0011_1100.

The 15 to 78 ps range assumes the catch flop's 16 ps clock-to-output. At ss the catch flop is slower, so the range moves to smaller θ: θ is 10 ps at k = 2 and 73 ps at k = 6 there, outside and inside the range, yet rt_sel = 1 at k = 2 and rt_sel = 0 at k = 6 still leave about 34 ps against 15 ps for the other setting. The rxclk bench therefore does not apply a fixed range. The flops of both settings clock on ph0o and ph4o whatever rt_sel is, so the bench measures the net window of both at every k and counts the k where the other setting would be wider (`rt_sel_rule_mismatches`).

The map and the latency table below are kept once, in the logic's package `dq_handover` (rtl/dq_handover_pkg.sv). phase_pick, dq_lane, dq_top and frame_align take their defaults from it, the testbenches use it, and the Python benches read it through benches/handover.py, which fails on a garbled table. A move of ph0o in the clock path shows up in `rt_sel_rule_mismatches` before it shows up as errors, and the table follows the measured windows.

### Latency per k

rt_sel also decides on which ph4o edge a bit enters the shift register. With the map above, k = 0 hands over on ph0o one ph4o period earlier than k = 1 to 7, so its bits reach the deserialiser 2 UI sooner than a sampling instant a quarter UI earlier alone would give. The step in latency therefore sits between k = 0 and k = 1. With the map 0011_1100 it sat between k = 1 and k = 2, and with the first map (rt_sel = 1 for k = 0 to 3) between k = 7 and k = 0.

| k | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| rt_sel | 0 | 1 | 1 | 1 | 1 | 0 | 0 | 0 |
| STREAM_LATENCY (quarter UI, less a constant) | 18 | 25 | 24 | 23 | 22 | 21 | 20 | 19 |

A bit sampled on phase k at quarter q of the blended phase grid lands in stream slot (q + STREAM_LATENCY[k] + 2) / 4, rounded down. The benches count q from the blended ph0 rise that launches the first clk2g rise they read, and read rx on each clk2g rise, which returns the word loaded on the rise before. A slot is then stream index slot + 17. The 17 follows from the structure (the ph4o entry, the two clk4g registers and the clk2g load), and the rxclk runs below confirm it at every k.

The model hands over on the characterised ph0o and ph4o positions (`ph0o_position_s`, `ph4o_position_s`, taken against clk2g like the sampling clocks), and shifts on ph4o. Before this it used the blended ph0 and ph4, which put its latency step where the first map had it, so the logic with the map 0011_1100 failed 24 logic bench cases against it.

The rxclk bench and the read lane check every received bit at the stream index that the table gives for its k. Neither searches for a best alignment, so a 2 UI slip of one k counts as errors. Both also print, for the log, the shift that would have cleared most errors (`slip_k*_ui`, `bit_slip_ui`), which is 0 when the table holds.

## Deserialiser

Each stream is shifted once more on ph4 (s0, s1), so two consecutive bits of the stream sit side by side. On every clk4g rising edge four retime_ff take s0 and s1 of both streams into a0 and a1, and four more pass the previous a0 and a1 on to b0 and b1. On every clk2g rising edge eight retime_ff load a and b of both streams into rx0 to rx7. This is the 1:4 per stream of the plan, split 1:2 on clk4g and 2:1 on clk2g.

The ph4 data changes about 20 ps after each ph4 edge, half a ph0 period away from the ph0o edge that clk4g follows, so the clk4g capture sits near the middle of its window. clk4g and clk2g leave retime flops on the same ph0o edge through equal drivers and land within about 2 ps of each other, so the a and b registers hand over to the clk2g flops like a shift register on one clock. The first cut did without clk4g because its dividers rippled and clk4g and clk2g could land up to 35 ps apart.

| output | source | bit on the line |
|---|---|---|
| rx0 | even_b1 | n |
| rx1 | odd_b1 | n + 1 |
| rx2 | even_b0 | n + 2 |
| rx3 | odd_b0 | n + 3 |
| rx4 | even_a1 | n + 4 |
| rx5 | odd_a1 | n + 5 |
| rx6 | even_a0 | n + 6 |
| rx7 | odd_a0 | n + 7 |

rx0 always carries an even bit. The word boundary is fixed by the clk2g phase after reset, and rx_gear does the framing. The deserialiser holds 22 flops on ph4, clk4g and clk2g against 14 in the first cut, and it moves four flop clock pins from ph4 to clk4g.

## Results

Every figure below is from schematic transistors. The slicer figures come from the slicer testbench and were not changed here.

| figure | tt | ss | bench |
|---|---|---|---|
| slicer resolution of 10 mV, clk to outp (ps) | 18.3 | 23.9 | slicer_tb |
| slicer offset, nominal devices (mV) | 0.16 | | slicer_tb |
| slicer offset sigma and mean, 8 seeds (mV) | 6.7, -2.4 | | slicer_tb |
| slicer supply energy (fJ per decision) | 4.8 | | slicer_tb |
| slicer clock pin energy (fJ per decision) | 0.34 | | slicer_tb |

At ff the slicer resolves 10 mV in 14.8 ps. Four slicers at 8 GHz draw about 170 uW at tt (0.011 pJ/bit), well inside their share of the read energy. The DFE loop (clk_even to even_bit) took 32.5 ps at tt and 44.5 ps at ss.

The rxpath testbench (benches/blocks/rxpath_tb.sp) runs three lanes at once, with clk_even at k = 0, 3 and 6 against ph0, clk4g and clk2g together 30 ps after ph0 (the clock path puts them 21 to 38 ps after ph0o), and data with one tap of ISI (60 mV) that only a working DFE can resolve. The rx outputs carry the gate of a 2/2-fin logic input. A window is the time between a data crossing and the capturing clock crossing, the worst over the three lanes where one figure is given. The flop's own setup or hold time is not subtracted.

| figure | tt | ss | ff | ssc |
|---|---|---|---|---|
| bit errors at k = 0, 3, 6 | 0 of 62, 0 of 62, 0 of 62 | 0 of 62, 0 of 62, 0 of 62 | 0 of 62, 0 of 62, 0 of 62 | not run |
| catch window, setup and hold (ps) | 30, 42 | 18, 59 | 37, 33 | not run |
| handover window at k = 0, 3, 6 (ps) | 44/77, 61/62, 75/46 | 37/82, 53/67, 68/52 | 48/74, 64/58, 80/43 | not run |
| ph4 shift window, setup and hold (ps) | 34, 13 | 22, 17 | 41, 9 | not run |
| clk4g capture from ph4, setup and hold (ps) | 64, 44 | 52, 48 | 71, 41 | not run |
| clk2g load from clk4g, setup and hold (ps) | 233, 12 | 226, 17 | 237, 9 | not run |
| rx0 latency at k = 0, 3, 6 (ps) | 1406, 1484, 1437 | 1406, 1484, 1437 | 1406, 1484, 1437 | not run |
| rxpath supply power (uW) | 213 | 193 | 249 | not run |
| power into the clock pins (uW) | 18 | 15 | 22 | not run |

The clk2g hold window is the clock-to-output time of a same-edge transfer from the clk4g registers and is not a retiming margin, like the ph4 shift register's. In the slice clk2g lands within 2 ps of clk4g at every corner (clock path note), which that clock-to-output time covers. The rx0 latency grew by about 265 ps over the first cut because every word now passes the two clk4g registers. The ssc run of this testbench has not been made yet. At ff the clk2g hold window (9 ps) still covers the 1.1 ps by which clk2g can trail clk4g there.

The offset sigma misses the 5 mV design target and meets the specification's 15 mV limit. Eight seeds give the sigma to about 25%.

### Receive path at every k (rxclk)

The rxclk bench runs the clock path and the receive path from schematic transistors with data at each of the eight k in turn, 32 PRBS bits a k, and checks each bit at the latency table's stream index. The handover margin is the smallest window at the flops that rt_sel selects, less the setup and hold time of retime_ff. The bench measures these in its own run by sweeping a data edge in 1 ps steps about a clock edge (12 ps clock edge, 10 ps data edge, both through 100 ohm), rising and falling, and taking the worst of the two. The characterisation's coarser sweep (3 to 6 ps steps) gives 12 ps and 0 ps at tt for the same flop. Runs: `signoff sim signoff/wakeful_dq.toml rxclk --corner tt`, `--corner ss` and `--corner ff`, wire scale 1. The ff run needed a 2 ps step cap.

| figure | tt | ss | ff |
|---|---|---|---|
| bit errors at the table's latency, all k | 0 of 256 | 0 of 256 | 0 of 256 |
| handover margin net of setup and hold, worst k (ps) | 32.2 | 31.5 | 34.2 |
| table's setting at k = 1, 2, 5, 6 (ps) | 32.3, 35.6, 32.2, 35.3 | 31.5, 33.5, 31.5, 33.6 | 34.9, 34.2, 34.9, 34.4 |
| other setting at k = 1, 2, 5, 6 (ps) | 19.9, 16.8, 19.9, 16.9 | 16.7, 15.1, 16.7, 14.9 | 19.2, 20.4, 19.4, 20.0 |
| retime_ff setup, hold (ps) | 5, 1 | 7, 0 | 4, 1 |
| k where the other setting has the wider window | 0 | 0 | 0 |
| θ at k = 0 to 7 (ps) | 113, 4, 20, 35, 51, 67, 83, 98 | 103, 119, 10, 24, 41, 56, 73, 87 | 116, 8, 23, 40, 54, 71, 86, 102 |
| CPU (s) | 797 | 719 | 1091 |

This table was made before clk_duty was wired into the clock path, with the map 0011_1100. The runs on the map 0001_1110 with clk_duty are in the sampling clock duty note (In the level): 0 errors of 256 and no rt_sel_rule_mismatches at tt, ss and ff, with a worst handover margin of 33.6, 25.7 and 31.1 ps, and the same at ff with doubled wire loads (32.5 ps). At ss with doubled wire loads the bench stops, before and after clk_duty, because the caught streams hold still (sampling clock duty note). Doubled wire loads were not run on the earlier table. On the tt data the first map's latency table (one slot a quarter UI, no step between k = 1 and 2) gives 16 and 18 errors of 32 at k = 0 and 1, so the check sees the 2 UI slip.

## Failures met

- The first slicer decided a +7 mV input wrongly after a low decision. The NAND latch had the decision input on the upper stack device, whose gate load depended on the held state, so the slower latch node followed the last decision. The decision input was moved to the device at the rail.
- The slicer took 37 ps at ss to resolve 10 mV, and the second latch edge was the slow one. The cross-coupled pair was changed to slvt and the NANDs to 3 fins of lvt, which gave 24.8 ps.
- With a 40-fin input pair and a 12-fin latch the offset sigma was 8.1 mV over 8 seeds. The pair went to 64 fins and the latch to 16, which gave 6.7 mV.
- With rvt devices in dfe_mux the DFE loop took 50.5 ps at ss against 45 ps. The mux was changed to lvt, which gave 44.5 ps.
- In the slicer bench the 1 kohm reference picks up a few mV of kickback, so the nominal offset is taken against the sampled inn and not against the source value.
- The rxpath bench could not find an operating point with 66 latches in the deck. It now starts with uic and ramps the supplies over 50 ps, and the first 2 ns are not checked.
- A map of rt_sel against k chosen from the handover windows alone (the flop's setup and hold windows measured in the rxclk bench) moved k = 0 and k = 4 to the other setting. The windows grew from 17 to 25 ps or more, but k = 0 then lost 2 of 32 bits at every corner in the rxclk bench, because rt_sel also sets which stream's bit comes first into the ph4 registers. The map went back to the handover rule above (k = 0 to 3 take rt_sel = 1), which carries every k without error.
- With the map 0011_1100, rxclk switched rt_sel together with sel and lost the last bit of the k = 1 segment, because rt_sel changed while that bit was between the catch flop and the handover flop. rt_sel now switches 4 UI into the next segment's toggling lead, which is not checked. In a read, rt_sel is set once at the pick, before the data arrive.
- With the map 0011_1100 the model still handed over on the blended ph0 and ph4, so its latency step stayed between k = 7 and k = 0 and the logic failed 24 logic bench cases. The model now hands over and shifts on the characterised ph0o and ph4o.
- rxclk and the read lane aligned the received bits at their best offset (rxclk at each k on its own), so a 2 UI slip of one k was never counted. Both now check at the table's stream index.
- The first characterisation with ph4o stopped because the first ph4o rise after power-up came 60 ps after ph0o. The half-period delay is now taken from rises after 0.7 ns, as the phase positions are.
- With ph4o in place of the blended ph4 the model's words at tt start one ph4o period later, because ph4o rises 32 ps after clk2g where the blended ph4 rose 3 ps before it. The table at first kept the old constant, and the model bench at tt trained vref 49 mV off and misframed 795 of 8000 lane bursts. The table is now 8 quarter UI longer at every k and the smoke parameters place ph4o 5 ps after clk2g. The model bench at tt (`signoff sim signoff/wakeful_dq.toml model --corner tt`, from the model) then gave 982 of 1000 good picks, 74 misframed and no lost lane bursts of 8000, and a trained vref 4.4 mV off, against 947, 430 and 15 for the code before this change in the same command. One lane's h1 search found no error-free code there (train_fail on one lane, none before), which was not traced further.
