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

Even bits are sampled at clk_even, ph k plus the mux delay, and odd bits at clk_odd, ph k+4 plus the mux delay. The eight phase positions and the mux delay are measured against clk2g's rising edge. Jitter is added to each instant (see below).

- Each of the four slicers decides sign(v + n − V_th − V_os). V_th is vref_hi = tap(vref_code + h1) or vref_lo = tap(vref_code − h1), from the measured ladder, clamped to the ladder's ends. n is Gaussian input noise and V_os a fixed offset per slicer drawn from the measured mean and sigma.
- The loop-unrolled DFE takes the hi slicer after a 1 and the lo slicer after a 0, from the other half's latest decision.
- A decision takes t_d = t_0 + τ ln(V_0 / |v + n − V_th − V_os|) (t_0 at the largest overdrive V_0), plus the dfe_mux delay.
- Retime window at each k: the decision is caught on the other half's clock, so it is lost when t_d is later than that clock's next edge less the retime flop's setup time. The catch flop's output then changes at that edge plus clock-to-output, and it is lost when the change falls inside the setup and hold window of the ph0 or ph4 edge that rt_sel chooses.
- Each tap mux output settles exponentially, with the measured time constant, after its code changes.

The deserialiser follows the receive path's wiring. An even decision enters the ph4 shift register one ph4 edge after the handover, with its odd partner one UI later. The word that clk2g loads holds the four pairs that entered in the last clk2g period, oldest first, so bit 0 of deser_data is always an even decision and the pair order turns with k.

## Edge path and capture

The line is compared with vref_edge plus the amplifier offset. Each crossing starts a low pulse at det_out after the measured rise or fall delay, and the pulse lasts the measured width at det_code for that kind of edge. The widths after rising and falling edges are kept apart, because the first edge path's detector at ss swallows every other edge into one 80 ps pulse a period, and a crossing whose pulse is swallowed has a width of zero. Each capture flop samples det_out at its capclk edge plus the flop's own sampling point, and the snapshot due at a clk2g edge holds every flop's last sample before it. A pulse edge inside the flop's measured aperture gives a random bit. With edge_en and det_cal low the snapshot is all ones.

In calibration (det_cal high) ph_cal is clk_even, a 125 ps clock, so the detector output falls the measured calibration delay after every edge of ph k plus the mux delay, and stays low for the measured calibration pulse at det_code. The detector's pulse folds against that clock, to min(w, 125 ps − w), and the measured calibration pulse holds the fold.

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
| pulse_victim, pulse_neighbour_a, pulse_neighbour_b, line_idle_v | pulse responses at the pad | `pulses`: channel, DRAM end and aggressors of the bench stimulus, six pull-up legs on at the code nearest 240 ohm, six pull-down legs off, dq_pad, four slicer inputs and the edge amplifier as loads, from the operating point |
| pd_leg_ohm, pu_leg_ohm | leg resistance at each code | `legs`: one leg of each kind, pad held at VDDQ/2, codes stepped every 300 ps |
| ladder_tap_v, ladder_mid_v, tap_tau_s | taps, mid tap and tap mux settling | `ladder`: vref_ladder and one tap_mux, operating point, then a code step of four taps |
| phase_position_s, mux_delay_s, capture_clock_s | clock edges against clk2g | `clocks`: the clock path with lane.py's loads for 1.6 ns, the first edges after 1.1 ns, plus the capture flop's sampling point |
| slicer_delay_s, slicer_tau_s, slicer_overdrive_v, dfe_mux_delay_s | decision delay | `slicer_timing`: sa_slicer into a dfe_mux, overdrives from 100 mV to 1 mV with alternating sign |
| slicer_offset_mean_v, slicer_offset_sigma_v | slicer offset | `slicer_seed_NN`: the slicer bench's mismatch draw at seeds 1 to 6, with a shorter sweep (±30 mV, 3 mV steps) |
| retime_setup_s, retime_hold_s, retime_clkq_s, capture_aperture_s | flop windows | `flops`: retime_ff and capture_ff with rising and falling data at nine offsets from one clock edge |
| edge_offset_v, edge_delay_rise_s, edge_delay_fall_s, edge_pulse_rise_s, edge_pulse_fall_s, cal_delay_s, cal_pulse_s | edge path | `edge`: slow ramps of ±80 mV for the offset, then a preamble built from the measured pulse with det_code stepped every 5 UI, then the calibration clock on ph_cal for two periods at each det_code. Every detector pulse is traced through the amplifier's output to the input edge that caused it |

`characterise_cpu.txt` in the run folder lists the CPU seconds of each deck.

## Bench

`benches/model_bench.py` is the command bench `model`. It characterises the corner, builds dq_top with the model in Verilator, trains, reads 1000 bursts whose arrival is drawn uniformly over a clk1g period, and runs the matched pass on the last burst's arrival, k, codes and seeds. The read and write lanes call its `characterise(corner)`, `train(corner, params)` and `matched_margin(corner, params, arrival_s, k, codes, data_seed, aggressor_seeds)`.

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

The bench exits non-zero when training does not finish, when a calibration flag is set, when a trained code is out of range, when a lane burst is misframed or lost, or when an output is unknown. Verilator is two-state, so the unknown-output count is meaningful only in Icarus. Misses of the pick are a figure and leave the exit code alone.

## Results

Every figure here is from the model, with parameters that `benches/characterise.py` measured on schematic transistors at the corner, in the bench model (`signoff sim signoff/wakeful_dq.toml model --corner C`). The runs used the first edge path, whose detector has no trim (edge_trimmed = 0), and dq_top as it stood in the worktree at the time, so they show how far the pair was from closing rather than the design's final figures.

| figure | tt | ss | ff |
|---|---|---|---|
| bursts | 1000 | 1000 | 1000 |
| pick_ok_bursts | 958 | 3 | 179 |
| margin_mv (matched pass) | 12.1 | 34.0 | 59.0 |
| margin_jitter_mv | -56.5 | -40.9 | -32.5 |
| ber_log10_estimate | -2.2 | -2.5 | -3.9 |
| k, det_code, edge_code, vref_code, h1_code (lane 0) | 3, 11, 33, 30, 11 | 3, 12, 34, 32, 5 | 1, 0, 30, 32, 5 |
| vref_offset_mv | -14.5 | -7.3 | -3.8 |
| pd_code, pu_code | 24, 23 | 47, 50 | 8, 6 |
| lane bursts misframed, of 8000 | 2523 | 3854 | 2812 |
| lanes with det_fail, train_fail | 8, 1 | 4, 3 | 8, 1 |
| cpu_seconds (characterisation) | 297 (181) | 311 (182) | 358 (216) |

The bench exited 1 at every corner, because of the misframed bursts and the calibration flags, so sign-off printed the model rows as not measured.

- At tt 69 of the 72 lane misses (in 42 bursts) are picks made inside the preamble with k more than 0.3 UI from the eye centre, and 3 came after the preamble. Over 300 bursts the picks lie 0.073 UI late on average, 0.127 UI rms.
- At ff the first detector's low pulse is 13 to 15 ps, shorter than the 15.6 ps phase spacing, so many snapshots show a single run. Of the 1558 lane misses, 1475 picked after the preamble, as the first lane's review predicted.
- At ss the first detector gives one 80 ps low pulse a period, after falling edges only, so a snapshot rarely shows two runs of ones and nearly every burst misses (4650 of the 6101 lane misses picked after the preamble). The edge path's block bench at ss, with a 0.45 to 0.60 V input of 20 ps edges, showed 37 and 32 ps pulses. The model's input is the line built from the measured pulse (0.44 to 0.64 V, the channel's edges). We did not resolve the difference.
- The trained ZQ codes sit within one code of the leg closest to 240 ohm (24 and 24 at tt, 47 and 49 at ss, 8 and 7 at ff).
- The matched margin follows the trained codes. With vref at code 32, h1 at 5 taps and the best k for the arrival, the matched pass gives 58.9 mV at tt and 46.1 mV at ss.

The trimmed edge path (new edgepath and edge_det ports) was characterised at tt from the edge path's own development netlists, outside sign-off. Its low pulse grows from nothing at codes 0 to 2 to 32 ps after a rising line and 35 ps after a falling one at code 15, in steps of 4 ps or less, and the calibration pulse follows within 1 ps. With those parameters the logic trained det_code to 14 on seven lanes (det_fail on one), and 906 of 1000 bursts picked on every lane. Of the 145 lane misses, 135 picked inside the preamble with k beyond 0.3 UI and 10 outside it, and the picks lie 0.086 UI late on average, 0.139 UI rms (300 bursts). The edge deck of that path took 303 CPU seconds, against 53 for the first path, because of its sixteen codes and the calibration clock.

Characterised parameters:

| parameter | tt | ss | ff |
|---|---|---|---|
| victim pulse peak (mV), at UI after launch | -198, 5.5 | -186, 5.5 | -209, 5.5 |
| neighbour pulses (mV) | -4.3 to 2.2 | -4.0 to 2.1 | -4.5 to 2.4 |
| mux delay (ps) | 23.9 | 30.6 | 17.9 |
| slicer decision delay at 100 mV, τ (ps) | 14.7, 0.97 | 19.2, 1.56 | 11.7, 0.76 |
| slicer offset mean, sigma over 6 seeds (mV) | 5.0, 9.1 | 6.5, 10.6 | 4.5, 8.7 |
| dfe_mux delay (ps) | 12.2 | 17.3 | 9.3 |
| retime_ff setup, hold, clock to q (ps) | 12, 0, 17.8 | 12, -3, 26.5 | 6, 0, 13.3 |
| capture_ff aperture (ps) | 6 | 9 | 9 |
| edge delay after rising, falling line (ps) | 56.2, 60.0 | 87.4 (falling only) | 42.7, 44.7 |
| detector low time after rising, falling line (ps) | 19.2, 20.9 | 0, 80.0 | 13.4, 15.4 |
| edge amplifier offset (mV) | 2.8 | 5.8 | 2.1 |
| tap mux settling τ (ns) | 8.3 | 14.5 | 4.9 |

## Failures met

- The pulse deck first put the six pull-up legs on one subcircuit line with m=6. ngspice multiplied the devices but not the legs' resistors, so it carried the current of 1.85 legs, and the line sat 100 mV low in a preamble. Every leg is now its own instance.
- The first pulse deck started from zero with ramped supplies, and the line was still charging at the launch, 0.5 ns later. The deck now starts from its operating point with DC sources.
- The edge path takes about a UI (57 ps at tt), so pairing each input crossing with the next detector pulse gave 20 ps for one edge and 58 ps for the other. Each pulse is now traced back through the amplifier output to its own crossing.
- At ss the first edge path's detector gives one 70 ps pulse a period, after one kind of edge only, and a measurement that expected a pulse after every crossing failed. The pulse widths are now kept for each kind of edge, with zero for a swallowed one.
- Verilator inlined and unrolled the model's per-lane loops into a 64 MB C++ file that took minutes to compile. With `--unroll-count 4` the build is 1 MB and about a minute.
- The ladder deck first stepped its codes from zero, and the tap mux output charged its 0.5 pF through the ladder, which pulled every tap 20 mV down for nanoseconds. DC code sources and the operating point fixed it.
- The ff operating point of the pulse deck fails in the pull-up legs' code inputs, as the vref and leg block benches found before. The deck then starts from zero and launches the first bit after 2.5 ns, once the idle line moves by less than 0.5 mV.
- With bursts of two PRBS periods the data bits beyond about 200 showed margins of -80 to -150 mV on lanes whose pick lay within 0.25 UI, while the first period was sound. We did not isolate the cause. The figures now count the specification's one period (the first 127 data bits), bursts carry 160 data bits so that the logic's eight checked words fit after any bit slip, and the model counts bursts whose sel moves before their last checked bit (`model_sel_moves`).
