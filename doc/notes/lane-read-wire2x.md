# Read lane with doubled wire loads

With every wire load doubled (the layout estimate), the read lane at tt makes
no pick: from the third snapshot on, every snapshot reads 01110000, a single
run of ones, which the pick drops as a bubble until the preamble ends.

- The detector's low pulse comes from an inverter chain of about half a UI
  and an XNOR. Doubling the wire loads slows the chain, so each pulse widens.
  The two pulses in a 2 UI window then leave one gap of three phases and one
  gap too short for any capture phase to land in.
- The same chain gives only 13 to 15 ps of pulse at ff with nominal loads
  (edge path notes), so the window between too narrow and merged pulses is
  already small at nominal loads.

Fix to make: set the pulse width by a delay that tracks the clock path
rather than a free-running chain (for example a replica stage of the phase
spacing), or detect transitions with the capture clocks themselves. The rows
at doubled wire loads stay in signoff/pending until the lane picks there.
