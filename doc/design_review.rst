Design review
=============

Before any design work, reviewers who had no part in the plan read it against
the requirements and the kit's model cards. They worked each case by
calculation and simulated nothing. A second reading of the plan added case 11.
Each finding is a concrete failing case, and the table keeps what was changed
and which run or row now covers it.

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
     - stress bench at ff_hot and sf_cold, with a row for every rating that
       holds. It found 4.2 V on shifter gates, more than the 3.6 V supply,
       which the README states.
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
     - A drawn row whose shield leaves 4 fF between wbus and rbus moves a read
       by 8 mV, and settling judged on a row without wiring sees a lighter
       bus.
     - blocks droop and settling on the drawn row
     - signoff's pex is Magic's capacitance extraction, wire to ground and
       coupling both, and its netlist of cell_row is what every bench
       simulates. We compute no wire capacitance of our own. Only the first
       four reads of the pipeline bench overlap a moving write bus, because
       the pedestal writes a DC level and kickback reads after its writes.
     - row ``coupling`` of ``signoff/cell_row.toml`` (a 1 V write-bus step
       during a read, on the extracted row), the floating-shield fault, and
       pipeline reads 0 to 3 on the extracted row

The reviewers also worked through off-switch leakage, driver and follower
headroom at ss_cold, reset as the worst phase-margin case, the 5 ns guard gaps
against 2 ns of skew, precharge against vref behind 500 Ohm, follower recovery
within the 20 ns reset, shifter switching at sf_cold, pedestal sigma, noise,
power and kickback paths, and these cases showed no fault. Random shifter
states at power-up close many switches until the sequencer resets, which fails
no row.

Review of the remaining work
----------------------------

After the first channel landed, one reviewer who had no part in the plan read
the specification, the plan, the kit notes, the landed project and the work
that follows it, and worked cases through them by calculation. One step was
run: the sign-off command's node renaming on the decks' ``.ic`` lines.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 12
     - The decks set every cell with ``.ic`` on ``xbench.xdut.xrow.xcK.sn``.
       The extracted row is flat, signoff renames inner nodes only below an
       instance that the deck makes, and ngspice's 'IC on non-existent node'
       voids every channel run.
     - blocks every met row
     - The cells start through the circuit. ``benches/channel.spice`` closes
       every read switch from 1 to 30 ns with precharge and reset, and no
       deck reaches inside the row.
     - every channel bench on the extracted row
   * - 13
     - LVS takes storage_cell from its own file, and its estimated
       ``Cwire_sn`` is an ideal element that LVS refuses.
     - blocks the drawn row
     - storage_cell and cell_row carry no wire estimate. The fixture's seven
       load channels carry the storage-node estimate instead.
     - drc, lvs and pex of ``signoff/cell_row.toml``
   * - 14
     - A sequencer whose write pointer keeps circling overwrites cells before
       they are read, and writes a cell while it is read, which joins wbus to
       the virtual ground and rails aout.
     - blocks pattern and INL
     - The sequencer runs a capture sequence: 16 writes from vin once at
       40 MHz, reads in address order each trailing its write by one slot,
       never a cell written and read at once. The header leaves on hdr during
       the first eight writes, so the pipeline run keeps its length.
     - rows pattern and inl at every corner, whose pipeline bench takes its
       pointers and controls from the sequencer through d_cosim, and row
       ``logic_bench``, whose bench checks on every clock that no cell is
       written and read at once and that every capture read follows its
       write
   * - 15
     - The model takes its parameters from the blocks that it is compared
       with, so a fault inside them moves both sides of model_gain, and one
       capacitance a cell makes the model linear by construction.
     - blocks the model fault
     - The model carries each cell's C(V) from the storage runs on the
       extracted row at the same corner, so its 201-level linearity record is
       not linear by construction. A row of our own holds the model's read
       gain under 1.02 V/V, where a full-scale read leaves out at 1.3 V at
       ff_hot, and the planted fault shrinks Cf.
     - row ``model_gain`` (model bench at every corner), row
       ``model_read_gain_window`` with the fault ``shrunk_feedback_cap``, and
       ``make model-linearity``
   * - 16
     - The pedestal and kickback benches do not see wbus move during a read.
       Only pipeline reads 0 to 3 do. A floating shield passes DRC and LVS,
       because LVS does not compare a net with no devices.
     - degrades coverage of an 8 mV silicon error
     - cell_row has a row of its own for the charge that a 1 V wbus step puts
       onto rbus during a read, and the layout fault leaves the shield
       floating.
     - row ``coupling`` and fault ``floating_shield`` of
       ``signoff/cell_row.toml``
   * - 17
     - The model, its fault, the flow, the logic benches and d_cosim add
       about 32 CPU minutes, so a drawn row landing at 160 would leave the
       whole CI out of reach of 180.
     - degrades CI limits
     - The drawn row landed within 150 CPU minutes of a clean-clone CI run.
       With the model bench's transistor run cut to two levels, the whole CI
       took 164.6 CPU minutes on a clean clone of commit 07d5839 and 147.4
       on commit 08112a8.
     - the timed clean-clone run in the README

Review of the landed channel
----------------------------

With every row signed off, three readers went through the landed project, one
part each: the circuits with the drawn row and its extraction, the model with
the extractor, and the sequencer with its flow. They read the netlists, the GDS
and Magic's extraction, worked cases by calculation against the kit's model
cards, and ran the extractor and the sequencer in Icarus on cases of their own.
They ran no ngspice. Cases 18 to 22 concern the circuits and the drawn row and
are closed here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - At vdda = 3.6 V a released shifter latch node floats and the opposite
       node's fall drives it to -0.6 V, clamped by its n+ drain, which injects
       into the substrate under the storage junctions. A keeper sees 4.20 V
       gate to source and an nMOS 4.10 V gate to drain. No row held it.
     - degrades reliability
     - The shifter is a full latch. Logic pull-downs under sg13_hv cascodes
       on vddl replace the 20 um sg13_hv pull-downs, hold nMOS keep the low
       node at vss, and each pull-up stack has its switched device on the
       node. Rows of our own hold every HV gate-source and gate-drain voltage
       to 3.7 V and every n+ and p+ junction's forward bias to 0.3 V at
       ff_hot and sf_cold. The planted fault leaves the holds out. With the
       cascoded pull-downs the nodes then stay inside the junction rows
       (0.164 V), so the HV gate rows catch it (3.720 V gate to drain).
     - rows ``stress_hv_*_gate_*``, ``stress_nplus_forward`` and
       ``stress_pplus_forward``, fault ``shifter_without_holds``, rows
       ``switch_edge_gap`` and ``switch_edge_gap_mismatch``, ``make
       crossings``
   * - 19
     - A write landing during a read moves the written cell's storage node,
       which has 0.33 fF to rbus, and the coupling row stepped wbus with no
       cell written, so it saw only the read cell's own path.
     - degrades pattern margin, voids the coupling row's claim
     - The coupling bench writes a second cell across the step, and the row
       ``write_during_read`` holds 0.3 mV a write. A vss fence in Metal1 over
       every switch gate between its storage-node and bus strips, with sn and
       the bus contacted at opposite ends of the gate, took the couplings to
       0.045 fF (rbus) and 0.061 fF (wbus) and the row from 1.23 to 0.19 mV
       at tt.
     - rows ``coupling`` and ``write_during_read`` of
       ``signoff/cell_row.toml`` at tt, ss_cold and ff_hot
   * - 20
     - The noise estimate weighs the reset sample by Cf/Cs instead of
       C_rbus/Cs, counts the follower's noise during reset, and counts the
       bench's source resistors as the IP's.
     - voids the read-noise figure
     - The reset phase is taken at c - (C_rbus/Cf) a, the charge that the
       transfer leaves on Cf, with C_rbus/Cf measured in the deck, and the
       source resistors are silent in the figure with their share printed
       apart. The stretch was then pursued with a 1.7 pF read load, a wider
       input mux and a wider write-driver input pair.
     - the noise bench (row ``read_noise``, stretch)
   * - 21
     - vdda is ideal in every bench, wbus has 46.5 fF to the write band's
       vdda rail, and the pMOS sampling edge draws from vdda at the sampling
       instant.
     - unmeasured
     - The kickback deck's third pass puts a 10 mV square on vdda through
       write and hold. The write driver's Miller capacitor tied the output
       gate to wbus, so a supply edge landed on the written level (3.3 to
       3.8 mV). Cc now returns through a common-gate buffer, and a vss guard
       between wbus and the write band's vdda rail took that coupling to
       3.4 fF.
     - row ``vdda_square`` at every corner (kickback bench)
   * - 22
     - The datasheet gave a 3.3 V gate rating that the 3.6 V supply already
       exceeds at DC, and the stress bench drove the shifters only with the
       stdcell buffers' edges.
     - voids the stress figures
     - The datasheet states the DC overstress that the supply range sets
       (3.6 V against 3.3 V, 9%), and the rows hold what the design controls,
       no ringing past the rails. The stress bench drives a second set of
       shifters through 0.5 ns ramps.
     - the stress bench at ff_hot and sf_cold

Review of the soundness work
----------------------------

One reviewer read the landed shifter, write driver, charge amplifier, fenced
row and their benches, and ran block decks of its own at the corners. Cases 33
to 37 are closed here. Cases 23 to 32 concern the test mode and the
deconvolution readout, which signoff/pending lists as not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 33
     - The read load grew from 1.0 to 1.73 pF for noise, and the 15 ns reset
       no longer clears a full-scale read at the 3.0 V corners, so each read
       keeps part of the one before.
     - degrades INL and pattern, corrupts consecutive samples
     - 0.73 pF of the load is switched in only after reset, with its plate
       held at vref in reset, and the follower's current source has a 40 uA
       bias line of its own, whose recovery from the follower's slew held
       the rest. The options tried, with their memory, noise, margins and
       power, are in the failure notes.
     - row ``read_memory`` at tt, ss_cold and fs_hot, ``make
       read-memory-corners`` for ff_hot and sf_cold
   * - 34
     - With vddl missing while vdda is up, every shifter settles with its
       switch closed until vddl passes about 0.8 to 0.9 V.
     - degrades power-up safety
     - A vddl sense on vdda drives logic_off, and an nMOS in every shifter
       holds its latch off while vddl is below 0.54 to 0.73 V. The sense draws
       1.5 to 3.5 uA.
     - row ``power_up`` at tt, ff_hot and sf_cold, fault
       ``power_up_without_hold``
   * - 35
     - The noise deck weighs the reset sample by C_rbus/Cf from AC runs with
       vref driven, which leave out the sense transistor's gate charge.
     - voids the read-noise figure
     - The weight comes from two linear transients from reset into transfer,
       and both weights are printed. The read noise at tt is then above 350
       uV, and the stretch goal is listed in signoff/pending.
     - the noise bench (row ``read_noise``, stretch)
   * - 36
     - signoff/pending was empty while the deconvolution readout and the test
       mode's kickback figure were not built.
     - voids the pending list
     - Every row, cell and fault not built yet is listed under a key without
       a colon.
     - the pending list that ``make test`` prints
   * - 37
     - CI took 216.4 CPU minutes, past the 170 allowed.
     - breaks the CI budget
     - The whole-channel decks stop where their last transfer ends, the
       pipeline deck prints its CPU seconds per simulated microsecond, and
       the crossed-pointer fault is caught by the power bench at tt instead
       of a pipeline run. Every looser solver setting tried moved the reads
       by more than 20 uV in total, and no lighter shifter was tried. The
       clean-clone run of commit 155118e took 146.0 CPU minutes with the new
       rows and fault in it.
     - the timed clean-clone CI run in the README
   * - 38
     - The supply-sequencing claim named no ramp, and with 0.1 us ramps swb
       lags vdda past the power_up limit.
     - voids the supply-sequencing claim
     - The datasheet limits it to ramps of 1 us or longer.
     - row ``power_up``
