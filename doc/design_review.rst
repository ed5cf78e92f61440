Design review
=============

The plan was reviewed before any design work, by hand against the kit's model
cards and with only the requirements and the plan in hand, and a second reading
of the plan added case 11. Each finding is a concrete failing case. The table
keeps what was changed and which run now shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The storage gate's capacitance rises with overdrive, so the charge a read
       moves bends by about 0.3% of full scale at tt from the storage alone.
     - blocks inl_typical
     - Each cell carries an n+ junction whose capacitance falls with voltage.
       Its size is picked from the C-V table at tt and checked at every corner.
     - ``make sizing`` (C-V table), pipeline at every corner
   * - 2
     - At ss_cold the write nMOS stops conducting above about 1.8 V. If the pMOS
       gate edge leads, the still-on nMOS bleeds its charge only at low levels
       and the written curve kinks.
     - blocks inl_typical
     - The level shifter makes the nMOS gate fall at least 1 ns before the pMOS
       gate rises. The switches are sized near 3 kOhm, not 1 kOhm.
     - row switch_edge_gap at every corner, the one-cell injection sweep in
       both edge orders (design notes in the README)
   * - 3
     - At ff_hot the read step is largest and the feedback factor smallest, and
       the first time constant left 1.2 mV at the sampling instant.
     - blocks settling
     - The read amplifier is sized at its worst corner, with the reset-phase
       phase margin shown at that bandwidth.
     - settling at every corner (schematic row until the row is drawn)
   * - 4
     - In transfer the read bus has no DC path, so an AC loop-gain run finds a
       railed amplifier and its margin means nothing.
     - blocks read_amp_phase_margin
     - read_loop gives the loop a bench-only DC path and prints aout - vref,
       which a row of our own limits to 20 mV.
     - read_loop in reset, gap and transfer, row read_loop_operating_point
   * - 5
     - A droop bench that reads the same cell twice reports the full level as
       droop, because a read empties the cell.
     - blocks droop
     - The cell is written again before the 4 us hold, and the reads of the two
       writes are compared.
     - droop at ff_hot, three levels
   * - 6
     - The sign-off command takes a figure in mV that lies 1e-4 to 10^-1.5 below
       its limit for a unit slip, and droop, kickback and settling land there.
     - blocks droop, kickback, settling
     - Those benches list their figure in as_printed.
     - the droop, kickback and settling rows
   * - 7
     - A class-A 200 uA sink slews the write bus at 0.14 to 0.17 V/ns, short of
       the first target.
     - degrades pattern and INL margin
     - The driver's second stage carries 300 uA with a Miller capacitor near
       0.3 pF, for 0.22 V/ns and 0.5 mV settling in 18 ns.
     - write_loop at every corner, the write-settle run at ss_cold and sf_cold
   * - 8
     - At 3.6 V the shifter pMOS and output inverters see more than the kit's
       3.3 V rating across gate and drain, and no row catches it.
     - degrades reliability
     - Rail-to-rail devices use L of at least 0.6 um (nMOS) and 0.5 um (pMOS),
       and the datasheet states the overstress.
     - stress bench at ff_hot and sf_cold (not built yet, listed as pending)
   * - 9
     - The whole-channel transients first planned used most of the CI time.
     - degrades margin
     - Pattern and INL share the pipeline bench, the pedestal bench writes one
       level, and planted faults aim at short benches.
     - the timed sign-off run in the README
   * - 10
     - The follower output spans 1.35 to 2.55 V over corners, wider than first
       listed.
     - cosmetic
     - The port table gives 1.3 to 2.6 V.
     - pipeline at every corner
   * - 11
     - The kit's LVS extraction gives devices and junctions but no wire or
       coupling capacitance. A drawn row whose shield leaves 4 fF between wbus
       and rbus would extract clean and pass every bench while the silicon
       reads 8 mV off, and settling would be judged on a lighter bus.
     - blocks droop and settling on the drawn row
     - Not built yet. The drawn row must carry wire-to-ground and wire-to-wire
       capacitance computed from its geometry (at least wbus, rbus, the
       storage nodes and the switch lines), and the flow must stop when they
       are missing.
     - listed as pending until the row is drawn

The reviewers also worked through off-switch leakage, driver and follower
headroom at ss_cold, reset as the worst phase-margin case, the 5 ns guard gaps
against 2 ns of skew, precharge against vref behind 500 Ohm, follower recovery
within the 20 ns reset, shifter switching at sf_cold, pedestal sigma, noise,
power and kickback paths, and found them sound. Random shifter states at
power-up close many switches until the sequencer resets, which fails no row.
