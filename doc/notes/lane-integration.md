# Closing the lane

The read, write and rxclk benches run the levels and leaf cells together in
one ngspice deck each. These are the failures met while closing them.

- **No operating point.** With about seventy latches in a deck, ngspice's
  operating point ran through gmin and source stepping without converging.
  Every lane run now starts with `uic`, and the supplies and the logic levels
  ramp up from zero over 50 ps, so the latches settle into a state before the
  first clock.
- **No pick, every snapshot all ones.** The first read run caught nothing in
  the capture flops. Under `uic` the reference outputs start at 0 V, and with
  0.5 pF behind the pass-gate tree they need about 100 ns to settle, so the
  edge amplifier compared the line with 0 V. The bench now sets the three
  reference outputs to their settled tap voltages with `.ic`, which stands for
  a reference that settled long before the burst.
- **Runs executed twice.** A batch deck whose `.control` block ends without
  `quit` runs the analysis again after the block. Every block now ends with
  `quit`.
- **Too slow for CI.** The first slice had 3181 transistors, and ngspice
  spent about 95 CPU seconds per simulated nanosecond on it, so one read lane
  took about half an hour. The driver legs, the tap mux and the capture-clock
  replica were redrawn with fewer devices (2243 in the slice), the write lane
  leaves out the receiver and edge path, and the read lane runs the pick logic
  in the middle of its single simulation (ngspice in pipe mode, stopped every
  clk2g cycle until the logic has picked) instead of simulating the preamble
  twice. A read lane still costs 28 to 35 CPU minutes.
- **Alignment of the deserialised bits.** The rxclk bench first compared each
  segment's received words with a line that started at the segment, so no
  alignment offset could be found. The line now carries idle bits ahead of it,
  as in the read bench.
