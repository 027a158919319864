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
     - ``emg_gain`` and ``main_function`` at every corner; ``ac_emg`` prints the Vds margin of every input, tail, cascode and folding device (0.096 V or more at every corner).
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
     - ``eog_band_edge_trimmed`` and ``emg_thd`` with four samples. The 3-sigma case is open on the pending list (``ingamp_review_offset``).
   * - 2
     - DC-coupled electrodes a few millivolts apart cut the output stage off, and no bench applied a DC difference.
     - serious
     - Held. With no offset correction the inputs allow 0.1 mV of DC difference, stated in the ports table, with AC coupling required beyond it. At 0.25 mV the EMG THD reaches 1%.
     - Project rows ``emg_gain_at_dc_limit``, ``emg_thd_at_dc_limit`` and ``eog_gain_at_dc_limit`` run at 0.1 mV.
   * - 3
     - Followers parked at vref turn on again when an EOG output swings below vref.
     - minor
     - Held, but small within the stated input limits. At fast, with the low output 60 mV below vref, each parked unit carried 1% of the live unit's current. The case grows with the offset of case 1 and is closed with it.
     - Open with case 1 (pending row ``ingamp_review_parked_units``).
   * - 4
     - A serial clock that stops while cs_n is high would lose the frame if the update waited for a clock edge.
     - minor
     - Not built yet. ingamp_ctrl must update mode and trim on the rising edge of cs_n with no further clk edge, sample sdi on the rising edge of clk, shift mode first and then trim3 to trim0, and its bench must stop clk between frames.
     - The ingamp_ctrl row on the pending list carries the rule.
