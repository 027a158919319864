Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan. Each finding below had a failing case worked out by hand, and the plan was changed for each before design started. A second review of the plan added four cases, which were then checked by simulation on the first-cut circuit. The last column names the row, bench or test that now covers each case; "open" means the case still fails and is on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A stacked inverter with cascode loads cannot bias its input devices at 0.35 uA: their weak-inversion Vgs leaves no room for the cascodes at tt and fast, and the NMOS side falls into triode.
     - serious
     - Each input device folds through a cascode of the opposite type fed from a folding source near the other rail.
     - ``emg_gain`` and ``main_function`` at every corner; ``margins`` prints the Vds margin of every input, tail, cascode and folding device on the core's schematic (0.096 V or more at every corner in the first cut).
   * - 2
     - sg13_lv varactors tunnel several pA/um2 through their 2.2 nm oxide, which loads the nA output node and takes up to 13 dB off the EMG gain at the fast corner.
     - serious
     - The varactors are sg13_hv_pmos devices (7.4 nm), used in depletion over the DAC range.
     - ``emg_gain`` at fast; ``ac_eog`` prints the varactor's gate conductance (0.35 nS at fast) beside the output node's (65 nS).
   * - 3
     - A band-edge model built from the varactor alone leaves out 13% of fixed node capacitance and the body effect, and misses the 5% agreement row.
     - serious
     - The model will take the node's whole conductance and capacitance from an AC run at its own corner.
     - ``model_agreement`` (the model is not built yet, on the pending list).
   * - 4
     - Pseudo-resistors sized at fast reach TOhm at slow and cold, so a small bypass capacitor leaves the output common mode 57 mV off at 20 ms after power-up.
     - serious
     - Pseudo-resistors biased from an ibias replica, and 1 pF cap_cmim bypass capacitors.
     - ``startup`` at every corner, both modes (15.1 mV worst, at fast).
   * - 5
     - A varactor bank of thousands of small gates extracts to as many PSP devices and makes the THD and whole-channel transients too slow for CI.
     - serious
     - Few large varactor devices, a 10 us maximum step, faults aimed at AC rows, and bench run times in the CI log.
     - ``make test`` prints each bench run's time. The hv model's 10 um finger limits give the bank about 5900 fingers in 4 devices, which the layout must still extract as 4 devices (pending with the drawn core).
   * - 6
     - Sizing the output stage on gm3 alone puts the gain near 33 dB.
     - minor
     - The total output conductance (followers with body effect, cascodes, pseudo-resistors) is sized to gm_inv / 50.
     - ``emg_gain`` (34.0 to 34.1 dB).
   * - 7
     - In EOG mode the disabled units' sinks kept running, so the live follower carried eight units' current.
     - minor
     - Each disabled unit has its follower and its sink switched off together.
     - ``eog_gain`` (reported) and ``eog_band_edge_trimmed``.
   * - 8
     - Returning from EOG to EMG with the parked follower gates at 0 V collapses vg3 for about 0.3 ms.
     - minor
     - Parked gates sit at vref, with break-before-make enables, and the vg3 replica is two units wide.
     - ``top`` prints the recovery time after EOG to EMG (0.05 ms at tt, 0.047 to 0.057 ms over the corners).
   * - 9
     - The EOG input range was not stated.
     - minor
     - The datasheet will state it from a printed EOG THD figure.
     - Datasheet, on the pending list.
   * - 10
     - Breaking the CMFB loop at the amplifier's output with an L-C break hides the pole at that node and overstates the phase margin.
     - minor
     - Two-injection (Middlebrook) measurement at the break, with the sink gates on their own side.
     - ``cmfb_phase_margin`` in both modes at every corner.
   * - 11
     - A short or long serial frame would apply a code that was never sent.
     - minor
     - The shift register is copied only when exactly five bits arrived.
     - ``logic_bench`` short and long frames (ingamp_ctrl is not built yet, on the pending list).
   * - 12
     - The thermal noise line used too low a channel-noise factor for the PMOS.
     - minor
     - The noise budget was redone. In simulation the folding devices' flicker noise turned out larger than the input pair's and set their size.
     - ``emg_noise`` (2.50 uVrms worst).
   * - 13
     - The trim quantisation line did not match the DAC step.
     - minor
     - Half a step is the error. The step is 2% to 5% (larger at low codes).
     - ``emg_band_edge_trimmed``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - result and fix
     - covered by
   * - 1
     - The input offset (0.25 mV, 1 sigma) pushes about 3 nA into each output in opposite directions, which is most of the single live EOG unit's current, so the EOG band edge moves and THD grows under mismatch.
     - serious
     - Held. With the first sizes, mismatch sample 2 had 0.24 mV of offset and gave 29.3 Hz in EOG and 0.97% THD in EMG at tt. Two offset servos at the folding nodes fixed both at tt, but neither had an operating point at the slow corner. Four times the area in every device that sets the offset (input pairs, folding devices, mirrors and unit sinks) halved the offset (0.14 mV in that sample), and the EOG band edge was centred at 19.4 Hz at tt. The sample now gives 22.6 Hz at tt and 24.1 Hz at fast, against 25 Hz. A part at 3 sigma (about 0.2 mV, from the device areas) would still miss, so an offset correction remains the fix for the product.
     - ``eog_band_edge_trimmed`` and ``emg_thd`` with four samples at the time. Closed later by the offset DAC (case 14 below), with the 3-sigma rows ``eog_band_edge_3sigma`` and ``emg_thd_3sigma``.
   * - 2
     - DC-coupled electrodes a few millivolts apart cut the output stage off, and no bench applied a DC difference.
     - serious
     - Held. With no offset correction the inputs allow 0.1 mV of DC difference, stated in the ports table, with AC coupling required beyond it. At 0.25 mV the EMG THD reaches 1%.
     - Project rows ``emg_gain_at_dc_limit``, ``emg_thd_at_dc_limit`` and ``eog_gain_at_dc_limit`` run at 0.1 mV.
   * - 3
     - Followers parked at vref turn on again when an EOG output swings below vref.
     - minor
     - Held, but small within the stated input limits. At fast, with the low output 60 mV below vref, each parked unit carried 1% of the live unit's current. The case grows with the offset of case 1 and is closed with it.
     - Closed with the offset DAC. After trim, the held EOG output offset is at most about one DAC step (8 mV differential, 4 mV per side) over 20 samples at every corner, against the 60 mV of the failing case, and a parked unit's current falls by about e for every 38 mV less, so each now carries under 0.3% of the live unit's current (estimated from the failing case, not simulated). Covered by ``offset_residue_steps`` (reported).
   * - 4
     - A serial clock that stops while cs_n is high would lose the frame if the update waited for a clock edge.
     - minor
     - Not built yet. ingamp_ctrl must update mode and trim on the rising edge of cs_n with no further clk edge, sample sdi on the rising edge of clk, shift mode first and then trim3 to trim0, and its bench must stop clk between frames.
     - The ingamp_ctrl row on the pending list carries the rule.

Review of the first-cut channel
-------------------------------

The first-cut channel was reviewed as a netlist, with its benches rerun at the lock's sample counts (20 samples for both trimmed band edges, 16 for THD, PSRR and CMRR, each at tt, slow and fast). The numbering continues from the plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 14
     - The channel's own input offset (about 0.075 mV, 1 sigma) pushes a few nA into each output in opposite directions, against a single live EOG unit of about 4.6 nA. With 20 samples the trimmed EOG band edge reached 27.8 Hz at slow (sample 7) and 25.6 Hz at fast, against 15 to 25 Hz.
     - serious
     - A static offset DAC (``ingamp_offset``, five bits, two's complement, 0.25 nA a step per side) pulls a steered current from the PMOS folding nodes. The trim procedure picks its code from the EOG output offset with the inputs shorted, before the band-edge code. Its own review is in the next section.
     - ``eog_band_edge_trimmed`` at 20 samples and every corner, and the project rows ``eog_band_edge_3sigma`` and ``emg_thd_3sigma`` (0.23 mV in series with inp).
   * - 15
     - The trim procedure clamped to code 0 or 15, so a part measured at 1490 Hz got code 15 and a predicted 1693 Hz with no error.
     - serious
     - A part whose predicted band edge after trim lies outside 1802 to 2162 Hz (1700 to 2300 Hz less the 6% held-code drift budget) is rejected with an error.
     - ``trim.test`` cases trim-2.1 to trim-2.8, including both cases of the finding against the committed table.
   * - 16
     - 0.1 mV of DC between the electrodes moved the EOG band edge from 18.56 to 21.17 Hz at tt, and only the EOG gain had a row at that limit.
     - minor
     - A row for the trimmed EOG band edge at the limit. The README states the DC difference each mode tolerates after the offset trim.
     - Project row ``eog_band_edge_at_dc_limit`` (trim bench, codes held).
   * - 17
     - Magic's extraction does not merge devices, so the bank's 5900 fingers would come out as separate PSP devices and stall every extracted transient.
     - serious
     - The drawn bank is extracted first and its device count checked; parallel identical fingers are merged into one device with ng before simulation.
     - The drawn core (see the README for its state).
   * - 18
     - PSRR without mismatch measured only the schematic's symmetry (185 to 199 dB).
     - minor
     - The lock runs PSRR under mismatch with 16 samples at every corner.
     - ``psrr_50hz`` (stretch).
   * - 19
     - The hv model limits a varactor finger to 10 by 10 um, so the bank is about 5900 gates and 0.59 mm2 against the plan's 0.35 mm2.
     - minor
     - Repeated PCell instances that LVS merges. A MIM over the bank was not added, because it would shrink the DAC's tuning range and it changes the schematic.
     - The drawn core's area in the README.

Review of the offset correction
-------------------------------

The proposed offset DAC was given with its numbers to a reviewer who had no part in it, before it was simulated in the channel. The reviewer worked the cases by hand and with runs of the DAC alone and in the channel at 20 mismatch samples per corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - The thin-oxide reference diode sat at 37 mV (ff, 70 C) to 154 mV (ss, 0 C) in weak inversion, unsaturated while its cells ran at 0.9 V. The LSB came out at 0.56 to 0.78 nA instead of 0.25 nA, seven carries ran backwards and the correction grew 29 to 52% from 27 to 70 C.
     - serious
     - Diode and cells are one sg13_hv_nmos unit finger (2 by 20 um, 0.28 to 0.48 V above vss), with bit weights as finger counts. The DAC alone is monotonic at every corner with under 0.01 nA at code 0.
     - ``trim`` prints the offset before and after trim and the held residue in DAC steps; ``eog_band_edge_trimmed`` at 20 samples and every corner.
   * - 21
     - With that DAC the held residue reached 9 to 11% of the live unit's current at 70 C and 1.26 V for parts near 3 sigma.
     - serious
     - Fixed with case 20. The correction is now PTAT like the unit current.
     - ``offset_residue_steps`` (reported) and the 3-sigma rows at every corner.
   * - 22
     - An operating point could fail silently: at ss, one sample and offset code fell back to a transient operating point with both outputs at ground, which reads as a perfect null.
     - serious
     - The fixture sets a ``.nodeset`` of vdd/2 on both outputs, and every trim reading is refused unless the output common mode lies within 150 mV of vdd/2.
     - ``band_edge.test`` cases band_edge-4.8 to 4.11.
   * - 23
     - The bisection assumed a monotonic curve and, with the backward carries, picked a code other than the best one in up to 8 of 20 samples.
     - minor
     - Fixed with case 20, and the search also reads the neighbours of its final pair and keeps the smallest output.
     - ``trim.test`` case trim-6.14.
   * - 24
     - The reset code did not give zero correction (-0.32 nA).
     - minor
     - Fixed with case 20.
     - The nominal ``trim`` run (offset code 0 chosen, 0.07 mV at the EOG output at tt).
   * - 25
     - A 0.25 nA step was above a tenth of 3 sigma.
     - minor
     - The step was first cut to 0.2 nA, which left the range at 3.6 sigma. Measured as correction current, one sigma of the offset is about 3.5 steps of 0.25 nA (a 3-sigma part needs 10 to 11), so the step is now 0.25 nA again, just under a tenth of 3 sigma, and the 15 steps on either side reach 4.3 sigma.
     - ``trim_3sigma`` chooses offset codes 10 to 11 of 15 for a 3-sigma part at every corner.
