# Real-number model

The model in `model/dq_model.sv` stands in for the analog side of all eight read lanes, their DRAM ends and channels, and the shared ZQ pin, so that the real logic can be trained and exercised in Verilator. It has the mirror ports of dq_top's per-lane and ZQ ports, takes clk1g and clk2g from the testbench, and is event driven: at every clk2g edge it computes the line voltage at the sampling and capture instants of the next clk2g period and hands the logic the deserialised word and the snapshot due at the next edge. Every parameter comes from `benches/characterise.py`, which measures the blocks on schematic transistors at the corner and writes `model.params` into the run folder. Every figure below comes from the model.

A testbench starts a burst with `dram_read(lane_mask, start_ps, seed, data_bits)`, or `dram_read_seeds` when it also chooses the two aggressor seeds. The burst is the 96 UI toggling preamble, starting low, followed by PRBS7 data from the seed.

## Line

The pad voltage of lane l at time t is a sum of measured pulse responses:

v(t) = V_idle + g(R_odt) × Σ_bursts Σ_n [b_n = 0] × (p_v(t − t_a − nT) + p_a(...) + p_b(...))

- p_v is the response at the controller pad to one low bit from the DRAM after a long idle, measured from the bit's launch at the DRAM source, so it holds the flight time and the slow tail. p_a and p_b are the responses on the victim to one low bit on each neighbour, whose bits are PRBS7 from their own seeds.
- The pulses are sampled every 0.25 UI over 44 UI and interpolated linearly. A response is zero outside its window, and the tail at 40 UI is below 0.1 mV.
- g scales the swing when the ODT differs from the one the pulses were measured with. A DRAM pull-down of 40 ohm against an ODT R gives a swing in proportion to R / (R + 40), so g is that ratio against the measured one. R is a pull-up leg at zq_pu_code divided by six, and with odt_en low R is taken as open.

Superposition holds for the DRAM end and the channel, which are linear. The pull-up legs are not, but the pulse sum at tt gives a low level of 0.37 V for a long run of zeros against 0.35 V at DC, so the error stays near 20 mV at the bottom of the swing. Note that the pulse must be measured with all six legs: with the current of fewer legs the line moved 0.71 of the DRAM's swing instead of 0.47, and a preamble sat 85 mV lower.

## Slicers, DFE and retiming

Even bits are sampled at clk_even and odd bits at clk_odd, at the positions measured against clk2g's rising edge for the k that sel holds. The phase mux delay itself hardly moves with k, but clk2g does, because it is timed from ph0 and ph0 and ph4 are later while a mux selects them, so the model keeps both positions for each k instead of the phase positions plus one mux delay. Jitter is added to each instant (see below).

- Each of the four slicers decides sign(v + n − V_th − V_os). V_th is vref_hi = tap(vref_code + h1) or vref_lo = tap(vref_code − h1), from the measured ladder, clamped to the ladder's ends. n is Gaussian input noise and V_os a fixed offset per slicer drawn from the measured mean and sigma.
- The loop-unrolled DFE takes the hi slicer after a 1 and the lo slicer after a 0, from the other half's latest decision.
- A decision takes t_d = t_0 + τ ln(V_0 / |v + n − V_th − V_os|) (t_0 at the largest overdrive V_0), plus the dfe_mux delay.
- Retime window at each k: the decision is caught on the other half's clock, so it is lost when t_d is later than that clock's next edge less the retime flop's setup time. The catch flop's output then changes at that edge plus clock-to-output, and it is lost when the change falls inside the setup and hold window of the ph0 or ph4 edge that rt_sel chooses.
- Each tap mux output settles exponentially, with the measured time constant, after its code changes.

The deserialiser follows the receive path's wiring. An even decision enters the ph4 shift register one ph4 edge after the handover, with its odd partner one UI later. The word that clk2g loads holds the four pairs that entered in the last clk2g period, oldest first, so bit 0 of deser_data is always an even decision and the pair order turns with k.

## Edge path and capture

The line is compared with vref_edge plus the amplifier offset. Each crossing starts a low pulse at det_out after the measured rise or fall delay, and the pulse lasts the measured width at det_code for that kind of edge. The widths after rising and falling edges are kept apart, because the first edge path's detector at ss swallows every other edge into one 80 ps pulse a period, and a crossing whose pulse is swallowed has a width of zero. Each capture flop samples det_out at its capclk edge plus the flop's own sampling point, and the snapshot due at a clk2g edge holds every flop's last sample before it. A falling and a rising det_out are each caught at their own switching point, the middle of that data polarity's window in the flop sweep. The sweep's 3 ps steps only bound those points, so the model draws no random bit inside the window and leaves the scatter to the jitter. A swallowed pulse has no edges and is never caught. With edge_en and det_cal low the snapshot is all ones.

In calibration (det_cal high) ph_cal is clk_even, a 125 ps clock, so the detector output falls the measured calibration delay after every edge of clk_even at k, and stays low for the measured calibration pulse at det_code. ph_cal and the capture clocks come from the same phases, so the calibration edges carry the capture instants' sinusoidal wander and only the random jitter lies between them. The detector's pulse folds against that clock, to min(w, 125 ps − w), and the measured calibration pulse holds the fold.

The arrival counters count crossings of the same threshold while count_en is high. A falling crossing is counted when it reaches its counter clock (the measured count delay after the crossing) after the gate's opening and no later than its closing, and a rising one likewise. Like every logic input, count_en is read at each clk2g edge for the period that follows, so the gate opens the measured gate delay after the first edge that reads it high and shuts that delay after the end of the last such period, with the clock's jitter at each end. Opening on the line above the threshold adds one rising count, as the gate does on the idle line. count_low carries the falling count modulo 8 and count_high the rising one modulo 2, and count_rst_n low clears both. Each clk2g period is scanned on a fixed 15.6 ps grid, so that a crossing at the boundary of two periods has the same interpolated time in both scans.

## Legs, ZQ and ladder

- The pull-down and pull-up legs have their measured DC resistance at each of the 64 codes, with the pad at VDDQ/2.
- The ZQ pin sits at VDDQ × R_pd / (R_pd + 240) with the bench's 240 ohm to VDDQ, or at VDDQ with the reference open. With zq_select high the compared node is a replica pull-up against a replica pull-down at zq_pd_code.
- zq_comp is clocked on clk1g and compares the node with the ladder's mid tap. Its offset is drawn once and changes sign with zq_swap, because swap2 exchanges both the inputs and the outputs.

## Jitter and noise

These are assumed, not simulated, because ngspice's devices are silent in transient and the bench clock is ideal:

| item | value |
|---|---|
| random jitter | 1.5 ps rms, Gaussian, fixed seed, on every sampling and capture instant |
| sinusoidal jitter | 5 ps peak at 37 MHz, on every sampling and capture instant |
| slicer input noise | 1 mV rms, Gaussian |
| zq_comp offset | 3 mV sigma, the comparator's design target (zq_comp is not drawn yet) |

The 37 MHz period (27 ns) is about twice a burst's length, so the pick (the first 6 ns) and the data see different phases of it. Bursts come 41 to 57 clk1g cycles apart, which is not a multiple of the period, so each burst starts at an unrelated phase.

The error rate is an estimate. For every checked bit it takes the margin at the sampling instant with the sinusoidal jitter and the slicer offset, and a Gaussian of sigma sqrt(σ_n² + (dv/dt × σ_rj)²) for noise and random jitter, and it averages the tail probabilities over the bits.

## Parameters

| parameter | meaning | measured by |
|---|---|---|
| pulse_victim, pulse_neighbour_a, pulse_neighbour_b, line_idle_v | pulse responses at the pad | `pulses`: channel, DRAM end and aggressors of the bench stimulus, six pull-up legs on at the code nearest 240 ohm, six pull-down legs off, dq_pad, four slicer inputs and the edge amplifier as loads, from the operating point. The six legs of each kind and the four slicers are each one parallel copy of the cell (m on every element), because each group shares its inputs and the slicers' outputs are open. The victim is measured over 44 UI and each neighbour over 20 UI, zero beyond |
| pd_leg_ohm, pu_leg_ohm | leg resistance at each code | `legs`: one leg of each kind, pad held at VDDQ/2, codes stepped every 300 ps |
| ladder_tap_v, ladder_mid_v, tap_tau_s | taps, mid tap and tap mux settling | `ladder`: vref_ladder and one tap_mux, operating point, then a code step of four taps |
| phase_position_s, capture_clock_s | clock edges against clk2g | `clocks`: the clock path for 1.65 ns, solved with KLU, with the receive and transmit paths at rest on its outputs and stand-in loads for the edge path and the logic, trapezoidal integration as in the lane, the first edges after 0.7 ns against the median position of clk2g's divided edges after the first one, plus the capture flop's sampling point |
| clk_even_position_s, clk_odd_position_s | sampling clocks against clk2g at each k | `clocks`: sel steps from k 0 to 7 every 140.6 ps from 595 ps, while neither mux's two inputs differ. Each output rise is taken against the ph0o rise under the same k plus ph0o's delay to the settled clk2g edges |
| slicer_delay_s, slicer_tau_s, slicer_overdrive_v, dfe_mux_delay_s | decision delay | `slicer_timing`: sa_slicer into a dfe_mux, overdrives from 100 mV to 1 mV with alternating sign |
| slicer_offset_mean_v, slicer_offset_sigma_v | slicer offset | `slicer_seeds_coarse`, `slicer_seeds_fine`: the slicer bench's mismatch draw at seeds 1 to 6, all six in each run, swept over ±30 mV in 10 mV steps and then over ±12 mV in 3 mV steps about each seed's first estimate |
| retime_setup_s, retime_hold_s, retime_clkq_s, capture_aperture_s | flop windows | `flops`: retime_ff and capture_ff with rising and falling data at nine offsets from one clock edge. The capture instant is the middle of the capture flop's two windows |
| capture_pulse_width_s, capture_pulse_start_s, capture_pulse_end_s, capture_pulse_narrowest_s | capture flop on pulses | `flops`: low pulses of 12 to 40 ps into capture_ff at starts 1.5 ps apart, each width on its own clock loaded like the step sweep's. For each width the latest start and earliest end of a caught pulse against the capture instant, and the narrowest width caught (capture pulse window note) |
| cal_delay_s, cal_pulse_s | calibration path | `edge_cal`: the calibration clock on ph_cal for 1.5 periods at each det_code, the first UI after each step left out |
| edge_offset_v, edge_delay_rise_s, edge_delay_fall_s, edge_pulse_rise_s, edge_pulse_fall_s | edge path | `edge`: vref_edge at the middle of the settled preamble from the measured pulse (edge_reference_v), slow ramps of ±80 mV for the offset, then a preamble built from the measured pulse, 6 UI at each det_code from two below to two above the code where the calibration stops (the first whose calibration pulse covers 1.5 phase spacings). Every detector pulse is traced through the amplifier's output to the input edge that caused it. The delays come only from crossings where the line's middle over a UI either side is within 2 mV of the settled one. At the other codes the width is the nearest measured one moved by the change of the calibration pulse |
| count_delay_rise_s, count_delay_fall_s, count_gate_delay_s | arrival counters | `edge`: the same deck with count_en high over the whole line, from the line's crossings of the measured threshold to the rising low_clk and high_clk, and from count_en to high_clk at the opening and closing on the idle line (their mean) |

`characterise_cpu.txt` in the run folder lists the CPU seconds of each deck.

## Bench

`benches/model_bench.py` is the command bench `model`. It characterises the corner, runs dq_top with the model in Verilator, trains, reads 1000 bursts whose arrival is drawn uniformly over a clk1g period, and runs the matched pass on the last burst's arrival, k, codes and seeds. The read lane calls its `characterise(corner)`, `train(corner, params)` and `matched_margin(corner, params, arrival_s, k, codes, data_seed, aggressor_seeds)`, and the write lane its `leg_codes(corner)`.

The read lane takes every code from `train` at its own corner and wire load: pd_code and pu_code for the legs, det_code, edge_code, vref_code and the signed h1_code (vref_hi and vref_lo are vref_code plus and minus h1, held inside the ladder). The read lane prints the codes, and after its run it calls `matched_margin` with its own arrival after clk2g, its picked k, the same codes and the same data and neighbour seeds, and prints model_margin_mv and margin_agreement_pct, the difference from its own margin in percent of it.

Every bench point characterises what it needs in its own run folder and reads nothing from another bench's folder. The model bench and the read lane run the whole characterisation. The write lane needs only the leg codes, so it runs the leg and ladder decks alone (`characterise_zq`, which writes zq.params) and then zq_cal against the model's ZQ comparator (`leg_codes`, model/zq_tb.sv with `+zq_only`, in which the model loads only vddq, the legs, the ladder and the comparator offset). The comparator draws the same offset as in the whole model, so the codes equal those that dq_top trains to at the same seed.

The Verilator builds (model_tb, matched_tb, pick_tb, zq_tb and the logic bench's logic_model_tb) are made by `make logic-binaries` into build/model, and the Icarus benches of the logic into build/rtl; `make test`, and so `make check`, builds them before sign-off, and make rebuilds one when a source changes. A bench runs them from those paths and fails when one is missing or older than one of its sources.

A burst's pick passes when edge_en falls inside its preamble with sel one-hot and k within 0.3 UI of the eye centre, where the eye centre is the middle of the victim pulse above half its peak. It lies within 2 ps of the centre of a DFE eye scan of the preamble and PRBS at tt. A burst counts in `pick_ok_bursts` when all eight lanes pass, and every missed lane is listed with its arrival in `pick_misses.txt` and on stderr. Because a k beyond 0.3 UI is a miss here, the yield is never overstated by a pick that completes off centre.

| figure | meaning |
|---|---|
| bursts, pick_ok_bursts | bursts read and bursts whose pick passed on every lane |
| margin_mv | matched pass: worst vertical margin of lane 0 over the first 127 data bits, no jitter, noise or offset |
| margin_jitter_mv | worst vertical margin over every lane and burst whose pick passed, with jitter |
| ber_log10_estimate | log10 of the estimated error rate, an estimate with the assumed noise and jitter |
| k, det_code, edge_code, vref_code, h1_code | lane 0 after the last burst |
| vref_offset_mv | trained vref less the middle of the slicers' DFE eye, matched pass |
| pd_code, pu_code | ZQ codes |
| cpu_seconds | the bench's own and its children's CPU time |

The bench also prints the counts below. Every missed pick, misframed lane burst and lost lane burst is listed with its arrival in `misses.txt` in the run folder, and the first twenty on stderr. The bench exits non-zero only when a simulation, a build or the parsing of a result fails, so a run that misses is still measured.

| count | meaning |
|---|---|
| ready, zq_fail | training finished, ZQ flag |
| det_fail_lanes, train_fail_lanes | lanes with a flag set after training |
| code_errors | trained codes at the end of their range |
| misframed_lane_bursts, lost_lane_bursts | lane bursts whose data start on the wrong bit, or that were not found |
| bit_errors, bits_checked | PRBS errors in the framed lane bursts |
| unknown_cycles, model_x_inputs | unknown logic outputs, meaningful only in Icarus because Verilator is two-state |
| listed_misses | lines in misses.txt |

## Characterisation cost

Every read point and every model point runs the whole characterisation in its own folder, so its cost is paid ten times in a CI run (seven read points and three model points). The decks now take about 240 CPU seconds at tt, of which the edge and calibration decks take about 105. The clock run is the largest of the rest. It holds the clock path and the receive and transmit paths at rest (1840 transistors), its 1.65 ns run is held to 887 time points by the 2 ps step cap, and ngspice spends almost nine tenths of it evaluating the devices, at about 4.4 Newton iterations a point.

CPU seconds of each deck in model bench runs (`signoff sim signoff/wakeful_dq.toml model --corner C`, wire scale 1, schematic transistors), before the cuts below on commit 87e7a58 and after them. The host was shared with other runs, so a deck's time moves by about 10% from run to run.

| deck | tt before | tt after | ss after | ff before | ff after |
|---|---|---|---|---|---|
| legs | 3.8 | 4.1 | 3.3 | 5.8 | 4.7 |
| ladder | 5.3 | 4.0 | 3.2 | 5.0 | 5.0 |
| clocks | 95.8 | 82.8 | 68.8 | 103.9 | 102.3 |
| pulses | 42.8 | 9.4 | 10.9 | 52.4 | 11.3 |
| slicer_timing | 3.2 | 3.1 | 3.6 | 3.5 | 3.4 |
| slicer seeds (six runs before, two after) | 21.9 | 15.0 | 19.9 | 22.8 | 20.6 |
| flops | 15.4 | 14.6 | 14.9 | 14.3 | 14.6 |
| edge_cal | 41.9 | 41.4 | 39.6 | 42.4 | 43.1 |
| edge | 58.9 | 65.8 | 57.3 | 64.8 | 65.2 |
| total | 289.0 | 240.2 | 221.5 | 314.9 | 270.2 |

The edge and calibration decks were not changed here.

### Cuts kept

- Pulse deck. The six pull-up legs, the six pull-down legs and the four slicers on the pad were separate instances (346 transistors). Each group is now one parallel copy of its cell with m on every element, as the lanes merge their legs (Lane CPU note, Cuts that were kept), which leaves 89 transistors. ngspice does not pass m on a subcircuit line to the OSDI transistors, so the copy carries m on each element instead. The four slicers can be merged because they share every input and leave their outputs open.
- Clock run. It is now solved with KLU, which cut the factorisation and left the time points, iterations and every edge time unchanged (83.8 against 95.8 CPU s for the same deck at tt).
- Slicer seeds. The six seeds run in one deck, each slicer with its own clock and input sources behind their own resistances and its own load, so that every seed sees the circuit of its own deck. A first run sweeps ±30 mV in 10 mV steps and places each threshold within about 5 mV. A second run sweeps ±12 mV in 3 mV steps about that estimate, rounded to the full sweep's grid, up and back down between the steps. Levels further from the threshold decide the same way in a full sweep and are left out. The slicer bench uses the same two runs (±40 mV in 8 mV steps, then ±10 mV in 2 mV steps, eight seeds a run).

Putting several seeds in one run does not save time by itself. Eight seeds in one deck took 53.3 CPU s against about 54 s in eight decks, because the runs keep the same time points under the 1 ps step and every device is evaluated at each of them. The saving comes from the shorter second sweep.

### Parameters before and after at tt

Largest change of each group of parameters between the two model.params files at tt, as `python3 benches/characterise.py compare BEFORE AFTER` prints it (it fails when the files hold different parameters or a parameter that no group compares):

| group | largest change |
|---|---|
| leg resistances, ladder taps and mid, tap settling | none |
| phase, capture and sampling clock positions, ph0o, ph4o | 1e-6 ps |
| victim and neighbour pulses, idle line | 0.009 mV (a neighbour sample) |
| slicer delay, time constant, dfe_mux delay | none |
| slicer offset mean and sigma | 3e-8 mV |
| retime and capture flop windows, clock to output | none |
| edge delays, pulse widths, calibration, counters, amplifier offset | none |

At ff the old pulse deck could not find its operating point and ran from zero with the first bit at 2.5 ns. The merged deck finds it and runs from rest, so the ff victim pulse moved by up to 0.11 mV and the neighbours by 0.013 mV. That is within the 0.5 mV that the deck allows the idle line to drift before the first bit. The edge deck builds its line from the victim pulse, so the edge delays and counter delays moved by up to 0.05 ps and the detector pulse widths by up to 0.17 ps. The other ff parameters moved by 1e-6 ps or less.

### Model bench before and after

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pick_ok_bursts, of 1000 | 1000 | 1000 | 925 | 925 | 1000 | 1000 |
| misframed_lane_bursts, of 8000 | 4 | 4 | 6 | 6 | 7 | 11 |
| margin_mv | 51.34 | 51.33 | 42.9 | 42.86 | 53.58 | 58.74 |
| margin_jitter_mv | -12.08 | -12.07 | -7.0 | -7.02 | -12.99 | -4.16 |
| ber_log10_estimate | -4.85 | -4.85 | -5.6 | -5.60 | -5.52 | -5.89 |
| k (lane 0, last burst) | 0 | 0 |  | 3 | 2 | 7 |
| vref_offset_mv | 0.59 | 0.60 | -7.0 | -7.01 | -4.61 | -3.88 |
| cpu_seconds | 347 | 296 | 351 | 282 | 383 | 323 |

The ss before column is the sign-off run of commit dda7242, whose benches are those of commit 87e7a58, to the precision of the project's results table, which does not give k. The other before columns are runs of commit 87e7a58. Of the model bench's CPU seconds about 60 go to the 1000 bursts in Verilator and the matched pass, and the rest to the characterisation.

At tt and ss the figures stayed within 0.01 mV. At ff they moved with the ff pulses: the trained codes are the same, but training took 8070 clk1g cycles instead of 8415, so every burst met the sinusoidal jitter and the random draws at another phase, and the last burst, which the matched pass copies, arrived 30 ps later in its clk2g period and picked k 7. The same ff parameters at other arrival seeds of model_tb (`+seed`) give the spread of those figures:

| model_tb seed | ff before: misframed, margin, with jitter, log10 BER | ff after: misframed, margin, with jitter, log10 BER |
|---|---|---|
| 1 (the bench's) | 7, 53.58, -12.99, -5.52 | 11, 58.74, -4.16, -5.89 |
| 2 | 20, 62.87, -6.20, -6.30 | 11, 62.78, -3.93, -6.20 |
| 3 | 3, 30.68, -11.85, -5.03 | 2, 36.28, -7.62, -4.88 |

Every pick passed at every seed. The ff changes lie inside the spread that the arrival seed alone gives.

### Slicer bench before and after

| corner | offset sigma, before and after (mV) | offset mean, before and after (mV) | cpu_seconds, before and after |
|---|---|---|---|
| tt | 7.3868, 7.3868 | 2.225, 2.225 | 277, 173 |
| ss | 8.61, 8.6054 | 2.95, 2.9501 | not run, 181 |
| ff | 6.89, 6.8872 | 2.05, 2.0500 | not run, 182 |

Both tt runs were made here (`signoff sim signoff/wakeful_dq.toml slicer --corner tt`), and at tt every one of the 40 seeds gave the same offset and the same rising and falling levels (offsets.txt of both runs). The slicer bench was not run at ss and ff before the change. Those before figures are the sign-off figures of the note Slicer mismatch bench (Results), and the extreme offsets after the change (-17.5 and +21.5 mV at ss, -14.5 and +15.5 mV at ff) are the ones it gives.

### Tried and not kept

- The clock run at a 2.5 ps step cap took 15% less and moved the positions by up to 0.31 ps (capture clocks 0.31, sampling clocks 0.30, ph4o 0.18 ps).
- The clock run one clock period shorter, with reset released and sel stepped one period earlier. The dividers started from the same ph0o edge as before, so clk2g did not move and each k fell under other clk2g edges. The sampling clock positions moved by up to 0.30 ps, and clk_even at k 3, which sits 0.045 ps after the wrap of its period at tt, wrapped to 124.95 ps.
- `reltol=2e-3`, or `abstol=1e-9` with `vntol=1e-5`, in the clock run. The 2 ps cap holds the time points, and the iterations fell by 3% or less.
- KLU in the pulse deck took as long as the sparse solver.
- The slicer sweep at a 2 ps step cap halved its time, but moved seed 1's offset from 6.5 to 8.5 mV at tt. At 3 ps and above ngspice stopped with a time step too small. The sweeps keep the 1 ps step.
- The leg deck with each code held 150 ps instead of 300 ps moved a pull-up leg by 1.5 ohm.
- The flop deck at a 2 ps step cap gave the same windows, moved the retime clock to output by 0.006 ps and saved about 1.6 s.

### Remaining cost

The model bench runs its 1000 bursts in about 58 CPU seconds of Verilator. After the cuts the characterisation at tt is about 240 CPU seconds, still four times the plan's minute. The clock run (83 s) can only get shorter with a coarser step, and the edge and calibration decks (about 105 s) were not part of this change.

Earlier cuts of the characterisation:

- Edge path. The first deck ran sixteen codes of preamble in 5 UI steps and the calibration clock for two periods at each code, 303 to 311 CPU seconds. Its line source had a point every picosecond, and ngspice shortens its step at every source point, so it stepped at 0.6 ps through the preamble. The line is now reduced to the points that keep straight segments within 0.5 mV, the calibration runs in its own deck at every code for 1.5 periods, and the line deck covers only five codes around the calibration's stopping code, 6 UI each. Against the full deck on the same netlists, the edge delays moved by 0.5 ps or less, the calibration pulses by 0.4 ps or less and the calibration delay not at all. The low times at the measured codes moved by up to 0.6 ps after a rising line and up to 1.7 ps after a falling one, which is within the scatter of the full deck's own one or two samples a code.
- Pulses. The neighbours' pulses are below 0.2 mV after 16 UI, so each is measured over 20 UI instead of 44 and launched closer. The victim did not move and the neighbours moved by 0.05 mV or less. A maximum step of 5 ps instead of 2 ps moved the victim by 11 mV, so the 2 ps step stays.
- Clocks. The run once ended at 1.2 ns. It now carries the real receive and transmit paths instead of their stand-ins (note Lanes on the codes of the trained logic, The model reads low), and steps sel through every k over 1.65 ns with the trapezoidal rule.

## Results

Every figure here is from the model, with parameters that `benches/characterise.py` measured on schematic transistors at the corner with the trimmed edge path, in the bench model (`signoff sim signoff/wakeful_dq.toml model --corner C`).

| figure | tt | ss | ff |
|---|---|---|---|
| bursts | 1000 | 1000 | 1000 |
| pick_ok_bursts | 978 | 990 | 863 |
| pick offset mean, rms (UI, late positive) | 0.059, 0.114 | 0.067, 0.117 | 0.161, 0.187 |
| margin_mv (matched pass) | 60.0 | 33.1 | 17.3 |
| margin_jitter_mv | -24.4 | -14.8 | -63.0 |
| ber_log10_estimate | -4.0 | -4.6 | -2.2 |
| k, det_code, edge_code, vref_code, h1_code (lane 0) | 2, 7, 31, 32, 3 | 1, 6, 31, 33, 5 | 2, 10, 33, 31, 8 |
| vref_offset_mv | -4.9 | -2.5 | -10.4 |
| pd_code, pu_code | 24, 23 | 47, 50 | 8, 6 |
| det_fail_lanes, train_fail_lanes | 0, 0 | 0, 0 | 0, 2 |
| misframed_lane_bursts (of 8000) | 1332 | 1416 | 1008 |
| bit_errors, bits_checked | 112, 746,820 | 23, 737,410 | 10,151, 783,100 |
| cpu_seconds | 309 | 292 | 350 |

The runs are in build/signoff/model_tt4, model_ss4 and model_ff3, and every miss is listed with its arrival in their misses.txt.

- The misses at tt and ss are picks that land just past 0.3 UI. At tt, 20 of the 23 lane misses are on lane 1, whose detector calibration stopped at code 9 while the other lanes stopped at 6 to 8. At ss, 6 lane misses are past 0.3 UI and 7 picked after the preamble.
- At ff, 645 of the 647 lane misses are picks past 0.3 UI, and the picks are 0.161 UI late on average. The cause is cap_delay, the resistor and capacitor chain that delays the capture clocks. From tt to ff its delay falls by 22.9 ps (93.7 to 70.8 ps), while the mux delay and the edge path's delay together fall by 16.8 ps, so at ff the capture samples come 6.1 ps earlier against the detector's pulses and the pick lands about 0.1 UI later. We replayed the capture and the decode on the measured parameters in a short script that is not kept in the project (no jitter, 64 arrivals over 2 UI). It gives picks 0.027 UI late at tt, 0.039 at ss and 0.149 at ff. Putting the tt clock path into the ff parameters moves the ff picks to 0.125 UI early, and the tt edge delays to 0.332 UI late, while the tt line, pulse widths or capture shifts move them by 0.02 UI or less. The note Like-for-like capture delay describes a replica that would track.
- The calibration edge should land half a phase (7.8 ps) before a capture sample. From the measured calibration delay, mux delay and capture clocks it lands 0.0 to 0.6 ps before one at tt, 6.2 to 8.0 ps at ss and 4.9 to 6.4 ps at ff. At tt a capture sample therefore sits on the leading edge of every calibration pulse, the count of a run is one or two at random, and the calibration stops anywhere from code 6 to 9 (17 to 23 ps) instead of at 23.4 ps plus at most one step. This is the calibration path of edge_det, which misses the amplifier's CML stage and converter, as the note Edge path (Calibration) describes.
- The trained vref lies within 5 mV of the slicers' eye centre at tt and ss and 10 mV at ff (vref_offset_mv, matched pass of lane 0). h1 trains to 3 to 7 taps at tt, against 11 before the search took a failing code again (see Failures met).
- Between 13 and 18% of the lane bursts are misframed at every corner with the first-low framing the table above was run with. The arrival counters cut this to 40 (tt), 143 (ss) and 11 (ff) of 8000 (bench model, logic's note). Between 56% (tt) and 88% (ff) of them had their first low 1.25 UI or more after the first preamble bit (first_low_ui in misses.txt). This is the framing limit described in the logic's note. With the register's single bit offset framing every burst instead of one for each move, 3445 of 8000 lane bursts were misframed at tt (a model_tb run on the same parameters, in which four lanes also failed training).
- The trained ZQ codes sit within one code of the leg closest to 240 ohm.

Characterised parameters:

| parameter | tt | ss | ff |
|---|---|---|---|
| victim pulse peak (mV), at UI after launch | -198, 5.5 | -186, 5.5 | -209, 5.5 |
| neighbour pulses (mV) | -4.2 to 2.2 | -4.0 to 2.1 | -4.5 to 2.4 |
| mux delay (ps) | 23.5 | 29.1 | 18.2 |
| slicer decision delay at 100 mV, τ (ps) | 14.7, 0.97 | 19.2, 1.56 | 11.7, 0.76 |
| slicer offset mean, sigma over 6 seeds (mV) | 5.0, 9.1 | 6.5, 10.6 | 4.5, 8.7 |
| dfe_mux delay (ps) | 12.2 | 17.3 | 9.3 |
| retime_ff setup, hold, clock to q (ps) | 12, 0, 17.8 | 12, -3, 26.5 | 6, 0, 13.3 |
| capture_ff window, rising and falling data shifts (ps) | 6, -1.5, 1.5 | 9, -3.0, 1.5 | 9, -3.0, 3.0 |
| edge delay after rising, falling line (ps) | 56.2, 58.0 | 76.6, 80.7 | 44.8, 46.3 |
| edge amplifier offset (mV) | -0.7 | -1.1 | -0.9 |
| calibration delay (ps), stopping code | 38.6, 10 | 51.4, 6 | 31.1, 12 |
| calibration pulse at codes 3, 6, 9, 12, 15 (ps) | 7.0, 17.4, 23.4, 29.0, 48.0 | 11.6, 23.8, 31.5, 41.9, 62.5 | 1.5, 13.6, 19.0, 23.9, 45.0 |
| tap mux settling τ (ns) | 8.3 | 14.5 | 4.9 |

### Sign-off run with the clocks of each k

The sign-off run on a clean clone of commit a4e320c ran the model bench with
the counted framing, the clock run at every k and the model sampling at the
clocks of its own k. Every figure below comes from the model with parameters
measured on schematic transistors. Two runs of the same bench at tt, on the
commits before the clock run stepped through every k, are given beside it.

| figure | tt, counted framing only | tt, real clk2g reference and clock loads | tt | ss | ff |
|---|---|---|---|---|---|
| pick_ok_bursts, of 1000 | 990 | 988 | 947 | 975 | 867 |
| misframed_lane_bursts, of 8000 | 40 | 21 | 430 | 122 | 55 |
| bit_errors | 30 | 1262 | 1391 | 107 | 3519 |
| margin_jitter_mv | -19.9 | -49.2 | -32.0 | -21.0 | -28.8 |
| train_fail_lanes | 0 | 0 | 0 | 0 | 7 |

- At tt the pick yield fell from 988 to 947 when the model began to sample
  and calibrate at the clocks of its own k. 53 bursts missed on every lane at
  once, with picks near the eye centre, so those picks came after the
  preamble. The misframed lane bursts went from 21 to 430. We have not traced
  either. The counted framing learns where its stop falls against the capture
  clocks, and that place moves with the clock positions, so it is the first
  suspect.
- At ff seven lanes failed training, and the pick yield is 867.
- Both were traced to the logic. Offsets kept from bursts framed on the
  first low before the stop boundary was learned misframed later bursts, and
  a burst whose data word had passed held its lane until a 5-bit count wrapped,
  so the next pick started after its preamble on every lane. With the logic
  repaired on the same parameters, the model bench gives 977 bursts and 20
  misframed lane bursts at tt, and 876 bursts with no lane failing training at
  ff (logic-framing-repair.md).
- These runs are single runs of each commit at tt, made outside sign-off,
  except the last three columns, which come from the sign-off run.

## Failures met

- The model drew a random capture bit whenever a pulse edge lay inside the capture flop's window from the flop sweep (6 ps at tt, 9 ps at ss and ff). That window is the union of the rising and falling data windows on a 3 ps grid, so nearly every pulse edge fell in it, snapshots were bubbles, and 620 lane picks at ss never completed. Each polarity now switches at the middle of its own window, and the jitter gives the scatter. pick_ok_bursts went from 724 to 990 at ss and from 806 to 983 at tt.
- A swallowed pulse (zero width) still made random capture bits at its edge, so code 0 of the calibration showed runs of zeros. It now makes none.
- The calibration edges had no jitter while the capture instants carried 5 ps of sinusoidal wander, so the two moved apart by up to 5 ps. They share the wander now, because ph_cal and the capture clocks come from the same phases.
- At ss the detector output stays low at the top codes on the calibration clock, and the measurement failed with no rising edge to end the pulse. A pulse that does not end within its segment counts as a UI, which the capture sees as a low output.
- The model bench exited 1 on misframed bursts and calibration flags, so sign-off printed nothing for the corner. It now prints them as counts and lists the misses, and fails only when a run cannot be made or read.
- The clock run took the last rise of clk2g before 0.7 ns as its reference. At ff the first divided edge comes at 724 ps, so that rise was clk2g following the supply up at power-up, and the ff phase positions and capture clocks were placed 52.8 ps late modulo a phase period against clk2g. The reference is now a divided edge after reset release. The ff figures under Results come from the old clock run, and the model bench has not been rerun since.
- The pulse deck first put the six pull-up legs on one subcircuit line with m=6. ngspice multiplied the devices but not the legs' resistors, so it carried the current of 1.85 legs, and the line sat 100 mV low in a preamble. Every leg is now its own instance.
- The first pulse deck started from zero with ramped supplies, and the line was still charging at the launch, 0.5 ns later. The deck now starts from its operating point with DC sources.
- The edge path takes about a UI (57 ps at tt), so pairing each input crossing with the next detector pulse gave 20 ps for one edge and 58 ps for the other. Each pulse is now traced back through the amplifier output to its own crossing.
- At ss the first edge path's detector gives one 70 ps pulse a period, after one kind of edge only, and a measurement that expected a pulse after every crossing failed. The pulse widths are now kept for each kind of edge, with zero for a swallowed one.
- Verilator inlined and unrolled the model's per-lane loops into a 64 MB C++ file that took minutes to compile. With `--unroll-count 4` the build is 1 MB and about a minute.
- The ladder deck first stepped its codes from zero, and the tap mux output charged its 0.5 pF through the ladder, which pulled every tap 20 mV down for nanoseconds. DC code sources and the operating point fixed it.
- The ff operating point of the pulse deck fails in the pull-up legs' code inputs, as the vref and leg block benches found before. The deck then starts from zero and launches the first bit after 2.5 ns, once the idle line moves by less than 0.5 mV.
- With bursts of two PRBS periods the data bits beyond about 200 showed margins of -80 to -150 mV on lanes whose pick lay within 0.25 UI, while the first period was sound. We did not isolate the cause. The figures now count the specification's one period (the first 127 data bits), bursts carry 160 data bits so that the logic's eight checked words fit after any bit slip, and the model counts bursts whose sel moves before their last checked bit (`model_sel_moves`).

## Open

- pick_ok_bursts is 978 at tt, 990 at ss and 863 at ff, against the specification's 995. At ff the picks are 0.16 UI late because cap_delay loses 6 ps more than the mux and edge path from tt to ff. At tt the calibration edge lands on a capture sample, which is edge_det's calibration path and not something the logic or the model can correct.
- With the arrival counters 40 (tt), 143 (ss) and 11 (ff) of 8000 lane bursts are still misframed with the measured parameters, against 1332, 1416 and 1008 with the first low, and none of the logic bench's 9216 with tests/cases/model_smoke.params (see the logic's note, framing).
- Characterisation takes about 240 CPU seconds a corner at tt, about four times the plan's minute, and it runs at every read and model point.
- The estimated error rate (10^-4.6 to 10^-2.2) is far from the specification's stretch row of 10^-12, with margin_jitter_mv negative at every corner.
