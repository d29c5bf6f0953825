# Phase spacing at the slow-cold corner

The clock path testbench was run for the first time at ssc (ss devices, 0.665 V, -10 C) and ffh (ff devices, 0.665 V, 110 C). The dividers, clk_pair and the drivers work at both, but two figures of the phase generator miss their budgets at ssc.

| figure | tt | ss | ff | ssc | ffh | budget |
|---|---|---|---|---|---|---|
| phase spacing error, ps | 0.38 | 0.51 | 1.02 | 2.39 | 1.02 | 1.5 |
| complement skew p0 to p4, ps | 0.87 | 0.97 | 0.70 | 1.25 | 0.74 | 1.0 |
| ph1 position against 15.625 ps, ps | -0.03 | -0.34 | 0.75 | -2.02 | 0.91 | |

All figures are from clkpath_tb on schematic transistors at each corner.

## Cause

The even phases come from tied blenders and sit within 0.3 ps of their places at every corner. The odd phases come from the shorted blend inverters, whose contention level is set by the 3:2 ratio of PMOS to NMOS fins. That ratio was chosen to centre tt. The relative strength of the two device types moves with temperature and supply, so the blended edges land 0.8 to 0.9 ps late at ff and ffh and 2.0 ps early at ssc. The spread over the corners (2.9 ps) is larger than the whole budget of plus or minus 1.5 ps, so no ratio of fins can centre it. We tried 2:2 fins in a short run of the clock path alone: ph1 then landed 0.45 ps early at ssc but 3.2 ps late at ff, so the error only moved from one corner to the other.

The complement skew of clk_in_buf grows at ssc for the same reason. The complement path is a pass gate and one inverter, the true path two inverters, and the two only match where the pass gate's delay equals one inverter's.

## Fix to make

The blend inverters need a contention level that does not depend on the PMOS to NMOS ratio, for example a blend made of two identical inverters whose outputs are joined through equal resistive devices of one type, or a blender that interpolates only NMOS-driven edges and restores the other edge from the next phase. clk_in_buf needs the same treatment of its complement path. Either change moves every clock position, so the clock path, transmit and receive testbenches must then be run again at all five corners.

## Slow-cold configuration

The lanes are held at the slow-cold corner by a configuration of the project's own, signoff/wakeful_dq_ssc.toml, beside the locked one. Its single corner ssc is ss devices at 0.665 V and -10 C with passives at 1.2, and its rows hold the read, write and receive clock figures with the bounds of the locked rows: no read bit error in at least 127 bits, the pick within 0.3 UI of the eye centre, no write bit error in at least 127 bits, and no receive path error in at least 256 bits over the eight phases. It includes no locked limits file, so the locked corners and their rows stay exactly as they are. `make check` runs it whole beside the locked configuration.

The receive clock bench was run once through it (`signoff sim signoff/wakeful_dq_ssc.toml rxclk --corner ssc`, wire scale 1, schematic transistors). Every phase carried its data.

| figure | ssc |
|---|---|
| bit errors, bits checked | 0 of 256 |
| retime margin (ps) | 5.47 |
| phase spacing error (ps) | 1.90 |
| CPU (s) | 607 |

The phase spacing error in the lane (1.90 ps) is smaller than in the clock path testbench (2.39 ps) and still over the 1.5 ps budget, for the cause given above.
