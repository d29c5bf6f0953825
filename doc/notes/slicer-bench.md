# Slicer mismatch bench

The slicer bench measures the untrimmed input-referred offset of sa_slicer over 40 fixed mismatch seeds at each corner. ASAP7 has no mismatch models, so the bench draws its own threshold offsets and writes them into the netlist. It runs the seeds in groups of eight, each slicer of a group with its own clock, sources and load in one transient. A differential staircase sweeps each input up through the threshold and back down, and the offset is the input difference at which the decisions change sign. A coarse sweep over the whole span places each threshold within half a coarse step, and a fine sweep about that estimate, on the grid of a full sweep, gives the offset.

## Mismatch

Every device line of the sa_slicer subcircuit in the sign-off netlist gets an instance parameter `delvtrand`, drawn from a normal distribution of sigma 25 mV / sqrt(nfin × m). The draws come from numpy's `default_rng(seed)` for seeds 1 to 40, taken in netlist order, so a seed gives the same offsets on every run. The subcircuits of a group, one per seed, are written to the run folder as `seeds_NN_MM.spice`.

We write the values into the netlist rather than using `alter`, because a `reset` in the control block clears an altered `delvtrand`. Note that a positive `delvtrand` lowers the threshold of an NMOS in this model. With +10 mV on the inp device alone, the measured offset moved from -0.5 mV to -10.5 mV at tt, which confirms the sign.

## Sweep

| item | setting |
|---|---|
| clock | 8 GHz, 0 to vdd, 12 ps edges, behind 100 ohm |
| inputs | differential staircase about 0.525 V, each side behind 20 ohm, 15 ps steps |
| coarse sweep | -40 to +40 mV in 8 mV steps, then +36 to -36 mV, after two lead clocks |
| fine sweep | the coarse estimate rounded to 2 mV, -10 to +10 mV about it in 2 mV steps, then back down between them |
| outp load | one dfe_mux data input (lvt pair of 2 fins each) and a wire load |
| outn load | none, as in the receive path |
| transient | 1 ps step, eight seeds a run, 23 clocks (2.9 ns) for each sweep |

Each level is applied 80 ps after a clock rise, in the reset phase, and is held across the next rise. The input difference is read at the pins 10 ps before the clock crosses vdd/2. The decision is read 100 ps after the crossing, while the SR latch holds it through reset. A decision counts only when one output is above 70 % of vdd and the other below 30 %.

## Offset extraction

`measure/offset.py` splits the record into its rising and falling runs. In each run the switching level lies midway between the two levels that bracket the change of sign. If the decisions chatter near the threshold, the count of low decisions places the level, which gives the same answer on a clean record. The seed's offset is the mean of the two runs, so the slicer's memory of its previous decision cancels.

The falling run sits half a step between the levels of the rising run. The two runs together resolve 1 mV, and every offset lands on an odd multiple of 0.5 mV. The quantisation adds about 0.3 mV rms, which is small against the spread being measured.

The bench prints `offset_sigma_mv` (sample standard deviation over the seeds), `offset_mean_mv` and `seeds`, after a comment line that states how the mismatch was drawn. `offsets.txt` in the run folder lists each seed's offset and its rising and falling levels. The bench exits non-zero if any ngspice run fails, if a decision is unresolved, or if the decisions of a run never change sign (an offset beyond 40 mV).

## Results

Every figure below comes from the sign-off command (`signoff sim`, bench slicer) on schematic transistors.

| corner | offset sigma (mV) | offset mean (mV) | extreme offsets (mV) | CPU time (s) |
|---|---|---|---|---|
| tt | 7.39 | 2.23 | -15.5, +17.5 | 133 (173) |
| ss | 8.61 | 2.95 | -17.5, +21.5 | 193 (181) |
| ff | 6.89 | 2.05 | -14.5, +15.5 | 144 (182) |

The CPU time in brackets is that of the grouped coarse and fine sweeps (`signoff sim signoff/wakeful_dq.toml slicer --corner C -j 1` on commit fe91cc9), which gave the same offset for every seed at tt and the same sigma, mean and extreme offsets at ss and ff. The one-run-per-seed bench took 294 to 301 CPU s a corner in the sign-off run of commit dda7242, and the figures without brackets come from an earlier run of it.

The sigma meets the 15 mV limit at every corner with about 40 % to spare at ss. Over 40 seeds the sigma is known to about 11 %. The mean sits about two standard errors above zero at each corner, and the seeds carry it from corner to corner because the draws are the same. With nominal devices the offset is -0.5 mV at tt.

The rising and falling runs of every seed at tt agree to within the 1 mV grid, so the slicer shows no hysteresis above that. The largest offset at ss (21.5 mV) leaves the ±40 mV sweep about two sigma beyond it. The seeds here are drawn by numpy and differ from the eight seeds of the slicer block testbench, which draw through ngspice's own generator, so the individual offsets do not match between the two.
