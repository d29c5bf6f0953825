# Edge line at ss

The pick needs the detector's falls on the preamble to come one UI (62.5 ps) apart, so that a snapshot shows two runs four phases apart. That holds when vref_edge sits at the middle of the preamble as the transistors see it, because there the edge amplifier's rise and fall delays are nearly equal. The lanes take edge_code from edge_trim run on the model's snapshots, so both the trim and the model's edge delays must put the code there.

## Failure

In the sign-off read at ss, edge_code 31 (trained on the model) put vref_edge at 0.492 V while the preamble at the pad swung 0.434 to 0.588 V. The pad crossings came 69.7 and 55.3 ps apart, the amplifier took 36.3 ps after a rising pad and 44.8 ps after a falling one, and the detector's falls came 45 and 79 ps apart (calibration edge note).

## Cause

We traced it with the model's training at ss and with batch copies of the lane's pick deck. The pick deck is `read/ss/pick.sp` of `signoff sim signoff/wakeful_dq.toml read --corner ss -j 1 --out /tmp/ssline/read-ss` on commit 2a17049 (schematic transistors, ss, wire scale 1), run to 3.0 or 3.2 ns with edge_code and det_code forced in the copy and vref_edge, amp_out and det_out saved. Each copy took 150 to 160 CPU s. Three things were found.

### The trim judged each burst with the previous burst's polarity

edge_trim decides from lows_even whether the edge at k is a rising or a falling one. Framing sets lows_even about 13 ns after a burst starts, while the trim takes its snapshots 8 to 10 ns after the start, so every snapshot was judged with the last burst's polarity. A debug copy of model_tb that prints the trim's counts, on the model parameters of that read (old RTL, seed 1), showed the effect on lane 0:

| burst | edge_code | snapshots | lows_even used | burst's own polarity | judged |
|---|---|---|---|---|---|
| 1 | 32 | 10111001 (5 phases from the edge at k) | 0 | 1 | 5 late, code down |
| 2 | 31 | 01110011 (5 phases from the edge at k) | 1 | 1 | 5 early, reversal, stop |

Both bursts show the same skew, a reference under the middle, but the first was judged the wrong way round, and the reversal rule stopped the trim at 31 on every lane. The trim's outcome was one or two codes from the reset code at every corner, whatever the line. The edge trim testbench, with lows_even held at the previous polarity through the snapshots as in the lane, stopped at 30 or 31 for balances at 40, 24 and 46 (Icarus, `build/rtl/edge_trim_tb`).

### The model's edge delays were measured off the line's middle

The characterisation's edge deck held vref_edge at tap 32 (0.5014 V at ss) and built its line from the measured pulse with only 4 UI of toggling ahead of the first measured code. Its line had not settled: the middle fell from 0.534 V in the first segment to 0.5096 V in the last. The reference sat 8 to 25 mV under the middle, and the amplifier's delays took the skew of that overdrive. The model then applied it at every code.

| edge deck, old characterisation | ss | ss, 2x wire |
|---|---|---|
| delay after a rising line (ps) | 77.3 | 92.7 |
| delay after a falling line (ps) | 81.2 | 102.5 |
| detector fall spacing in the last segment (ps) | 54.5 / 70.5 | 47.8 / 77.0 |

### The amplifier's own skew is small

The model's preamble and the transistors' agree, so the line levels are not the cause. The model's settled preamble runs from 0.4337 to 0.5856 V (middle 0.5096 V) at ss, and the pad in the pick deck from 0.4329 to 0.5885 V (middle 0.5107 V). The amplifier offset measured on the slow ramps is -1.1 mV.

The rise and fall difference of the amplifier in the lane comes from the off-centre reference. In the pick deck copies:

| vref_edge less the pad's middle (mV) | pad high time (ps) | amplifier after a rising pad (ps) | after a falling pad (ps) | detector fall spacing (ps) |
|---|---|---|---|---|
| -18.3 (edge_code 31) | 69.6 | 36.3 | 44.7 | 46.4 / 79.0 |
| -1.8 (edge_code 34, tap mux nodes started at the tap) | 62.7 | 38.2 | 40.1 | 61.0 / 64.4 |

The difference falls by 0.39 ps per mV toward the middle, so the amplifier's own skew at ss is about 1.2 ps, with the fall slower. It does not need a new circuit.

### vref_edge starts low in the lane

The lane starts its decks with uic and sets only vref_edge to its tap. Within 0.2 to 0.5 ns vref_edge falls 4 to 5 mV (0.4962 to 0.4920 V at edge_code 31, 0.5118 to 0.5067 V at edge_code 34), and it then recovers at about 0.2 mV per ns, as the tap mux's 14.5 ns time constant allows. Setting the tap mux's internal nodes to the tap as well left 3.2 mV of it, and driving the code bits at their levels from time zero besides left 3.0 mV, so we have not found where the rest of the charge goes. On the chip the reference is settled long before a read, so this is a testbench effect. It accounts for the 1.8 mV under the middle in the second row above and for most of its 1.7 ps of spacing error.

## Fix

- edge_trim counts a burst's snapshots by spacing alone (three or five phases from the edge at k) and turns the counts into late and early rising edges with lows_even at the burst's end, when framing has set it for this burst. The testbench now holds the previous polarity through the snapshots and passes (edge_code 38, 27 and 44 for balances at 40, 24 and 46, within its ±3 codes).
- The edge deck holds vref_edge at the settled preamble's middle from the measured pulse (edge_reference_v in model.params), and times the delays only at crossings where the line's middle over a UI either side lies within 2 mV of it. The settled crossings are 15 to 16 of the deck's 35 line crossings at tt and ss. No deck grew longer.

With both, at ss the model's delays are 78.7 and 79.3 ps (rise less fall -0.6 ps) and the trim stops at edge_code 34 on all eight lanes. At tt they are 57.3 and 57.7 ps, and the trim stops at 33 to 35 (reference 0.5351 V, tap 33.3). With the logic fix alone, on the old ss parameters, the trim stopped at 34 as well and 996 of 1000 model bursts passed their pick (debug copy of model_tb).

## Results

Model bench, `signoff sim signoff/wakeful_dq.toml model --corner C -j 1` on commit d3503fd (figures from the model with parameters measured on schematic transistors). The before columns are the sign-off run of commit d359b39.

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| pick_ok_bursts, of 1000 | 1000 | 1000 | 920 | 1000 | 1000 | 1000 |
| pick offset mean, rms (UI) | | 0.032, 0.101 | | -0.049, 0.106 | | 0.025, 0.099 |
| misframed_lane_bursts, of 8000 | 6 | 3 | 3 | 7 | 26 | 3 |
| margin_mv | 60.5 | 59.4 | 47.9 | 41.8 | 56.8 | 61.3 |
| margin_jitter_mv | -24.3 | -7.1 | -3.9 | -8.0 | -19.3 | -13.5 |
| ber_log10_estimate | -4.9 | -4.7 | -5.8 | -6.0 | -5.9 | -4.9 |
| edge_code, lanes 0 to 7 | | 35, 33, 33, 34, 34, 35, 34, 35 | | 34 on every lane | | 34, 34, 33, 34, 34, 33, 34, 34 |
| det_code (lane 0) | | 9 | | 5 | | 8 |
| edge delay after a rising, falling line (ps) | | 57.3, 57.7 | 77.3, 81.2 | 78.7, 79.3 | | 45.1, 46.5 |
| vref_edge in the edge deck (V) | tap 32 | 0.5351 | tap 32 | 0.5096 | tap 32 | 0.5616 |
| cpu_seconds | | 331 | | 328 | | 313 |

The edge delays before, at ss, come from the parameters of the read at ss on commit 2a17049. The mean pick offset at ss was -0.132 UI in the sign-off run of commit dda7242 (calibration edge note, Pick yield at ss). With even line pulses the two runs of a snapshot end where the pick expects them, and it moved to -0.049 UI.

The seven misframed lane bursts at ss are all on lane 5, with the first low found 4.4 to 9.4 UI late.

On the transistors at ss the read (`signoff sim signoff/wakeful_dq.toml read --corner ss --at wire_scale=1 -j 1`, commit d3503fd, 558 CPU s) trained edge_code 34 and det_code 5 and still made no pick: the snapshots stayed 10111111, because the pulses are 19.3 to 20.5 ps long (calibration edge note). Copies of its pick deck with det_code 7 forced, and the DRAM and aggressor sources delayed to move the arrival against the capture clocks, give two trailing edges three to five phases apart in every snapshot, which the pick takes:

| arrival delay (ps) | detector fall spacing (ps) | low pulses (ps) | snapshots |
|---|---|---|---|
| 0 | 59.1 / 65.9 | 26.0 / 27.5 | 10011001, 10011001 |
| 5.2 | 59.1 / 65.9 | 26.0 / 27.5 | 00111001, 10111001 |
| 10.4 | 59.0 / 66.0 | 26.0 / 27.5 | 00111011, 00111011 |

These copies start as the lane does, so vref_edge sits 4 mV under the pad's middle (0.5068 against 0.5112 V) and the spacing is 3.4 ps off 62.5. With the tap mux's internal nodes started at the tap it sat 2 mV under, and the spacing was 61.0 and 64.4 ps.

The read at tt (`signoff sim signoff/wakeful_dq.toml read --corner tt --at wire_scale=1 -j 1`, schematic transistors with the codes trained on the model, bench code of commit d3503fd, 2156 CPU s) trained edge_code 35 and det_code 9, picked k = 1 and carried 127 of 127 bits without error. The worst pick offset over its eight arrivals was +0.244 UI (+0.269 UI in the sign-off run of commit d359b39), the margin 56.0 mV (59.7 mV) and the margin agreement with the model 4.5% (4.2%).

The read at ff (`signoff sim signoff/wakeful_dq.toml read --corner ff --at wire_scale=1 -j 1`, same bench code, 1870 CPU s) trained edge_code 34 and det_code 8, picked k = 2 and carried 127 of 127 bits. Its worst pick offset over the arrivals grew to +0.250 UI from +0.200 UI in the sign-off run of commit d359b39, still inside 0.3 UI, with a margin of 60.9 mV (55.2 mV) and an agreement of 0.6% (0.7%). We did not trace the later pick.

The read at the project's slow-cold corner (`signoff sim signoff/wakeful_dq_ssc.toml read --corner ssc -j 1`, same bench code, 1638 CPU s) trained edge_code 32 and det_code 9, picked k = 0 and carried 127 of 127 bits, with a worst pick offset of +0.100 UI, a margin of 58.8 mV and a margin agreement of 2.1%.

## Open

- det_code trained on the model is too short at ss (5, 19.3 to 20.5 ps), so the read at ss still makes no pick. That is the calibration edge's timing (calibration edge note).
- The lane's start-up pulls vref_edge 4 to 5 mV low, which the chip's settled reference would not do.
- At ss with doubled wire loads the edge deck's delays are now 98.6 and 99.0 ps (92.7 and 102.5 ps before), but det_code 3 still swallows the pulses after falling edges on the model, so training fails on all eight lanes with edge_code left at 32, and the read makes no pick (snapshots 11111111, `signoff sim signoff/wakeful_dq.toml read --corner ss --at wire_scale=2 -j 1`, same bench code, 504 CPU s).
