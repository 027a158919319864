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

Review of the plan beyond the specification
-------------------------------------------

The plan for the compact channel, the multiplexed array and the modes was reviewed by reading, with the figures of the last whole sign-off, before any of it was built. These are its five findings, in its order.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - On-chip AC coupling sized against the 11 pF that each pin shows to common mode costs about 2.8 dB of EMG gain, because a differential signal sees the 21 pF across the pins. Holding 32.5 dB would need 230 pF per pin.
     - serious
     - No on-chip AC coupling. The datasheet gives the external network.
     - Nothing to run on the chip. The external network with its values is later work for the datasheet (wholly drawn channel); ``input_capacitance_diff`` reports the 21 pF it rests on.
   * - 27
     - The pins draw 0.08 to 0.13 nA each, which saturates a coupling pseudo-resistor (about 26 pA of linear range at 1 GOhm) and leaves the pins 60 mV above vref and about 2 mV apart.
     - serious
     - No on-chip AC coupling (with 26). The datasheet will give the largest bias resistor to vref that keeps the pins' DC difference within the offset code's range.
     - ``input_leakage_inp`` and ``input_leakage_inn`` (reported); the resistor value is later work for the datasheet.
   * - 28
     - The compact channel does not fit 0.40 mm2 with a lower EOG node alone and MIM over the bank: both pairs at 460 pF EOG need about 0.43 mm2 of bank.
     - serious
     - All three levers: the EOG node at about 35 nS (input current and live unit scaled in EOG mode), MIM beside every varactor, abutted bank rows.
     - ``core_area_mm2`` (0.485 mm2, pending, see the design notes for the attempts), and ``eog_band_edge_trimmed``, ``eog_band_edge_3sigma`` and ``eog_band_edge_at_dc_limit`` on the redesigned node at every corner.
   * - 29
     - A passive multiplexer on the channel's output leaves about 0.91 mV of its own charge at the end of a 31.25 us slot against 0.25 mV.
     - serious
     - A unity-gain buffer on every output ahead of the multiplexer.
     - Later work (the array's settling row).
   * - 30
     - A transient record of the EOG band edge under the switched multiplexer load would take about 21 minutes a corner.
     - minor
     - With a buffer per output the load is static, so the row is an AC run of the channel with the buffer's input as its load.
     - Later work (the array's buffered EOG band-edge row and the CI log's bench times).

Review of the compact core
--------------------------

The compact core's circuit (EOG scaling in the bias and on the unit line, MIM beside every varactor, the smaller bank) was given to a reviewer who had no part in it, while it was still on the core's schematic. The reviewer read the circuits and ran the trim bench at fast with 20 samples. Figures in the fix column come from the extracted compact core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 31
     - With the EOG switch in series with the extra reference fingers, start-up at slow stopped at 22 us (timestep too small at ibias) while the node between the switch and the fingers floated.
     - serious
     - The switch moved to the gate of the extra fingers, which is held at vss in EMG mode, so it carries no current. The start-up bench takes a 2 us maximum step.
     - ``startup`` in both modes at every corner.
   * - 32
     - The offset DAC's step follows the bias (4/7 in EOG) but the live unit falls by a further 5/7, so one step is about 7% of the live unit instead of 5%. The correction grows by about 14% from 27 to 70 C while the offset does not, so a 3-sigma part holds 1.67 steps at fast, about 10% of the live unit.
     - serious
     - Left as designed, and off the pending list since the model-range channel: there the 3-sigma part holds 1.13 steps at fast (about 7% of the 2.29 nA live unit) and the worst of the 20 samples 1.51 steps (about 9%), under the 10% aimed at (clean-clone CI run of revision e65ff08, extracted core). Scaling the step by a further 5/7 would need 1.4 times the codes, which the five bits do not have at 3 sigma.
     - ``eog_band_edge_3sigma`` and ``offset_residue_steps`` (reported).
   * - 33
     - The EOG scaling sits in the bias block, which the planned array shares between four channels, so one channel in EOG would move every other channel's EMG gain and band edge.
     - serious
     - Later work. The array must scale each channel's own lines, or give each channel its own reference.
     - Later work (the array's rows with channels in different modes).
   * - 34
     - The kit's deck caps the MIM in one GDS at 174800 um2 (MIM.gR, a recommended rule that the sign-off runs). One core uses about 165000 um2, so two channels in one GDS already fail.
     - serious
     - Later work. The array needs a MIM budget per channel of about 40000 um2, and the bank takes back the capacitance as varactor.
     - DRC of the core (``signoff/ingamp_core.toml``); the array's DRC later.
   * - 35
     - The bank holds about 2.6 fF/um2 instead of the plan's 3.4, because the code range allows a MIM of only about a third of the node.
     - serious
     - The area stays on the pending list with its attempts.
     - ``core_area_mm2``.
   * - 36
     - The trimmed EMG band edge drops about 9% from its trimmed value at fast and 70 C against the 6% drift budget of the trim window.
     - minor
     - The row holds (1750 Hz worst at fast against 1700 Hz). The cause was not isolated.
     - ``emg_band_edge_trimmed`` at 20 samples at fast.
   * - 37
     - The schematic's single cap_cmim per varactor is larger than the kit's largest MIM device.
     - minor
     - No change. The layout draws each MIM as tiles under that size, DRC passes, and the sign-off's LVS matches the tiles' summed area against the one schematic device.
     - DRC and LVS of ``signoff/ingamp_core.toml``.
   * - 38
     - Comments gave the live unit as 2.4 nA and the offset step as 0.25 nA in EOG, and the well estimate counted one side only.
     - minor
     - Corrected: the live unit is about 2.0 nA at tt, the EOG step 0.143 nA, the well estimate 46 pF for both sides.
     - Reading.

Review of the landed channel
----------------------------

After the compact core landed, two reviewers read its circuits and benches, one as a designer and one for what each bench measures, with a few single runs at one corner. Their six findings were fixed by bringing the channel within the kit's model range, and the figures in the fix column come from the design runs of that work (schematic unless said).

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 39
     - 80 devices of the channel were longer than the 10 um that the kit's models are fitted for (followers and replica at 150 um, mirrors, tails and folding devices at 80 um, input pairs at 40 and 20 um). At ff and 70 C one 0.3 by 80 um NMOS draws twice the subthreshold current of eight 0.3 by 10 um in series, so the off units' leakage, the live EOG unit and the gain rested on extrapolated figures.
     - serious
     - Every device within L = 0.13 to 10 um (sg13_lv) or 0.45 and 0.40 to 10 um (sg13_hv) and at most 10 um a finger. Mirrors, tails and cascode biases are single 10 um devices at the old current density, the folding devices, input pairs, followers and replica are series stacks of 10 um elements, the sinks and unit line are thick-oxide. Each side's seven EMG-only units are one joined unit behind a series switch. The channel has 361 MOS devices.
     - ``make rules`` (``scripts/model_range.tcl`` on every circuit and on the merged extraction, with ``tests/model_range.test``), and every locked row on the re-extracted core.
   * - 40
     - The CMFB phase margin was read at code 8 only, and at fast in EMG mode codes 11 and 15 gave 53.6 and 52.2 deg against the 55 deg row.
     - serious
     - ``stb_cmfb`` reads every code in both modes. A fixed 100 nA joins the ncm diode, so the controlled sinks' current gain is 1 and the ncm pole moves up, and the shorter sinks load ncm less. The worst margin is 74.9 deg (fast; clean-clone CI run of revision e65ff08).
     - ``cmfb_phase_margin`` and the project's ``cmfb_phase_margin_60`` at every code, mode and corner; ``cmfb_phase_margin_extracted`` (``stb_extracted``) reports the margin with the loop opened in a copy of the merged extraction.
   * - 41
     - The followers' gate line was set by a replica with its sources on vref, while the outputs sat 12 to 16 mV low at ff and 70 C and about 43000 um2 of thin-oxide gate on pb took 13% of xnpb's current, so the live EOG follower carried 22 to 27% more than its replica and the EOG band edge at the electrode limit reached 24.9 Hz at ff, 70 C and 1.14 V.
     - serious
     - vg3 comes from a loop that holds the replica's source at the mean of the sensed common mode and vref. xnpb is cascoded and the gate area on pb fell to about 4900 um2 (1.5% of its current at ff and 70 C). At fast the outputs sit 5 to 7 mV low and the live follower carries 1.05 to 1.13 times its replica.
     - ``eog_band_edge_at_dc_limit_supply_ends`` and the other held-code rows at both supply ends; ``follower_bias_phase_margin`` (``stb_replica``) for the new loop.
   * - 42
     - Each corner held its trimmed code at one supply and temperature only, so the held code was never judged where the crossings put the EOG band edge at its worst (ff, 70 C, 1.14 V).
     - serious
     - Project rows on the trimmed EMG and EOG band edges and on the EOG band edge at the electrode limit, with 20 samples and at = {vdd = [1.14, 1.26]} at every corner.
     - ``emg_band_edge_trimmed_supply_ends``, ``eog_band_edge_trimmed_supply_ends``, ``eog_band_edge_at_dc_limit_supply_ends``.
   * - 43
     - The finger merge joined the seven EMG followers of a side into one device, so they drew one mismatch sample instead of seven.
     - minor
     - The merge joins only the fingers of one schematic instance, recovered from the flattened schematic, and fails when the counts do not add up. The joined unit is now one instance anyway.
     - ``tests/merge_fingers.test``; the merged extraction's count (214 instances and 2 dummies).
   * - 44
     - The PSRR bench held the code pins and the bias current from sources that do not follow the supply's AC.
     - minor
     - The pins come from two kit inverters on the channel's own supply, so a high pin rides vdd. The bench fails if a pin is off its rail.
     - ``psrr_50hz`` (stretch).

Review of the follower-bias loop
--------------------------------

The loop that sets vg3 is a new active element, so the output stage was given to a reviewer who had no part in it, with the requirements and the design notes, before the rest of the channel joined it. The reviewer read the circuits and ran about seventeen single benches on the core's schematic with the bias of the time.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 45
     - On the schematic the trimmed EOG band edge fell to 14.46 Hz at fast (sample 19), and 6 of 20 fast parts were rejected by the trim, because CL was still sized for the old climb of the EOG band edge from tt to ff at 70 C that the new stage removes.
     - serious
     - CL and CH retuned on the extraction of the redrawn core (867 and 79 fingers), EOG 19.1 Hz and EMG 2095 Hz at code 8 at tt, and the trim table regenerated.
     - ``eog_band_edge_trimmed``, ``emg_band_edge_trimmed`` and their supply-end rows at 20 samples and every corner.
   * - 46
     - The thin 0.5 by 0.5 um unit-line switches held 0.33 to 0.37 V while off and leaked 2 to 2.5 nA each at ff and 70 C, about 9% of the unit line, so every sink lost current at 70 C only.
     - serious
     - Minimum-length switches (0.3 by 0.13 um), which leak about a tenth as much. The live EOG sink at fast rose from 2.02 to 2.18 nA.
     - The held-code rows at fast; ``eog_live_unit``.
   * - 47
     - ac_eog read the leakage and the live unit through device paths of the schematic, which the extraction does not have, so on the extracted core every ac_eog figure would have failed.
     - serious
     - The two readings moved to ``margins``, which simulates a schematic copy of the core.
     - ``eog_leak_off`` and ``eog_live_unit`` from ``margins``; ``tests/leak_off.test``.
   * - 48
     - The new loop's stability was shown by an uncommitted deck only.
     - minor
     - ``stb_replica`` opens the loop at the gate that va drives in a copy of the output stage made from the circuit at run time, and reads it by two-injection in both modes.
     - ``follower_bias_phase_margin`` (at least 60 deg, 77 to 87 deg on the design runs).
   * - 49
     - Comments and notes gave the cm capacitors as three times the bypass capacitance (twice), the stage's MIM as 6 pF (4 pF), and the recovery bench's step as 5 us (2 us).
     - minor
     - Corrected.
     - Reading.
