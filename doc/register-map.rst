wakeful-dq register map
=======================

The register block sits on a simple bus synchronous to clk1g. A write takes
``addr`` and ``wdata`` on the clk1g edge where ``we`` is high. A read returns
``rdata`` on the clk1g edge after the one where ``re`` is high, and ``rdata``
holds until the next read. Every register is 32 bits wide, unused bits read 0,
and an address that is not listed reads 0 and ignores writes.

Lane registers repeat for lanes 0 to 7 at the base address plus the lane
number (lane 5 of LANE_CODES is 0x15).

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 14 10 8 12 46

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CONTROL
     - 0
     - W
     - 0
     - Writing 1 starts training (ZQ, detector calibration, vref_edge trim,
       bit offset, vref and h1 search, framing). Reads 0.
   * -
     -
     - 1
     - RW
     - 0
     - check_enable: PRBS errors of every read burst add to ERRORS.
   * -
     -
     - 2
     - RW
     - 0
     - tx_prbs: the write gearbox sends the PRBS7 generator instead of
       tx_data.
   * -
     -
     - 3
     - RW
     - 0
     - odt_force: odt_en stays high on every lane.
   * -
     -
     - 4
     - RW
     - 1
     - recal_enable: the detector calibration runs again on its timer once
       training is done.
   * - 0x01
     - STATUS
     - 0
     - R
     - 0
     - ready: training has finished.
   * -
     -
     - 1
     - R
     - 0
     - zq_fail.
   * -
     -
     - 2
     - R
     - 0
     - Training is running.
   * -
     -
     - 6:4
     - R
     - 0
     - The training state that last timed out (1 ZQ, 2 detector, 3 trim,
       4 offset, 5 search, 6 framing), 0 for none.
   * -
     -
     - 15:8
     - R
     - 0
     - det_fail, bit n for lane n.
   * -
     -
     - 23:16
     - R
     - 0
     - train_fail, bit n for lane n.
   * - 0x02
     - ZQ_CODES
     - 5:0, 13:8
     - R
     - 32, 32
     - zq_pd_code and zq_pu_code, the averages of the two swapped searches.
   * - 0x03
     - ZQ_SEARCH
     - 5:0, 13:8, 21:16, 29:24
     - R
     - 32 each
     - Codes found by the four searches: pull-down with zq_swap 0 and 1,
       then pull-up with zq_swap 0 and 1.
   * - 0x04
     - OVERRIDE
     - 7:0
     - RW
     - 0
     - Bit n set: lane n drives the codes written to LANE_CODES instead of the
       trained ones.
   * - 0x10 to 0x17
     - LANE_CODES
     - 5:0
     - RW
     - 32
     - vref_code. Reads return the code on the lane, writes set the
       override value.
   * -
     -
     - 11:6
     - RW
     - 5
     - h1_code, signed.
   * -
     -
     - 17:12
     - RW
     - 32
     - edge_code (vref_edge tap).
   * -
     -
     - 21:18
     - RW
     - 0
     - det_code.
   * - 0x20 to 0x27
     - LANE_FRAME
     - 3:0
     - RW
     - 8
     - Bit offset of the lane, the last one measured in training, and
       writable. 8 means the data start 96 UI after the preamble's first bit.
       It frames every burst until training has kept an offset.
   * -
     -
     - 8
     - R
     - 0
     - No bit offset was found in training.
   * -
     -
     - 14:12
     - R
     - 0
     - k of the last pick.
   * - 0x28 to 0x2f
     - LANE_SEARCH
     - 3:0
     - R
     - 0
     - Search flags: bit 0 vref range empty, bit 1 vref range at an end of
       the code, bit 2 h1 range empty, bit 3 h1 range at an end of the code.
   * -
     -
     - 15:8
     - R
     - 0
     - Training bursts without a pick, saturating at 255.
   * -
     -
     - 16
     - R
     - 0
     - The vref_edge trim failed.
   * -
     -
     - 17
     - R
     - 0
     - det_fail of the lane.
   * -
     -
     - 18
     - R
     - 0
     - The last burst was picked and framed.
   * - 0x30 to 0x37
     - ERRORS
     - 31:0
     - RW
     - 0
     - PRBS errors of the lane's read bursts while check_enable is set,
       saturating. Any write clears it.

Notes
-----

A trained code is replaced by its override only while the lane's OVERRIDE bit
is set, so an override can be tried and dropped without training again. The
codes in LANE_CODES read back as driven, which is the override while it is
set and the trained code otherwise.

The bit offset in LANE_FRAME is measured on PRBS7 bursts from state 7'h7f,
first with the reset codes so that the searches can count errors, and again
once vref and h1 are trained. Each time the lane keeps one offset, once two
bursts in a row that were framed on the counted arrival agree, and frames with
it from then on. That offset is not a register. A value written to LANE_FRAME
frames every burst only while the lane has kept no offset, that is before
training or after a failed one.
