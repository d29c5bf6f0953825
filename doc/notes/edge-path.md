# Edge path

The edge path finds the data transitions of the read preamble so that the logic can pick the sampling phase. It is made of edge_amp, edge_det and eight capture_ff, and the level spice/edgepath.sp wires them together. It runs only while edge_en is high, during the 96 UI toggling preamble, so its power is reported apart from the read energy.

## Design

edge_amp compares the pad with vref in an NMOS pair (8 fins slvt each) with 12 kohm resistor loads and a 1-fin tail whose gate is en. The pair sits in weak inversion at the preamble's common mode, which lets the 75 mV input swing steer most of the tail current. A 5-transistor stage converts the CML pair to a single-ended level, and two inverters square it up. With en low both tails are off, a PMOS holds the converter output high, and out rests high with no static current.

edge_det delays its input through eight lvt inverters of 2 fins and compares the delayed copy with the input in an AOI22 XNOR. The XNOR is lvt too, with 2-fin NMOS and 4-fin PMOS, because its output has to rise within the short high time at ss. It has an en footer and an en pull-up, so out is held high while en is low. A 3-fin and a 5-fin inverter drive det_out into the eight flops.

capture_ff is a StrongARM front end with a NAND SR latch and an output inverter. The data input is compared with its own inverted copy, so no reference is needed. The latch holds through precharge, so q is valid for a whole 8 GHz period after each decision and the logic can sample it at 2 GHz.

| cell | ports |
|---|---|
| edge_amp | in vref en out vdd vss |
| edge_det | in en out vdd vss |
| capture_ff | d clk q vdd vss |
| edgepath | in vref en capclk0..capclk7 cap0..cap7 vdd vss |

## Results

Figures come from benches/blocks/edgepath_tb.sp on schematic netlists. The preamble is 0.45 to 0.60 V with 20 ps edges behind 40 ohm, vref is 0.525 V behind 1 kohm, and the eight capture clocks are 8 GHz with 12 ps edges behind 100 ohm, 15.625 ps apart. T_EDGE is taken from `in` crossing vref to det_out falling through VDD/2.

| figure | tt | ss | ff |
|---|---|---|---|
| T_EDGE, rising input (ps) | 56.5 | 73.4 | 42.7 |
| T_EDGE, falling input (ps) | 58.3 | 83.2 | 43.8 |
| det_out low pulse after a rising input (ps) | 18.4 | 37.4 | 13.3 |
| det_out low pulse after a falling input (ps) | 20.4 | 31.9 | 15.3 |
| snapshot, cycles 20 to 25 | 01110011 | 10011100 | 11110110 |
| capture_ff decision point, rising d (ps after clk) | 6 to 8 | 8 to 10 | 4 to 6 |
| capture_ff decision point, falling d (ps after clk) | 10 to 12 | 10 to 12 | 8 to 10 |
| capture_ff clk to q (ps) | 52.5 | 76.8 | 37.7 |
| supply power, en high, clocks running (uW) | 133.6 | 112.3 | 161.9 |
| supply power, en low, clocks running (uW) | 23.7 | 22.9 | 25.1 |
| supply power, en low, clocks stopped (uW) | 1.8 | 6.5 | 0.05 |

Every snapshot shows two runs of ones, as the pick expects. At ss T_EDGE is longer than one UI, so the bench now skips any detector fall within 30 ps of the input crossing, because that fall belongs to the previous transition. The ss figures in the table were read from the run's waveforms with the same rule. Rising and falling inputs differ by 2 ps in T_EDGE at tt and by 10 ps at ss, because the falling branch of the XNOR waits for the input inverter. The pick averages the two trailing edges, which cancels this skew, but the replica in cap_delay should track the mean of the two delays.

The low pulse is the weak point across corners. It must stay wider than the phase spacing (15.6 ps) and leave a high time wider than that too. At ff it is 13 to 15 ps, so a pulse can fall between two capture phases and the snapshot becomes a bubble that the logic drops. At ss it is 32 to 37 ps, which leaves about 25 ps of high time. A longer chain widens the ff pulse but then the two pulses merge at ss (see below).

The aperture bench places a single data edge on each of nine flop pairs at offsets from -4 to 16 ps against one clock edge. A flop decides on the data present 6 to 8 ps after the clock crossing for a rising d and 10 to 12 ps after it for a falling d, so the flops see the detector's low pulse about 4 ps shorter than det_out shows.

With en low the amplifier output moves by less than 0.1 mV, det_out by at most 5 mV of coupling and q by less than 1 mV, so nothing switches. capture_ff has no en input, though, and its front end still precharges and evaluates on every capture clock. That costs about 24 uW unless the capture clocks are stopped upstream while edge_en is low. The bench holds them low until 1 ns to show the stopped case. The stopped figure is leakage, and it grows to 6.5 uW at 110 C. We have not yet split it by device.

At tt the path draws 133.6 uW with en high, about 0.8 pJ over a 6 ns preamble.

## Failures met

- The first amplifier had an rvt pair of 4 fins and 3 kohm loads. It gave 75 mV of CML swing and the converter never left its low state. The pair was in strong inversion with little gain, so we moved to 8 fins of slvt, 12 kohm loads and a 1-fin tail, which gives 0.24 V of swing at tt.
- Larger loads did not raise the swing further (15 kohm gave 0.245 V with the low level at 0.37 V), so the swing stays short of 0.3 V. The converter still reaches both rails.
- The first detector used 1-fin XNOR devices and a 3-fin driver, and det_out reached only 0.5 V. We widened the XNOR to 2 fins with a 4-fin footer and made the driver 2 and 5 fins.
- An odd delay chain swapped the delayed true and complement between the XNOR branches, giving 17 ps pulses after one edge and 37 ps after the other. The chain must have an even number of stages.
- Pulse width does not follow chain delay in a simple way. Six 2-fin stages gave 21 and 24 ps at tt, eight 2-fin stages 34 and 39 ps, and eight 3-fin stages 26 and 30 ps.
- Eight 3-fin rvt stages failed at ss. The rvt XNOR pull-up needed about 25 ps to rise, so the high time between pulses vanished and det_out stayed low for 117 ps of every 125. Making the XNOR lvt with 4-fin PMOS fixed the rise, but the rvt chains long enough for a 16 ps pulse at ff still merged at ss. Of the lvt chains tried, eight 2-fin stages passes ss and ten do not, so the ff pulse is left short.
- Ten lvt stages with an slvt XNOR pull-up (4 fins) were tried to widen the ff pulse. At ss the two pulses merged into one of 101 ps and the snapshots showed a single run of ones, so the detector keeps eight stages and the lvt pull-up.
- The DC solution leaves the capture latches balanced at mid-supply. The bench starts them resolved with `.nodeset`, because the first clock would resolve them anyway.
- In an ngspice control block, `let x = a > b` redirects output to a file named b. The bench uses `gt` and `lt`.
