Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification, the locked limits and the plan, and who worked concrete cases through it
without simulation. A second reading of the plan added cases P1 and P2. Rows S1 to S7 come
from the change to the sense amplifier and its threshold gates, which was read by a fresh
reviewer with simulation at each of its two steps and once more in its final form. Rows V1
to V7 come from a review of the landed circuit, in which one reviewer worked cases through
the netlists and ran two whole-macro simulations. The changes made for V1 to V4 (the latch
enable from the clk pin, the dummy row, the smaller drivers, the tail resets and the keeper
on the evaluation foot) were then read by a fresh reviewer with simulation, after they were
built; rows F1 and F2 are that review's. Rows D1 and D2 come from the drawn slice, and rows D3 and D4 from the compact slice drawn for the Schmitt detector and the macro's first runs on it. Rows Y1
to Y3 come from a fresh reviewer's reading, with simulation, of a proposed reset on the y
nodes of the threshold cells, which was not built. Rows M1 to M5 come from building the
real-number model, the self-test and the drawn leaf schematics. Rows W1 to W6 come from a
review of the drawn slice, which measured its energy device by device and tried other detector
forms in a development copy of the column fixture, and rows X1 to X4 from a reading of the
resulting plan without simulation. Rows Z1 and Z2 come from a fresh reviewer who worked the
proposed detector, local wordlines and precharge by column position through small ngspice
decks of its own before they were built. The figures that rows W1 to Z2 give for the fixed
circuit come from the CI run of commit f8d0310 and the runs that the design notes name. Each row names
the bench or row that now covers the case; where that bench has not run at every corner
yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The kit's sf corner is fast NMOS with slow PMOS, so the corner first planned for the
       hardest write (slow NMOS against fast PMOS) was the easiest one, and the hardest
       write was judged nowhere.
     - high
     - Corners fs_cold (write) and sf_hot (bitline leakage against a slow precharge) are
       locked; the bit cell and write driver are sized at fs_cold.
     - checkerboard and readwrite rows at fs_cold; crossings outside CI
   * - R2
     - With one shared tail the falling output stops near vdd - Vgs,n, a window that moves
       by 0.1 V over the corners, so no fixed Schmitt threshold trips at ff_hot.
     - high
     - Two amplifier halves, each with its own current-limited tail, so the falling output
       reaches vss; every acting threshold lies below the zero-split floor.
     - offset bench (floor_v, vmid_v, vds_margin_v at every corner); zerosplit rows
   * - R3
     - An offset alone, before the bitline split, drives an output to its floor early in
       the read; a latch-like threshold above the floor fires pd with the wrong data.
     - high
     - No threshold that acts may be reached without a split, including 4 sigma of the
       Schmitt threshold itself.
     - zerosplit rows at every corner and over 30 seeds at ss_cold, both vhl_sel values
   * - R4
     - At the start of sensing both outputs fall towards the tail node while the diode node
       lags, so both Schmitts could trip before the wordline is up.
     - high
     - Current-limited tails hold the tail node at its balance level; thresholds lie below
       the floor.
     - zerosplit rows; the column bench's first read after a write
   * - R5
     - An lvt mirror adds 7 to 8 mV of offset at low overdrive and loses its headroom at
       sf and -40 C, so the 12 mV sigma fails at some corners.
     - high
     - The plan made the mirror pfet_01v8. Measured, that mirror left the pair in triode at
       every corner (row S1), so the mirror is pfet_01v8_lvt (W=4 L=1 at first, W=3 L=1 with a
       tail of half the current since the energy work), and
       the offset row stands on the offset bench's 50 seeds. Where it misses, it is listed.
     - offset bench prints each device's share of sigma at every corner; offset row
   * - R6
     - Every write is still on when the clock falls, which also opens the input latches; the
       next word's data reaches the write driver while row 15's far end is still up.
     - high
     - A dummy far-end wordline gives the wordline-off event; pre_b falls and the latches
       open only after it, and the write driver is released with wlen.
     - readwrite inputs change at the clock fall and 1 ns after the rising edge, the
       checkerboard's at the clock fall; column bench prints write_guard_ps (latch opening after the far wordline is off)
   * - R7
     - vhl_sel = 1, the value the self-test leaves in parts that pass, was never judged, and
       a change of vhl_sel just after the rising edge could glitch the NAND.
     - high
     - Every sensing row runs at both vhl_sel values, and vhl_sel is captured by an input
       latch.
     - column, readwrite and zerosplit rows at vhl_sel 0 and 1; readwrite toggles vhl_sel at
       one read edge
   * - R8
     - The whole-macro checkerboard capped at a 10 ps step would need about 70 minutes a
       corner, near CI's limit.
     - high
     - Every transient sets its maximum step (100 ps) and leaves the edges to the step
       control; one thread a run.
     - run times recorded in the README
   * - R9
     - Read energy rebuilt from the kit's figures came to 3.3 to 3.6 pJ against the 3.0 pJ
       limit.
     - high
     - Minimum input latches, minimum precharge devices, the unselected Schmitt pair
       switched off, fast output edges.
     - energy bench with the array, control and slice shares
   * - R10
     - At ss_cold the clock-to-wlen, decode and output stages are each longer than planned,
       leaving the access time close to 5.0 ns; inverters are slower at 105 C.
     - medium
     - inv_8-class pre_b driver, wlen from the far end of pre_b, buf_4-class dout driver, and
       the access row judged at -40 and 105 C at every process corner.
     - readwrite prints each stage's crossing; access_time at both temperatures
   * - R11
     - pd had no latch: the output reset lifts the outputs before the tail is off, the NAND
       falls back and pd stops at mid-rail.
     - medium
     - A keeper latches pd low until se falls, and the output reset is driven from a
       buffered copy of the latched pd.
     - column bench prints pd_low_v and apd_misfires at every corner
   * - R12
     - The column bench as first listed could not measure its rows (no output latch, no
       write driver, floating NOR inputs), and the sense baseline still had pd in series.
     - medium
     - The column bench holds the whole bit slice with its output load and ties the other
       NOR inputs to vss; the baseline amplifier has its pd input tied to vdd.
     - column and sense benches
   * - P1
     - A decoder slip that ignores one address bit (say addr[4]) aliases word a with
       a ^ 16. The checkerboard writes both with the same word, the inverse only touches
       row 15, and four readwrite words cannot pair every bit, so the slip passes every row.
     - high
     - The read checker counts an error in any access whose raised wordlines and column
       selects are not exactly those of its address.
     - readcheck.tcl in readwrite, checkerboard and startup; tclsh case read_alias
   * - P2
     - The pd margin is a difference of gate delays and is smallest at the fastest point,
       ff at 1.98 V and -40 C, which no locked pd row visits.
     - medium
     - A row of the project's own runs the column bench at ff, 1.98 V, -40 C at both
       vhl_sel values with the same 200 ps limit.
     - row pd_after_data_fast_cold
   * - S1
     - With a pfet_01v8 mirror the pair's drain-source voltage at balance is
       Vgs,n - Vsg,p, negative at every corner: a first cut had a floor of 0.55 V at tt and
       0.32 V at ss_cold, an offset sigma near 16 mV over 10 seeds, and pd never fell at
       ss_cold.
     - high
     - Mirror in pfet_01v8_lvt, W=4 L=1, now W=3 L=1 over a tail of L=2.
     - offset bench (vds_margin_v, floor_v); column rows
   * - S2
     - A threshold gate with a pfet_01v8 input trips near vdd - abs(Vtp), which does not
       follow the floor vdd - Vgs,n: at ff, 1.98 V, 105 C it tripped at 1.29 V against a
       1.05 V floor, so an offset of 3 mV fired pd. sf_hot and ss at 105 C failed alike.
     - high
     - Every data gate and Schmitt input is a replica of the pair device, an nfet_01v8 whose
       source is the output it watches, loaded by an lvt copy of its own half's mirror, so
       its trip follows the tail current and the floor at every corner. Its length sets how
       far below the floor it trips (0.5 um data gate, 2 um upper, 4 um lower at first). With
       the mirror at W=3 every copy carries a larger share, so the data gate is W=0.56 and
       the upper replica L=1.5 to keep their depth below the floor, and the lower replica is
       L=2, still below the upper.
     - zerosplit rows; column rows at both vhl_sel values
   * - S3
     - With the copy's gate on the lagging mirror node, the copy is off at the start of
       sensing while both outputs dip towards the tail node, so a detect device with its
       gate at vdd discharged x with no split (ss, sf and ff at -40 C in a slice bench).
     - high
     - The detect device's gate is the opposite amplifier output, so a common-mode dip of
       both outputs leaves it off.
     - zerosplit rows; slice bench with 1 mV and 40 mV of static split at nine corners
   * - S4
     - An always-on keeper on x was stronger than the copy (2.8 against 1.6 uA at tt), so
       the trip no longer followed the floor, and a longer keeper slowed x.
     - medium
     - No keeper. x is precharged while its gate is not armed (en for the Schmitt cells,
       arm = se and not pd for the data gates).
     - column rows
   * - S5
     - After pd the copies are off and the outputs are reset, so an x left part-way down
       floated at mid-rail and the Schmitt inverter drew 14 uA. A latch device on x drew
       60 uA instead, through the detect device from the reset output.
     - high
     - pd closes both Schmitt enables and the data-gate arm, so every x is precharged high
       as soon as pd falls; PMOS resets on the mirror and tail nodes as well as the outputs.
     - sa_current_after_pd row; pd_latched_low row
   * - S6
     - The falling output below the floor is slewed by the tail current alone, so the data
       gate and the Schmitts trip late: dout 1.2 to 2.4 ns after se in a slice bench, and
       more sense energy than planned.
     - medium
     - The tail is shortened to L=1 um. The access-time and energy rows report what is left.
     - access_time and read_energy rows
   * - S7
     - At the cold corners the pair is still near triode at balance (vds_margin_v -0.09 V
       at tt with the L=1 tail), which raises the input-referred offset.
     - medium
     - Not fixed in the first cut. The tail of L=2 that came with the energy work lifts the
       margin to -0.024 V at tt and -0.095 V at ss_cold (offset bench), and the offset row is
       met at every corner.
     - offset row
   * - S8
     - After pd, with the lower pair selected, the amplifier's supply current 3 ns later
       was 0.60 uA at ff, 1.98 V, 105 C in a reviewer's slice bench (0.24 uA at 5 ns), a
       recovery of the mirror and tail nodes rather than leakage.
     - medium
     - PMOS resets on the mirror nodes, driven from the buffered pd, and PMOS resets on the
       tail nodes, driven from se and the buffered pd, so the tails stay at vdd from pd until
       the next read and no pair device recharges them or pulls a mirror down. 0.289 uA at
       ff_hot, vhl_sel 1 (column bench).
     - sa_current_after_pd row at ff_hot
   * - V1
     - A read costs 4.60 pJ at tt against 3.0 pJ: 1.31 pJ in the control block, the input
       latches and the decoders, 2.09 pJ in the four slices, 0.39 pJ in the dout latches.
       The review allots about 0.8 pJ to the control domain and 0.25 pJ to each slice.
     - high
     - Every block and the control's clock, latch enable, pre_b, wlen, se and wdrv drivers
       on supply pins of their own; drivers sized down against the access slack; minimum
       enable, arm and precharge devices in the detector; the energy bench reads with the
       pins changing once a cycle. Neither allotment is reached after the attempts in the
       design notes, and the amplifier kept its full tail current once the drawn slice's
       wiring showed what the halved one cost in access time. The row is listed.
     - energy bench, every share at both vhl_sel values; read_energy row
   * - V2
     - 0.81 uA 3 ns after pd at ff_hot against 0.5 uA: the tails, left floating at pd, were
       recharged through the pair devices, which also pulled the mirrors down.
     - high
     - PMOS tail resets driven from se and the buffered pd hold each tail at vdd from pd
       until the next read. On the drawn slice the row misses again (0.77 uA), from the
       slow recovery of the y nodes (row Y1), and it is listed.
     - sa_current_after_pd row at ff_hot
   * - V3
     - Pins from same-clock dfxtp_1 flops whose clock leads clk by 95 ps overwrote the
       access, because the input latches closed six stages after clk.
     - high
     - The latches close from a NOR of the clk pin and pre_b, and each pin passes an
       inverter ahead of its latch, so the hold time is negative at every corner.
     - row hold_flops (hold bench, every pin from a flop clocked at least 100 ps ahead,
       every corner); setup-hold search for the datasheet
   * - V4
     - The dummy row's devices never formed a channel, so dwl carried about 11 fF against
       21 fF for a real row and write_guard read optimistic.
     - medium
     - Half the dummy devices have both ends at vss, so their channel forms as in a real
       row, and the dummy wire matches the array's.
     - write_guard row at every corner and both vhl_sel values; one whole-macro run
   * - V5
     - With trapezoidal integration the delays moved with the step: 2.208 ns at 100 ps and
       2.084 ns at 500 ps against 2.184 ns for gear at 20 ps (readwrite, tt, 105 C).
     - medium
     - Gear with KLU and device bypass, at a 50 or 70 ps maximum step where a row is a delay
       or an energy and 100 or 200 ps where it is a count; a 500 ps step flipped the done
       latch in the column bench, and a 400 ps step misread two bits in the checkerboard, so
       neither is used.
     - make reference (readwrite, column and energy at tt against gear at 20 ps with no
       bypass), figures in the README
   * - V6
     - The unmet stretch row sense_energy was not on the pending list.
     - low
     - Listed with its figure while it misses.
     - signoff/pending
   * - V7
     - CI took 338 to 419 CPU-minutes, about three hours on a two-core machine.
     - high
     - KLU, bypass and gear; readwrite, column, zerosplit and startup sequences cut to what
       their rows name; the hold case in a bench of its own; longer steps for the count
       benches; at most two runs at once, as on a two-core machine.
     - .ci/run prints the CPU-minutes of the whole run; README
   * - F1
     - The row pd_latched_low took pd's lowest level between its fall and se's fall, so it
       could not fail: a column waveform with pd lifted to 0.9 V through every latched
       interval still read 0.044 V.
     - medium
     - The checker takes pd's highest level from its settling until se starts to fall. On
       the drawn slice the row then missed at ff_hot, with pd still falling when se fell
       (row D2).
     - pd_latched_low row; tclsh cases column_pd_lifted and column_pd_lifted_swapped
   * - F2
     - With se held high for several ns after pd (the other three pd tied to vdd), the
       sense supply 3 ns after pd reads 0.57 uA at ff_hot and 0.61 uA at fs, 1.98 V,
       105 C, leakage through the feet and the off devices. In the macro se stays high that
       long only if another bit's pd comes 3 ns later.
     - low
     - None yet. The column fixture's pd fall is followed by se within about 0.5 ns, as in
       the macro when the four bits resolve together.
     - reviewer's long-hold column runs; not a row
   * - D1
     - The drawn slice is 16 um wide and stacks four threshold cells, the amplifier and the
       detector, so the amplifier outputs, mirrors, se and pd carry 9 to 23 fF of wire
       against the 2 fF first estimated. With the tail current halved for energy, a read of
       word 63 at ss_cold and 105 C took 7.65 ns on the extracted slice.
     - high
     - The replicas were placed next to the amplifier and the route table chosen for the
       amplifier nodes; the amplifier went back to its full tail current and the se driver
       to its first size. The access time is 4.95 ns there on the extracted slice, and the
       read energy, the current after pd and pd_latched_low miss on it.
     - slice configuration (resolve row); every macro row on the extracted slice
   * - D2
     - On the drawn slice pd, with 19 fF of wire, was still falling when the done path
       ended se about 0.3 ns after it, and pd_latched_low read 0.52 V at ff_hot.
     - medium
     - The detector's evaluation devices are 1.26 um wide and the pd buffer drives its
       drawn wire with a 1.26 um pair; pd_latched_low is at most 0.082 V.
     - pd_latched_low row at every corner and both vhl_sel values
   * - Y1
     - PMOS resets on y, gated by se, cut the current 3 ns after pd to 0.33 uA at ff_hot,
       but y then starts each read at vdd and the replica must pull it down before x moves,
       so pd falls 0.19 to 0.74 ns later over the corners and a read costs about 35 fJ more
       a slice. At ss, 1.62 V, 105 C and vhl_sel 0, pd then falls after the clock, as a
       runt, and with the se load of all four slices one read's pd never fell. At tt and
       105 C the window 3 ns after pd then reaches the clock fall (0.69 to 7.0 uA). Gating
       the resets from the buffered pd gave the same delay.
     - high
     - Not built. The current after pd stays listed until the detector is fast enough to
       pay for the resets.
     - reviewer's column runs at every corner and at ss, 1.62 V, 105 C; zerosplit at every
       corner
   * - Y2
     - At ss, 1.62 V, 105 C and vhl_sel 0, pd falls only about 70 ps before the clock falls
       and pd_latched_low reads 0.181 V. No row runs there.
     - medium
     - None yet; it needs a faster detector.
     - make crossings at ss, 1.62 V, 105 C (README); crossings listed on signoff/pending
   * - Y3
     - up_en couples 2.9 fF of drawn wire into the y node of the lower threshold cell on
       sa_outb, which lifts it to 2.12 V at ff_hot, above the 1.98 V supply.
     - low
     - None. Separating the two in the route table would reduce it.
     - reviewer's column run at ff_hot with probes
   * - M1
     - The slice bench raises se with the wordline through a buf_2 with one slice on it,
       while in the macro se comes from the control with four slices on it and reaches half
       the supply 0.22 ns after wl15 at tt. Taken from the slice bench, the resolve delay was
       0.81 ns against 1.22 ns in the macro, and the model read 17% short.
     - high
     - The model's slice run raises the wordline, column select and se from the control,
       column decoder and row driver, with three more extracted slices on se. The model
       reads 4.8 to 6.9% short at every corner.
     - model_agreement row at every corner
   * - M2
     - The column bench hung 15 fF on se and on each column select for the other three
       slices, an estimate from before the slice was drawn, whose se alone takes 35.7 fF.
       Its se reached half the supply 0.57 ns after clk at tt against 0.85 ns in the macro,
       so every row judged there saw an earlier amplifier than the macro's.
     - medium
     - Three extracted slices' charge on se, the column selects and vhl, and the macro's
       wire. se now comes 0.75 ns after clk, and the rows' worst figures moved by at most 7 ps
       and 0.03 uA (CI runs of ab1e100 and b8d69f2).
     - every column and zerosplit row at every corner
   * - M3
     - The model's bitline term, C_bl times the split over the cell current, is about half
       of the macro's time from wl15 to the split, because the column select rises after
       the wordline and the data line starts the read 25 to 40 mV above vdd. The model
       also ignores vhl_sel, whose value moves the transistor access time by up to 80 ps.
     - low
     - None. The model holds within 10% with the equation as specified.
     - model_agreement row at every corner
   * - M4
     - The startup bench took its idle current from a window that began 2 ns after the
       clock fell, which at ss_cold still held the precharge, and printed 23 uA where the
       macro settles at 0.012 uA.
     - low
     - The idle bench stops the clock low after a read and reads the current over the last
       20 ns of a 600 ns tail, with the 20 ns before it within 1%. The startup bench keeps
       only its error count.
     - make idle at every corner (datasheet)
   * - M5
     - A self-test whose reset is low from time zero gets no falling edge in simulation, so
       the asynchronous clear never runs and every output stays unknown.
     - low
     - The reset test starts rst_n unknown and asserts it at 1 ns, as a reset source does
       once the supply is up, and fails on any unknown output bit.
     - post_reset row
   * - W1
     - On the drawn slice a read took 7.65 pJ at tt, 4.55 pJ of it in the four slices. The
       replica thresholds tripped only after about a threshold voltage of output swing, so
       pd fell 3.86 ns after the falling output crossed half the supply, and a slice's sense
       supply drew 1.10 pJ a read against 0.60 pJ for the held-on amplifier, three quarters
       of it in charging wire and gates.
     - high
     - A Schmitt buffer directly on each amplifier output, a high-skew nand and a dynamic
       inverter with keeper; pd on the tail feet, every reset on se alone. The detector
       takes 1.20 and 1.14 ns at tt (vhl_sel 0 and 1), and a slice's sense supply 0.332 and
       0.325 pJ a read, on the schematic slice with estimated wire. The read energy row
       still misses (design notes, read energy by booked net).
     - energy, sense and slice benches; zerosplit and column rows at every corner and over
       30 seeds at ss_cold and fs_cold
   * - W2
     - Everything but the slices took 2.9 to 3.1 pJ, 1.0 pJ of it bitlines and data lines
       swung fully, because a cell empties its bitline within 0.55 ns and all 16 columns of
       a row were on.
     - high
     - Local wordlines by column position, so that a read opens four cells, and the bitline
       precharge switched for the addressed position only. Bitline restore is 0.156 pJ and
       data-line restore 0.266 pJ, the control 0.723 pJ with se at 0.279 pJ.
     - energy bench, split by booked net
   * - W3
     - The access time at ss_cold and 105 C was 4.91 ns, 86 ps inside its limit, while
       signoff's capacitance corner switches the kit's capacitor parameters only and leaves
       every estimated and extracted wire capacitor nominal.
     - high
     - The access time aims at 4.5 ns at the worst corner and reads 3.47 ns at ss_cold and
       105 C on the schematic slice. The capacitance corner stands on the pending list as a
       tool item, and the crossings with every wire capacitor scaled by 1.15 and 0.85 wait
       for the redrawn slice.
     - access_time row; make crossings (not yet run with scaled wire)
   * - W4
     - The energy bench read words 63 and 62 in turn, so only addr0 toggled and 12 of 13
       latches and the row decoder never switched.
     - medium
     - The judged reads alternate word 63 holding 0xf and word 0 holding 0x0, so every address
       and dout bit toggles, at the costlier vhl_sel value; the mean over a seeded random
       sequence is printed beside it (3.534 against 3.833 pJ at vhl_sel 0).
     - energy bench
   * - W5
     - The documents put the 186% sense-energy ratio down to a baseline simulated without
       wiring, while the drawn power-down slice itself had risen from 0.40 to 1.08 pJ.
     - medium
     - The baseline carries the slice's estimated wire. The power-down slice takes 0.332 pJ
       against 0.601 pJ for the baseline at vhl_sel 0 (55.2%) and 0.325 against 0.601 pJ at
       vhl_sel 1 (54.1%); the stretch row stays missed.
     - sense bench
   * - W6
     - The ports table said that vhl_sel 1 gives less energy, while the energy bench read
       more at 1 than at 0.
     - low
     - The documents give the measured figures: 3.792 pJ at vhl_sel 1 against 3.833 pJ at 0.
     - energy bench at both values
   * - X1
     - The plan took 23 mV as four sigma of a Schmitt threshold, where it is about one
       sigma of a minimum pfet, and the upper trip lay only 30 mV below the zero-split floor
       at fs_cold in the measured development form.
     - high
     - The buffer's devices are sized by area (input pair 1 by 0.35 um, feedback 0.7 by
       0.5 um), for an estimated trip sigma of 8.5 mV. The least nominal gap is 290 mV (DC,
       ss_cold), 492 mV at fs, 1.98 V, and the upper trip stays 108 mV below the zero-split
       bench's lowest output at fs_cold. Over 30 seeds at fs_cold with vhl_sel 1 pd never
       falls with the wordline held off.
     - rows trip_gap_samples, trip_gap_sigmas, trip_gap_sigmas_fs_high and the fs_cold
       zerosplit mismatch rows
   * - X2
     - The upper pair's pd margin was 228 ps at fs_cold and 273 ps at ff and -40 C with the
       drawn wire, and each sigma of trip spread moves pd by 65 to 100 ps.
     - high
     - Aim at 400 ps nominal for both pairs. The margin is 473 ps at fs_cold and 402 ps
       least over 30 seeds there, but 315 ps at ff_hot and 224 ps at ff, 1.98 V, -40 C with
       vhl_sel 1, so the aim stands on the pending list while every row holds.
     - pd_after_data, pd_after_data_fast_cold and the ss_cold and fs_cold mismatch rows
   * - X3
     - Net by net the new detector, local wordlines and half wire still left about 3.5 pJ.
     - high
     - A budget by booked net with the control cuts named and measured one at a time. The
       read takes 3.833 pJ, listed with its attempts.
     - energy bench, split by booked net
   * - X4
     - Judging the energy on random reads would have eased the lock's stimulus by about
       0.1 pJ.
     - medium
     - Judged on the all-toggle reads at the costlier vhl_sel value, with the random mean
       printed beside it.
     - energy bench
   * - Z1
     - The dummy's copy of the column-select gate drove one local wordline driver while a
       real select line drives 16 and the mux inverter, so at ss_cold after a write the
       dummy fell 0.8 ns before the far local wordline, and pre_b turned the precharge on
       against a just-written cell that was still open.
     - high
     - The dummy's select line is a half-scale replica of a real one: half the select gate,
       the dummy's driver with seven deselected nor input gates, half the mux inverter and
       half the wire, so that its delay tracks a real line's.
     - write_guard at every corner, read on the written word's local wordline
   * - Z2
     - With a three-input column select and a driver of the row driver's sizes the local
       wordline rose 0.87 ns after wlen at ss_cold, against 0.19 ns for the single
       wordline.
     - medium
     - A two-input column select of wlen and a static decode, and a four-stage local decode
       sized for a path effort of about 200: 0.36 ns from wlen to the local wordline at
       ss_cold.
     - access_time row
   * - D3
     - The compact slice (16.00 by 47.62 um) carries more wire than the schematic assumed on
       every net: outputs 8.5 and 8.9 fF against 5, mirrors 6.9 and 6.6 against 5, se 13.8
       against 11, pd 12.0 against 10 and the data lines 13.7 and 13.4 against 11. Its resolve
       delay is 1.00 ns at ss_cold against 0.61 ns on the schematic with estimates.
     - medium
     - Seven placements were tried and the one with the least resolve delay kept (design
       notes, resolve on the compact slice); the resolve row holds at 1.00 ns against 1.1.
       The wire budget is not met.
     - slice configuration (resolve row, pex wiring figure); slice_resolve and
       slice_resolve_skew on the extracted slice
   * - D4
     - On the extracted slice the detector takes 2.0 ns at tt against 1.2 ns, so the
       amplifiers stay on longer: a slice's sense supply takes 0.56 pJ a read against 0.35, the
       read energy 4.9 pJ, the sense ratio about 96% of the baseline, and the current 3 ns
       after pd 0.516 uA at ff_hot against 0.5.
     - high
     - None yet. Deleting the wire of the detector's own nets from the extracted netlist
       brings its delay at tt from 2.01 to 1.26 ns (design notes, where the drawn slice's
       detector loses its time), so those nets are to be drawn shorter or their stages
       sized for them. read_energy and sa_current_after_pd stand on signoff/pending.
     - energy, sense and column benches on the extracted slice (CI run)
