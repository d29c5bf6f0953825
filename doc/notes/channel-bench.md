# Channel and bench stimulus

## Channel model

The bench channel is a coupled three-line RLGC ladder. The victim (v) runs between two aggressors (a, b), first through a package section and then through a board stripline section. Each section is a chain of LC segments of about 5 ps, with mutual inductance (K) and mutual capacitance between neighbouring lines. The outer lines also couple to each other at a quarter of the neighbour inductive coefficient. Every third segment carries a loss cell on each line:

- a series DC resistance and three parallel R-L branches (corners 0.6, 4 and 25 GHz) fitted to a resistance rising as sqrt(f) from 0.2 to 40 GHz (skin effect);
- two series R-C branches to ground (corners 3 and 60 GHz) fitted to a conductance of 2 pi f C tan(delta) (dielectric loss).

The loss cell takes back the inductance and capacitance that its branches add at 8 GHz, so the line impedance stays flat along the ladder. The values are the bench's own and do not scale with corner. `benches/channel/make_channel.py` writes `benches/channel/channel.sp`, which is never edited by hand.

| section | Z0 | delay | segments | loss cells | R dc | R skin at 8 GHz | tan(delta) | k_L | k_C |
|---|---|---|---|---|---|---|---|---|---|
| package | 42 ohm | 50 ps | 9 | 3 | 1.2 ohm | 9 ohm | 0.015 | 0.08 | 0.04 |
| board stripline | 40 ohm | 250 ps | 51 | 17 | 2.4 ohm | 46 ohm | 0.02 | 0.04 | 0.04 |

The package is inhomogeneous, so its inductive coupling exceeds its capacitive coupling and it produces most of the far-end crosstalk. The stripline is homogeneous and mostly adds near-end crosstalk. The ladder holds 1325 elements (360 L and K, 305 shunt and mutual C, 660 in the loss cells).

| port | side |
|---|---|
| near_a, near_v, near_b | controller (dq_pad side) |
| far_a, far_v, far_b | DRAM |

Ground is node 0.

The loss at 8 GHz is set by the board's skin resistance. To move it, change `r_skin_8g` of the board and regenerate. About 5 ohm moves the loss by 0.5 dB.

## Channel bench

`benches/channel_bench.py` runs one ngspice deck with two copies of the channel. In the first the victim is driven from a 40 ohm source and every other port is terminated in 40 ohm. In the second aggressor a is driven instead. The deck runs a log ac sweep for the plot, single points at 8 GHz for the figures, a linear sweep from 0 to 100 GHz in 50 MHz steps, and a transient of a 1 UI trapezoid pulse (15 ps edges) into the victim up to 4 ns.

The pulse check rebuilds the far-end pulse by inverse FFT of S21/2 times the analytic spectrum of the source pulse, on a 0.5 ps grid, and compares it with the transient. The error figure is the largest difference over the transient's 4 ns divided by the transient's peak. `--plot` also writes `doc/plots/channel_loss.png`. The bench works in `$SIGNOFF_DIR`, or in a folder given on the command line.

| figure | definition | limit | result |
|---|---|---|---|
| il_8g_db | -20 log10 abs(S21) of the victim at 8 GHz | 7.0 to 7.5 dB | 7.25 dB |
| pulse_fft_error_pct | max abs(transient - IFFT pulse) / transient peak | 5 % | 0.04 % |
| fext_8g_db | 20 log10 abs(S(far_v, near_a)) at 8 GHz | none | -37.1 dB |

Other points of the victim S21: 0.38 dB at DC (the 3.6 ohm DC resistance), 2.6 dB at 1 GHz, 10.5 dB at 16 GHz and 14.8 dB at 25 GHz. The group delay is 296 ps at 8 GHz and rises to 312 ps at 25 GHz as the ladder nears its cutoff. It is 322 ps at 0.5 GHz because of the internal inductance of the skin branches. The periodic loss cells give a stop band near 33 GHz, which is above the band that matters at 16 Gb/s. The bench takes about 12 s.

In a lane deck the channel costs little. A 10 ns transient of the channel alone, with a DRAM read driver (PRBS7 behind 40 ohm and 250 fF), 40 ohm ODT and 200 fF at near_v, and two aggressor drivers, took 3.6 CPU s at a 1 ps maximum step. The same deck with the channel replaced by short circuits took 0.1 s.

## Bench stimulus

`benches/stimulus.py` holds the bench sources that the lane benches import. Bench parts are nominal and do not scale with corner. A POD driver is a Thevenin source switching between 0 and VDDQ behind 40 ohm, so with 40 ohm ODT to VDDQ the line swings between VDDQ/2 and VDDQ.

| function | returns |
|---|---|
| `prbs7(seed, count)` | list of bits of x^7 + x^6 + 1, new bit = s6 xor s5, from a nonzero 7-bit seed |
| `pwl(bits, t_start, ui, edge, v_low, v_high, v_idle=None)` | `PWL(...)` text, bit k from t_start + k ui, linear edges centred on bit boundaries, optional idle level before and after |
| `clock_source(name, node, delay, vdd=0.70, period=125e-12, edge=12e-12)` | PULSE source behind 100 ohm, rising through half swing at delay + n period |
| `dram_read_end(name, pad, bits, t_start, ui=62.5e-12, vddq=0.70, edge=15e-12)` | PWL burst (0 or VDDQ) behind 40 ohm into a 250 fF pad, idle high before and after |
| `dram_write_end(name, pad, vddq=0.70)` | 40 ohm to its own VDDQ source `V<name>` and 250 fF, so the termination current can be read |
| `line_source(name, node, bits, t_start, ui=62.5e-12, v_low=0.35, v_high=0.70, edge=15e-12)` | line levels behind 20 ohm, the Thevenin equivalent of a 40 ohm driver against 40 ohm ODT |
| `aggressor(name, drive_node, end_node, bits, t_start, ui=62.5e-12, vddq=0.70, edge=15e-12, drive_pad=250e-15, end_pad=200e-15)` | driver behind 40 ohm with its pad at one channel end, 40 ohm to its own VDDQ source with the other pad at the other end, idle high |

The aggressor bits come from `prbs7` with a seed of their own. The default pads suit a read, where the aggressor drives from the DRAM end. A write aggressor should pass `drive_pad=200e-15, end_pad=250e-15`. With seed 0x7F the first 16 bits are 0000001000001100. Because PULSE takes no negative delay, `clock_source` wraps the start into the first period, so ck0 (delay 0) stays low until its first full rising edge at 125 ps.

## Problems met

- **Stop band near 20 GHz.** The first ladder had a loss cell every fifth segment (24 ps apart) and spread the correction for the branch reactance over every segment. The impedance then stepped at each cell and S21 fell by about 2.3 dB between 20 and 22 GHz. The correction was moved into the loss cell itself and cells were placed every third segment (15 ps apart), which moves the stop band to about 33 GHz. The total delay was cut from 400 ps to 300 ps to keep the element count under 1500.
- **Too much internal inductance.** A skin fit with corners at 0.25, 2.5 and 25 GHz, fitted from 50 MHz, added about two thirds of the line inductance below 1 GHz. Moving the corners to 0.6, 4 and 25 GHz and fitting from 0.2 GHz brought this down to about 40 %, and the 8 GHz fit error stays within 7 %, which the loss tuning absorbs.
- **Incomplete K warning.** With only neighbour coupling, ngspice warned of an incomplete set of K couplings for every segment. A second-neighbour coupling of k_L/4 was added, which is also closer to a real stripline.
