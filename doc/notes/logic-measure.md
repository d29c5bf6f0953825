# Bench measurements

The measure package holds the measurements that the lane benches make on ngspice waveforms. It uses numpy only and raises ValueError on bad input, so a garbled run stops the bench instead of giving a figure.

| function | result |
|---|---|
| waves.read_wrdata(path) | dict from vector name to array, for wrdata under `wr_singlescale` and `wr_vecnames` |
| waves.sample(time, wave, instants) | linear interpolation, instants must lie within the data |
| waves.crossings(time, wave, level, edge) | interpolated crossing times, edge "rise", "fall" or "both" |
| bits.compare(sent, received, max_offset) | (errors, checked, offset) |
| eye.dfe_eye(time, wave, bits, t_first, ui, threshold_hi, threshold_lo, delays) | worst margin in volts at each delay |
| eye.eye_summary(delays, margins, ui) | (centre delay, width in UI, best margin) of the widest open eye |
| eye.wrap_ui(offset_seconds, ui) | offset in UI wrapped to [-0.5, 0.5) |
| energy.supply_energy(time, current, volts, t0, t1) | joules delivered by a source between t0 and t1 |

Some rules that are not obvious from the names:

- read_wrdata rejects a missing or empty file, a file with no data rows, repeated names, a row of the wrong length, a field that is not a finite number and a time that does not strictly increase.
- crossings skips samples that lie exactly on the level. A wave that touches the level and turns back gives no crossing, and one that passes through a sample on the level crosses at that sample.
- compare ranks every offset by its errors plus the received bits that fall past the end of sent. Without that, a tail overlap of 8 error-free bits would beat the true alignment as soon as it had one error. Ties go to the smaller offset, and errors and checked are reported over the compared bits only.
- eye_summary interpolates both ends of the widest run of positive margin to zero margin. The best margin is taken within that run, and a closed eye gives a width of 0 with the centre at the best margin.
- supply_energy integrates with the trapezoid rule and interpolates the current and voltage at t0 and t1.

## Tests

tests/test_measure.py checks every function against a known answer (a hand-written wrdata file, an RC step written by ngspice from tests/cases/rc_step.sp, a sine, a DFE-shaped NRZ wave, triangle margins, constant and ramp currents). Worst-case picks are tested with the worst value placed early and late, and every function is fed missing or garbled input that must raise. The suite gives 53 passed. We checked that it fails for swapped DFE thresholds, a min turned into a max, a reversed energy sign, swapped rising and falling edges, a compare without the tail rule or with ties to the larger offset, and a file whose time repeats.

## Problems met

- The first crossings counted a sample exactly on the level as above it, so a wave that touched the level from below gave a rise and a fall at the same instant. Samples on the level are now skipped when looking for a change of side.
