Design notes
============

Each note is a failure met while the first-cut channel was designed, with its cause and the fix that went in. Figures are from ``signoff sim`` runs of the named bench on the schematic.

Mirrors
-------

Mirror ratios off by 7 to 14%
   The NMOS tail came out at 1.03 uA instead of 0.7 uA. Devices with different finger widths do not scale with W in weak inversion. Every mirror now uses one finger width per polarity (2 um NMOS, 6 um PMOS), and ratios are set by the finger count.

Common mode 30 mV low and 2.4 dB gain spread at the slow corner
   The folding devices had been lengthened to 40 um while their references stayed at 10 um, so the ratios moved with process and temperature and the CMFB ran out of gain to balance the two folding paths. All mirrors now run at one length (40 um then, 80 um after the area increase below). The gain spread over the corners fell to 0.3 dB.

Folded stage
------------

Gain 17% low
   The PMOS folding sources sat at 0.12 V across them, in triode, and their output conductance took a sixth of the signal current away from the cascodes. The PMOS cascode gate was lowered (a longer, thinner diode in ``ingamp_bias``) so that the folding node sits 0.28 V below vdd.

Noise 4.4 uVrms
   The EMG noise missed its 4 uVrms row although the thermal floor was near 1.4 uVrms. The folding sources and the CMFB-controlled sinks, at 10 to 130 um2, injected flicker noise straight into the folding nodes (800 nV/sqrt(Hz) gate-referred at 10 Hz). They were enlarged at constant W/L (L = 40 um) and the noise fell to 2.5 to 2.7 uVrms, and to 2.2 to 2.5 uVrms after the area increase below.

Common-mode loop short of range
   With a one-to-one CMFB mirror, the CMFB needed 35 mV of common-mode error to absorb the mismatch between the PMOS and NMOS folding paths. The controlled part of the NMOS folding sinks is now 0.3 uA of 0.45 uA, and the error is 5 to 8 mV.

EOG band edge 47% high under mismatch
   One of four mismatch samples (0.24 mV of input offset) gave 29.3 Hz in EOG against 25 Hz. The offset current, about 3 nA per side, is most of the single live unit's 4.4 nA, so the two sides' conductances split. Every device that sets the offset (input pairs, folding sources and sinks, mirrors and unit sinks) was given four times the area at the same W/L, with all mirrors at L = 80 um, which halved the offset. CL was resized to centre the EOG band edge at 19.4 Hz, the middle of 15 to 25 Hz on a log scale, because the offset only ever raises it. The worst sample is now 24.1 Hz. The offset servos tried first are at the end of these notes.

CMFB phase margin after the area increase
   The fourfold sink gates loaded the CMFB diode node and the EMG phase margin fell from 77 to 50 degrees. The CMFB amplifier now runs 0.4 uA with its diode at 0.2 uA and a current gain of 1.5, which keeps the loop gain and moves that pole up. The margin is 61 degrees or more.

Varactor bank
-------------

Top codes inverted the varactor
   With drain and source on vctrl, the p+ regions supplied holes and the surface inverted at the top codes (C rose again above code 12 at ff). Drain and source now go to vss, and C falls monotonically with the code at every corner.

Switch tunnelling
   A 20 um wide CL switch added 1.8 nS through its own gate oxide in EOG at ff, 5% of the output conductance. The switches are 4 um wide.

Floating varactor gates
   An off varactor's gate floated on tunnelling currents, sat 0.13 to 0.29 V above its output, and left the operating point nearly singular: ``trim`` failed its operating point at the slow corner under mismatch. Each varactor gate now has a parking switch to vref that is on while the varactor is out.

Well junction
   The kit's isolbox diode (``ddnwpsub``), used to model the varactor wells, is not in the library sections that the sign-off loads. The MOS models leave the n-well junction out, and Magic's extraction gives vctrl only 16 pF to vss, so the junction's capacitance (118 pF) is an estimated cparasitic load on vctrl in the top level, outside the drawn core. Its leakage, 2 to 3 nA at ff, is not modelled.

Finger count
   The hv model limits a finger to 10 um by 10 um, so the bank has 5380 fingers in four devices, against a plan of under 200 gates. Magic extracts every finger as its own device. With the fingers apart, one ac_core run took 71 s at tt instead of 1 to 2 s, so ``make merge`` runs ``scripts/merge_fingers.tcl``, which merges parallel identical fingers back into one device with ng and keeps every capacitor, and the sign-off simulates that netlist. The analog sign-off checks it against the schematic and Magic's capacitance.

Extracted varactors 8% larger
   On the first extraction the EMG band edge at code 8 fell from 2006 Hz to 1786 Hz at tt and the EOG band edge to 17.5 Hz. Magic counts each hv finger's channel a second time as gate-to-well capacitance (9.5 fF where the poly outside the channel gives about 1.2 fF), and CH spread over every bank row added a full-width gate track to each row. CH now sits in the rows next to its switches, and the bank was resized on the extracted core to 150 CH and 2540 CL fingers per side (2006 Hz and 19.0 Hz at tt).

Run times on the extracted core
   With the merged netlist, one thd_emg run (two settling and four analysed periods at a 10 us maximum step, two transients) took at most 49 s, one trim run at most 71 s and one start-up run at most 27 s in the clean-clone ``make test`` that the README's figures come from. The whole ``make test`` took 22 minutes on 8 cores.

DAC
---

Off-switch leakage at ff
   3 um by 0.5 um NMOS switches leaked 18 nA at ff, which moved vctrl and vref by 9 mV. Longer sg13_lv devices have a lower threshold here. The tree now uses minimum-length NMOS and wide 0.3 um PMOS, and the worst error is 1.1 mV.

Output resistance at ss
   rhigh is 1.33 times higher at ss and 0 C, and the tree switches are weakest near mid-supply, so a 2 MOhm string missed 700 kOhm at the mid tap. The segments are 120 kOhm and the worst case is 654 kOhm.

rhigh value
   The model takes 0.04 um off the width twice, so the usual value formula reads about 8% low. The segments were sized from a simulated resistor.

vref dip on a code change
   On the first-cut schematic, which had no MIM on vctrl, a step from code 8 to 15 pulled vref down by about 180 mV for 25 to 60 us while the string charged vctrl's well capacitance. It showed at 1 ms in the whole-channel bench, when that bench still loaded code 8 at 1 ms. These figures are of the first cut only; the datasheet's Configuration section says how codes are changed on the current channel.

Simulation
----------

Wire loads parsed as capacitors
   Instances of ``cparasitic`` named ``c...`` were read as plain capacitors with an unknown model. Subcircuit instances must start with ``x``.

Timestep too small on the bias line
   Power-up transients stopped with "timestep too small" at node ibias, first with a reference current that switched on with the supply voltage and later, with the larger mirrors, under the trapezoidal rule. The power-up benches ramp the reference current with time over the supply ramp, use gear integration, and the start-up bench takes at most 5 us steps.

Operating point at the slow corner
   Without a shunt conductance the operating point failed at ss under mismatch, mostly through the nodes behind off switches. The sign-off runs with ``rshunt=1e13`` (0.1 pS on every node), three thousand times below the smallest conductance in the design.

Planted circuit fault in a drawn block
   The first planted circuit fault patched the input stage's schematic. Once the sign-off simulated the core from its extraction, that patch no longer reached any simulation, so it could not be caught. The planted circuit fault now sits in the bias block, which stays a schematic (a mirror drawn at the wrong length, caught by ``emg_gain``), and the drawn core has its own fault in the layout script, caught by LVS.

Measurement
-----------

Two harmonic analyses
   The THD benches used a DFT of our own over four periods, while ngspice has its own ``fourier`` command. On the same thd_emg record at tt (extracted core), ``fourier`` over the last period gave 0.2293% and our DFT 0.2302%, a difference of 0.001 percentage points against the 0.005 to which the THD tests read. THD and the harmonic gains now come from ``fourier`` in every bench (thd_emg, thd_eog and the trim bench's held THD run) and in the THD plot, and the DFT is gone. A test runs ngspice's ``fourier`` on a known waveform (2% third harmonic) with the decks' own settings.

Co-simulated logic that does not load
   When d_cosim cannot open the compiled logic, or its ports differ from the instance's, ngspice prints a warning and simulates on with the outputs unknown, and the whole-channel gain still passes because reset and an absent frame both mean EMG. The top bench now reads the configuration pins between the frames (code 9 loaded, the nine-bit frame ignored, EOG and EMG after the last two frames) and fails on either warning. Icarus also needs a time scale, because without one every event of the serial frames fell at time 0 and no frame arrived.

EOG input range
   The plan put 1% EOG THD at about 0.2 mV peak. The thd_eog bench reads 1.6 to 1.7% there at every corner and 0.47 to 0.55% at 0.1 mV, because the third harmonic grows as the square of the amplitude, so 1% falls near 0.14 mV at tt. The stated EOG input range is 0.1 mV peak, which still covers EOG signals of 0.01 to 0.1 mV. No circuit was changed.

Offset search time
   The trim bench's offset deck solved all 32 offset codes in one ngspice run (35 s of a 47 s trim run at tt on the extracted core) before the bisection read about nine of them. Every ngspice start loads the kit and the extracted core, and one operating point takes about 1.3 s because it runs gmin stepping every time, so separate runs per code would not have been faster. The search now drives one ngspice kept open in pipe mode (``ngspice -p``), which loads once (1.7 s) and solves only the codes that the bisection and the residue's two neighbours ask for (8 or 9 operating points, 8 s at tt). On the same part the trim figures were identical (code 8, 2005.9 Hz, EOG 19.02 Hz, residue 0.0084 steps), and ``offset_session.test`` reads four recorded parts both ways and gets the same code from each.

THD settling
   The THD benches settle five periods of 101.318359375 Hz and analyse the sixth, at a 10 us maximum step (20 us since the model-range channel, see "CI over 30 minutes"). Shorter settling was tried by rerunning the thd_emg deck with only the ``.tran`` stop time changed, on the extracted core before the compact bank, at tt and slow (THD without and with 0.1 mV of electrode DC):

   .. list-table::
      :header-rows: 1

      * - settling periods
        - tt (%)
        - slow (%)
      * - 1
        - 0.2533 / 0.3321
        - not run
      * - 2
        - 0.2322 / 0.3117
        - 0.2024 / 0.2285
      * - 3
        - 0.2296 / 0.3094
        - 0.1781 / 0.2047
      * - 4
        - not run
        - 0.1658 / 0.1930
      * - 5 (kept)
        - 0.2293 / 0.3091
        - 0.1595 / 0.1868
      * - 7
        - not run
        - 0.1544 / 0.1821

   At tt two periods agree with five within 1.3%, but at slow four periods still read 3.9% high, so no cut meets 2% at every corner and the decks keep five. At slow the figure is still falling at five periods (3.3% above seven), which errs on the pessimistic side of the 1% row.

``make sim`` on a fresh clone
   The whole-channel bench needs the merged extraction and the compiled logic, but ``sim`` had no prerequisites and ``layout``, ``merge`` and ``cosim`` were phony targets, so ``make sim`` stopped within a second on a fresh clone. The GDS, the merged extraction and the co-simulation object are now file targets with their sources as prerequisites, built once per make run, and ``make test``, which CI runs, runs ``make sim`` beside the sign-off.

Hand-made decks and the kit's models
   A deck run outside ``signoff`` found no PSP model (``Unknown model type psp103va``). The script that records offset sweeps for the tests points ``SPICE_USERINIT_DIR`` at signoff's own ``.spiceinit``.

Datasheet benches
-----------------

Recovery bench lost its step at power-up
   With the electrodes 0.1 mV apart, the recovery bench stopped with "timestep too small" at ibias during the supply ramp. It now takes at most 5 us steps with gear integration, as the start-up bench does (2 us since the output stage came within the model range).

Power-up counted from a sample that is not there
   The recovery script expected a sample at t = 0, but ngspice writes its first one 0.1 us into the ramp, so the power-up interval had no start. It now counts from the first sample.

Code pins that never switched
   In the code sweep, ``$code-2`` was read by ngspice as the name of a variable, so the lowest trim pin never switched and pairs of codes gave the same band edge. The code is now written ``{$code}``.

Test scratch folder named like a project folder
   A tcltest scratch folder called ``logic``, made from the project root, was removed by tcltest's cleanup together with the project's own ``logic/``. The logic tests now use a system temporary folder.

Model tests
-----------

Test parameters at 0.18 Hz
   The first model test parameters put the band edge at 0.18 Hz, so one Icarus case settled for minutes and timed out under load. The cases now use 2 kHz and 20 Hz band edges.

A garbled values table hidden by the fallback
   The yield script read the spread before trim from values.csv with a parser of its own and, on any error, fell back to the trim bench's runs, so a garbled table would have gone unnoticed. It now reads the table with the results reader of the datasheet, which fails on a garbled line, and falls back only where the table has fewer than two samples of the row.

Configuration logic
-------------------

cs_n as clock and enable
   The first ``ingamp_ctrl`` used cs_n both as the output registers' clock and as the shift enable, so the clock tree builder took the enable logic for clock sinks, added hundreds of delay buffers, and placement failed (DPL-0036). cs_n now reaches the clk registers only through the clear of the frame-start flag, and the shift register shifts on every clk edge.

Reset at time 0
   A reset that starts low has no falling edge, so the asynchronous reset never fired in Icarus and the outputs stayed unknown. The testbenches start rst_n unknown and then drive it low, and the whole-channel bench's frames start with rst_n high and pull it low at 10 us.

Two clock edges for one
   Between its two thresholds ``adc_bridge`` passes an unknown level, and Icarus counts 0, x, 1 as two rising edges, so every clk edge of a co-simulation was counted twice. The bridges into the logic now have one threshold at vdd/2.

Unknown gain from the model
   Icarus 13 reported every concatenation as unknown to ``$isunknown``, so the model read its mode and code as unknown and returned a gain of 0 dB. The model now checks its pins with a reduction XOR compared against x.

Model
-----

Noise points from the wrong plot
   After ``.noise``, ngspice makes the totals plot current, so the model bench's read of ``frequency[0]`` failed. The noise deck selects the spectrum plot (``setplot noise1``) before it reads the two noise points.

Supply read from an AC plot
   The admittance deck first read the supply for its operating-point check from the last AC plot, where it is 0, and so rejected a valid operating point. It now reads the supply from the first operating point.

Offset correction
-----------------

The EOG band edge missed its row under mismatch because the input offset unbalances the single live output unit of each side. Two offset servos were tried first and neither is in the design. The static offset DAC that replaced them (``ingamp_offset``) is trimmed once at the band-edge insertion.

Integrator servo (first attempt)
   A Miller integrator (hv NMOS pair, 10 nA, 25 to 100 pF) read the outputs through pseudo-resistor chains of 70 to 140 GOhm and steered a 14 to 42 nA tail between the PMOS folding nodes. At tt and fast it brought the EOG band edge to 19.7 to 20.4 Hz over the four mismatch samples and the EMG THD to 0.42%. At ss and 0 C ngspice found no operating point. A 1 nA replica whose current fell below its own diode's gate tunnelling and a steering tail pushed into triode were fixed on the way; with ideal 26 GOhm resistors in place of the pseudo-resistors it then converged, with pseudo-resistors it did not.

Proportional servo (second attempt)
   A diode-loaded pair, like the CMFB amplifier, fed correction currents into the NMOS folding nodes. It also failed its operating point at the slow corner, and at fast its pseudo-resistors (7 GOhm instead of 28 GOhm) moved the servo's high-pass corner so high that the EOG gain fell to 36 dB.

Thin-oxide reference diode
   The first offset DAC mirrored its cells from an sg13_lv_nmos diode at 1 nA a finger. In weak inversion that diode sat at 37 mV (ff, 70 C) to 154 mV (ss, 0 C), so it was not saturated while the cells ran at 0.9 V, and the cells carried 1.5 to 2.5 times their share. The step was 0.56 to 0.78 nA instead of 0.25 nA, seven carries ran backwards and the correction grew 29 to 52% from 27 to 70 C. The review of the DAC found this in its own runs of the DAC alone and in the channel. The diode and every cell are now one sg13_hv_nmos unit finger (2 by 20 um), which sits 0.28 to 0.48 V above vss. The DAC alone then steps 0.178 to 0.196 nA per side, is monotonic at all three corners and gives under 0.01 nA at code 0.

Range short of 4 sigma
   With 0.2 nA a step, a part with 0.23 mV of input offset (3 sigma) needed code 12 to 14, so the 15 codes on each side covered only 3.6 sigma. The diode now has 20 fingers instead of 25, which makes the step 0.25 nA. The same part then needs code 10 or 11, one sigma is about 3.5 steps, and the range reaches 4.3 sigma.

Operating point under mismatch
   With the offset DAC in place, one mismatch sample at tt failed its operating point in the held EMG run (gmin and source stepping failed, then "timestep too small" at ibias), and the review saw another land on both outputs at ground, which a search would have read as a perfect null. The fixture now sets ``.nodeset`` on both outputs at vdd/2, and every trim reading checks that the output common mode lies within 150 mV of vdd/2 or the run fails (one EOG output clips at the end offset codes, which moves the common mode by 60 mV).

Steering switches off during start-up
   The first DAC steered its cells with PMOS switches alone, which are on while the folding nodes sit near 0.9 V. During a supply ramp the folding nodes stay near 0.3 V for about 0.7 ms, the switches were off, the cell drains floated, and the start-up bench stopped at the slow corner with "timestep too small" at 0.7 ms. Without the cells' current it ran. The switches are now transmission gates of minimum size.

Sine on a DC source
   The first trim bench that measured THD wrote its electrode sources as ``dc {vdd/2} sin(0 0.5m f0)``. A transient takes the sine's own offset and ignores the dc value, so the inputs sat at 0 V and the THD read 3.3% at tt. The sine now carries the common mode as its offset.

Compact core
------------

The compact core lowers the EOG node's conductance and puts a MIM beside every varactor, so that the bank shrinks from 0.54 to 0.22 mm2 of gate. In EOG mode the bias adds three fingers to the four of the NMOS reference, so every line runs at 4/7 of its EMG current, and the unit line adds four fingers to its ten, so the live unit runs at 5/7 of that again (about 2.0 nA at tt). The EOG node then has about 35 nS and needs about 290 pF per side instead of 460 pF. Each varactor has a cap_cmim of 76 um2 per finger between its switched gate and vctrl, which is 36% of the EMG node at code 8. The figures below come from ``signoff sim`` runs of the named benches on the core's schematic, with the trim table generated by ``tclsh trim/make_table.tcl --schematic``.

EOG gain 1.6 dB low with the bias scaled alone
   Scaling every current by 4/7 lowered the EOG node from 58.6 to 42.3 nS only, and the EOG gain fell from 51.1 to 49.5 dB (ac_eog, tt). The live unit runs in moderate inversion, where its gm falls as about the 0.6th power of its current, while the input pair's gm falls in proportion. The unit line's extra EOG fingers take the unit current down further, which gives 34.6 nS and 51.3 dB at tt.

EOG band edge 28% high at the fast corner
   With the smaller unit, the EOG node rose from 35 to 44 nS at ff, 70 C (ac_eog), and the held EOG band edge with the electrodes 0.1 mV apart reached 26.0 Hz (trim, fast). The unit sinks and their reference ran at only 70 mV of gate voltage there, so the seven off sinks leaked 0.34 nA each and the CMFB let the output common mode sit 13 mV low, which raised the live follower's current by a quarter. The unit line's devices are now 0.3 by 80 um instead of 0.6 by 40 um (same area, a quarter of the W/L), and its PMOS source is 9.9 um wide so that the EMG gain stays at 34 dB. The EOG node at ff is now 41 nS. The seven off followers, parked at vref, still add about 5 nS at ff.

Start-up and recovery stopped at the slow corner on the schematic
   A series switch in the drain of the extra reference fingers left a floating node, and start-up stopped at 22 us (timestep too small at ibias). The switch now sits in the gate of those fingers, which is held at vss in EMG mode, so no current flows through it. After that, the slow start-up still stopped at 0.7 ms at ibias in EMG mode, and so did the recovery bench at slow. Both stop the same way on the design before the compact core, so they are not caused by it. The start-up bench now takes a 2 us maximum step, which gets through. The recovery bench at slow still stops on the schematic, and it is not fixed.

CMFB phase margin 55.8 degrees in EMG at fast
   stb_cmfb carried no well capacitance on vctrl, and with the smaller CH the EMG loop's margin fell from 57.6 to 55.8 degrees. The bench now carries the same well estimate as the top level (47 pF for the smaller bank), and the margin is 58.9 degrees or more.

MIM fraction and band-edge centre
   At a MIM fraction of 30% the trimmed codes were 3 to 11, so two codes were left unused at the top. The fraction was raised to 36%, and CH was set so that the spread before trim sits in the middle of codes 2 to 13 (2083 Hz at code 8 at tt on the schematic). Magic adds about 8% to every varactor but not to the MIMs, so the extracted core will show band edges about 5% lower and a slightly wider code range until the finger counts are cut by 8%.

Offset residue of the 3-sigma part at fast
   The offset DAC's step follows the bias (0.143 nA in EOG at tt), while the live unit falls by a further 5/7, so one step is 7% of the live unit at tt, 6% at fast and 8% at slow, against 5% before. The correction grows by about 14% from 27 to 70 C while the offset does not, so the 3-sigma part (offset code 12) holds 1.68 steps at fast, about 10% of the live unit's current. Its EOG band edge is 22.1 Hz, inside its row, but the residue is at the plan's 10% limit and is not yet fixed.

Band edges 10% low on the extraction
   On the first extraction of the compact core the EMG band edge at code 8 was 1894 Hz instead of the schematic's 2.1 kHz, and the EOG one 18.0 Hz (ac_emg and ac_eog, tt). Magic adds about 8% to every varactor, and the gate tracks over the abutted rows add fixed capacitance. The varactors were cut by 13% and the MIMs by 10% (84 CH and 851 CL fingers), which gave 2104 Hz and 20.4 Hz at code 8, and the trim table was regenerated on that extraction.

EOG band edge 26.8 Hz at fast with the electrodes 0.1 mV apart
   With CL at 851 fingers the trimmed EOG band edge at fast reached 24.3 Hz over the 20 samples and 26.8 Hz at the DC limit (trim, fast, extracted). From tt to ff at 27 C the EOG node's conductance rises 9% against the EMG one (37.5 nS against 34.5 nS at code 8), and from 27 to 70 C by another 10%, so the EOG band edge climbs against the trimmed EMG one. The live unit now runs in weak inversion, where the DC difference splits the two sides' units further. CL and its MIM were made 12% larger (953 fingers, 274 um MIM), which centres the EOG spread in the window: 16.1 Hz at slow to 21.6 Hz at fast over the samples, and 24.0 Hz at fast at the DC limit.

EMG band edge 9% below its trimmed value at fast
   The trimmed EMG band edge falls from about 2000 Hz at 27 C and 1.2 V to 1750 to 1838 Hz at 70 C and 1.26 V on the ff process (trim, fast, 20 samples), against 1884 Hz at worst before the compact core. The row holds, with 3% to spare at the worst sample. The cause was not isolated.

Compact core layout
-------------------

The core's layout was redrawn with the varactor bank as abutted row pairs about a shared ntap strip, gate and vss tracks on Metal2 over the gates, and an array of equal MIM tiles on top, each tile's Metal5 bottom plate on vctrl. The script reads the finger counts and MIM sizes from the varactor circuit. The core came down from 1.60 mm2 to 0.485 mm2 (``make layout``), still above the 0.36 mm2 aimed at. The attempts, in order:

1. Abutted bank rows under the MIM array with the first-cut amplifier rows packed to the bank's width (2900 provisional fingers): 0.690 mm2, then 0.635 mm2 with the bypass MIMs over the amplifier rows, a closer tie under the NMOS rows, a tighter track pitch and an 1100 um width.
2. The amplifier rows packed on the compact circuit's sizes (2358 fingers): tracks on Metal2 and Metal4 together, PMOS rows without a substrate tie of their own, the cascodes beside the input quads and the folding sources under the tails, widest devices first into the row ends, an even count of bank rows: 0.586 mm2 down to 0.508 mm2.
3. The width scanned from 1000 to 1400 um on the final bank (2150 fingers, then 2074 after the retune on the extraction, with CL grown again for the EOG band edge): 0.485 mm2 at 1250 um.

The bank takes 0.26 mm2 and the amplifier rows 0.21 mm2 for 0.085 mm2 of gate, with 1.3 um of gate and drain bars above each row and 2.2 to 5.6 um of tie or well under it. The bank cannot shrink further: the code range allows a MIM of only about a third of the node, and the kit's deck caps the MIM in one GDS at 174800 um2 (MIM.gR, a recommended rule that the sign-off runs), of which the core uses 165000 um2. The area stays on the pending list.

MIM over the whole bank fails MIM.gR
   The planned MIM of about the varactors' own gate area (290000 um2) exceeds the 174800 um2 that the kit's deck allows in one GDS. The MIM is set by the code range instead (about a third of the node) and comes to 165000 um2 with the CMFB bypass capacitors.

Overlapping vias on the ntap strips
   The strips' own Via1 every 100 um landed on a MIM tile's vctrl via stack, and the two offset squares merged into one shape that is not a via (V1.a, 6 errors). Strip vias are now placed only where no tile stack lies within 2 um.

Off-grid vias under the MIM tiles
   At some widths the tiles were not a multiple of 10 nm wide, so the stacks at fractions of a tile fell off the 5 nm grid (816 errors per via layer). Every rectangle and via centre is snapped to the grid.

Replica group wider than a row
   With the unit-line diode at ten fingers of 80 um the replica group came to 1306 um, wider than a row, and the script stopped. The diode is now a lone multi-finger device that fills a row end.

Odd count of bank rows
   Bank rows come in pairs about an ntap strip, so an odd count left half a pair empty (about 12 um over the full width). The count is rounded up to even and the rows shortened to match.

Model range
-----------

The rule check (``make rules``) refuses every MOS device whose length or finger width lies outside the range of the kit's models, in every circuit and in the merged extraction. Long devices become series stacks of instances, which the layout script draws as one PCell with a gate per element on one strip of diffusion and only the two end contacts wired.

One mismatch sample for seven followers
   The finger merge joined every parallel finger of the same size, so the seven EMG-only followers of a side became one device with one mismatch draw. The merge now reads the flattened schematic and gives each instance its own fingers, and it fails where the fingers of a size and its instances' fingers do not add up. The landed core's merged extraction went from 80 to 106 devices.

Stack contacts under the Metal1 minimum area
   The first drawn stacks of fifteen 0.15 by 10 um fingers failed M1.d 56 times. The PCell's contact pad on a 0.15 um finger is 0.16 by 0.26 um, which is below 0.09 um2 once it is no longer joined to a source or drain bar. Every inner pad of a stack is now drawn down to 0.1 um2, where the row has nothing else.

Inner nets of a stack unnamed in the extraction
   With the stacks drawn, the finger merge stopped on the first stack element. The extraction names a stack's inner nets by their position (net_35_85_220_415) rather than by the schematic's names, so no element found its instance. Where a net is named on one side only, the merge now compares the two sides with that net left out, pairs each set of parallel fingers with a set of parallel instances of the same finger count, and fails where the counts differ.

Crossings
---------

``make crossings`` ran each block's shortest bench once, outside CI, at five points that the three sign-off corners leave out, with the model-range core extracted (the circuits and benches of revision e65ff08): ss at 0 C and 1.14 V with typical passives (ss_cold_low), ff at 70 C and 1.14 V (ff_hot_low), ff at 0 C and 1.26 V (ff_cold_high), ss at 0 C and 1.14 V with bcs passives (ss_bcs), and ff at 70 C and 1.26 V with wcs passives (ff_wcs). The benches were supply, ac_emg, ac_eog, margins, stb_cmfb (every code, both modes), startup and trim (nominal part). All 35 runs completed, and every figure that has a row met it. The EOG band edge is given as trimmed and, in parentheses, with the electrodes 0.1 mV apart at DC:

.. list-table::
   :header-rows: 1

   * - crossing
     - supply (uA, EOG to EMG)
     - EMG gain (dB)
     - trimmed EMG / EOG band edge (Hz)
     - CMFB margin (deg)
     - start-up error (mV)
     - smallest Vds margin (V)
   * - ss_cold_low
     - 2.11 to 3.20
     - 33.96
     - 2007 / 16.7 (22.1)
     - 81.9
     - 8.0 to 10.9
     - 0.101 (PMOS tail)
   * - ff_hot_low
     - 2.67 to 4.02
     - 33.67
     - 1924 / 16.7 (19.5)
     - 76.9
     - 6.4 to 8.8
     - 0.099 (NMOS cascode)
   * - ff_cold_high
     - 2.18 to 3.27
     - 33.53
     - 2023 / 17.4 (21.5)
     - 78.3
     - 8.0 to 10.6
     - 0.086 (CMFB sink)
   * - ss_bcs
     - 2.29 to 3.39
     - 33.96
     - 1997 / 16.4 (21.8)
     - 80.5
     - 8.2 to 11.3
     - 0.101 (PMOS tail)
   * - ff_wcs
     - 2.61 to 3.96
     - 33.71
     - 1922 / 16.9 (19.8)
     - 77.6
     - 8.9 to 10.8
     - 0.111 (CMFB sink)

The EOG band edge at the DC limit at ff, 70 C and 1.14 V, 24.9 Hz on the compact core, is now 19.5 Hz: the follower bias follows the outputs' common mode and the EOG bank is larger. The tightest points are the CMFB-controlled NMOS folding sink at ff, 0 C and 1.26 V, 86 mV above its saturation voltage and still out of triode, and the lowest trimmed EOG band edge, 16.4 Hz at ss_bcs. No block stopped working or missed a row, so no crossing was added as a row.

Output stage in the model range
-------------------------------

Each side now has one live unit, on in both modes, and one joined unit of seven times its width in place of the seven EMG-only units. The joined unit's follower and sink sit on a sub-node that a 1 by 0.5 um NMOS connects to the output in EMG mode. In EOG mode the switch opens, the follower's gate is parked at vref, the sink is off and the sub-node is held at vref, so the output sees only the switch's own tunnelling and junction current. The ``margins`` bench prints it as ``leak_off_na`` beside the live unit's current (``live_unit_na``) from an EOG operating point; it reads the devices of the core's schematic copy, because the extraction renumbers them (the table below, from the output stage's own runs, had them in ``ac_eog``). Every follower is a stack of fifteen 10 um fingers. The sinks, the unit-line diode and the replica's sinks are single thick-oxide devices at L = 10 um, which sit 0.4 to 0.6 V above vss at every corner. The unit line is a 1 by 10 um PMOS on pb that runs ten unit currents in EMG mode and 10/13 of them in EOG mode.

The followers' gate line vg3 comes from a PMOS source follower inside a loop. A thick-oxide amplifier compares the source of a two-unit replica follower with the mean of vref and the CMFB's sensed common mode cm, which the CMFB now has as a port, and sets the source follower's gate. The source follower supplies the followers' gate tunnelling current, which a diode replica would lose from its own current. A 1 pF capacitor from each output to cm, beside the CMFB's own, makes the sense follow the outputs' common mode at twice the signal frequency. The replica loop has 49 to 51 dB of DC gain and 77 to 80 degrees of phase margin in EMG mode (3.4 to 3.8 kHz) and 86 to 87 degrees in EOG mode (1.7 to 1.9 kHz), read at every corner by a copy of the stage with the amplifier's output broken for two-injection.

The stage has 105 MOS devices (47 before) and 4 pF of MIM. The figures below are from ``signoff sim`` runs on the core's schematic, nominal unless samples are given, with the landed stage measured by the same commands.

.. list-table::
   :header-rows: 1

   * - bench and figure
     - tt (landed / new)
     - slow (landed / new)
     - fast (landed / new)
   * - ac_emg gain_db
     - 33.97 / 33.90
     - 34.01 / 34.26
     - 34.24 / 33.68
   * - ac_emg fc_hz (code 8)
     - 2376 / 2312
     - 2313 / 2165
     - 2187 / 2262
   * - ac_eog g_output_ns
     - 34.55 / 33.87
     - 33.06 / 32.15
     - 40.98 / 33.57
   * - ac_eog fc_hz
     - 19.23 / 18.78
     - 17.86 / 17.30
     - 23.39 / 19.09
   * - ac_eog gain_db
     - 51.28 / 51.46
     - 51.70 / 51.95
     - 49.29 / 51.05
   * - ac_eog leak_off_na, live_unit_na
     - not printed / -0.00009, 1.96
     - not printed / -0.00001, 1.68
     - not printed / -0.00063, 2.13 to 2.15
   * - stb_cmfb pm_deg, EMG and EOG
     - 58.9, 87.6 / 67.1, 85.2
     - 61.5, 89.9 / 69.3, 87.4
     - 55.7, 87.1 / 63.0, 85.2
   * - startup ocm_error_mv
     - 3.1 to 3.3 / 2.3 to 5.4
     - 0.3 to 1.3 / 1.1 to 4.1
     - 13.8 to 17.2 / 14.1 to 17.6
   * - supply idd_ua
     - 2.31 to 3.43 / 2.33 to 3.45
     - 2.00 to 3.04 / 2.01 to 3.06
     - 2.82 to 3.95 / 2.84 to 3.98
   * - thd_emg thd_pct
     - 0.21 / 0.12
     - 0.083 / 0.064
     - 0.41 / 0.27
   * - thd_emg thd_pct, 16 samples
     - 0.19 to 0.41 / not run
     - 0.078 to 0.157 / 0.054 to 0.085
     - 0.38 to 0.58 / 0.24 to 0.38
   * - noise_emg vn_uvrms
     - 2.32 / 2.33
     - 2.22 / 2.23
     - 2.53 / 2.54

One thd_emg run at tt took 33 to 34 s before and 40 s after (two runs each, back to back). At ff and 70 C the outputs sit 16 to 18 mV (EMG) and 14 to 15 mV (EOG) below vref at 1.14 V, and 14 to 16 mV and 12 to 13 mV at 1.26 V, before and after alike, because that error is the CMFB's own. The live EOG follower carried 1.27 (1.14 V) and 1.22 (1.26 V) times its replica's current before and carries 1.13 and 1.09 after, read from the operating point at fast with the supply swept.

Replica starved by gate tunnelling
   With vg3 set by a diode replica on vref, as before, the joined unit's 315 um2 of gate drew its tunnelling current out of the replica's own. At ff and 70 C in EMG mode the replica carried 2.75 nA per unit against 4.22 nA in the sinks, and the EMG gain at fast rose to 35.1 dB. vg3 is now driven by a source follower inside a loop, which supplies up to 4 nA of gate current without moving the followers' bias.

Common-mode ripple in every follower
   With the replica amplifier referred to cm, the THD at fast rose from 0.41 to 0.58%. The sense pseudo-resistors pull cm off the outputs' common mode at twice the signal frequency, the CMFB then lets the real common mode ripple by 1.5 mV, and vg3, now stiff and tied to cm, no longer follows it, so every follower's Vgs carried the ripple. A 1 pF capacitor from each output to cm cut the ripple and the THD at fast to 0.27%. It adds 1 pF to each output, so the EMG band edge at code 8 falls by 3% at tt and 6% at slow (it rises 3% at fast, where the units carry more current).

Amplifier input on cm and the EOG phase margin
   A 40 by 2 um hv pair with its gates on cm took the EOG phase margin from 87.6 to 80.6 degrees at tt, and 0.3 pF of plain capacitance from cm to vss took it to 70.5 degrees. The sense node's capacitance to ground must stay small, so only a 20 by 2 um half of the amplifier's input sits on cm, and the EOG margin is 85 to 87 degrees.

Replica amplifier offset at ff
   With a tenth of a unit of tail current the amplifier's pair ran at 0.03 to 0.07 nA in EOG mode at ff and 70 C, where the mirror's gate tunnelling and the junctions leak a few pA, and the replica's source sat 32 mV above cm. One unit of tail current with 2 pF of compensation holds the offset to a few mV.

Separate sense with pseudo-resistors
   A sense node of its own, with capacitors and two replica-biased pseudo-resistors from the outputs, gave 0.92% THD at fast and no operating point at slow. With the pseudo-resistors' bodies on the outputs, the output swing modulated their conductance, and in EOG mode at slow they reached tens of GOhm. The CMFB's cm is used instead.

Operating point with the follower bias on cm alone
   Referred to cm alone, the follower bias cancels the units' common-mode conductance. About one operating point in a hundred at tt (nominal models, supply and temperature swept, the distortion netlist) then failed gmin and source stepping and fell back to a transient that left the outputs near 0 V, while the same sweep with the landed stage, or with the new stage referred to vref, never did. Referring an eighth, a quarter or a third of the amplifier's reference to vref still failed (1 of 72, 3 of 396 and 2 of 180), and with half on vref the committed stage did not fail in 324 operating points over every corner, supply and temperature and 12 mismatch samples. The price is half of the loop's common-mode error in the followers' bias, so the live EOG follower still carries 9 to 13% more than its replica at ff and 70 C, and the EMG gain at fast is 0.56 dB under the landed figure.

Power-up with the compensation on one rail
   With the amplifier's compensation to vss, va started at 0 V and held vg3 low for 0.7 ms at slow, and the start-up bench lost its step at ibias. To vdd, vg3 rose to the supply, the outputs overshot to 0.72 V and the recovery bench stopped at tt. A third of the capacitance to vdd and two thirds to vss start va near its working level, and the start-up bench runs at every corner and the recovery bench at tt and fast.

Recovery bench at slow
   The recovery bench, with its 5 us maximum step, stops at 22.6 us at slow (timestep too small at ibias) with every variant of the new stage tried, also with the followers as single devices and with the landed unit line and sinks, while the landed stage runs. With a 2 us maximum step, as the start-up bench takes, it runs at every corner (0.89 ms to power up at slow), and the bench now takes 2 us steps.

Thick-oxide sinks and the offset
   A thick-oxide sink of 3 by 10 um scatters by about 3.6% of its current against 2.2% for the thin 0.3 by 80 um one, because of the kit's 7 mV um matching coefficient. The EOG output offset with the inputs shorted went from 22.7 to 23.3 mV (1 sigma over 20 samples at tt), so the offset DAC's range is hardly touched.

Channel within the model range
------------------------------

The bias, input stage, common-mode loop and offset DAC use only devices within the kit's model range (L at most 10 um, at most 10 um of width a finger). Mirrors, tails, cascode biases and the CMFB devices are single 10 um devices at the current density of the 80 um design, so that every line keeps its current. Length stays, as series stacks of 10 um devices, only in the folding sources and sinks, whose mismatch sets the input offset, and in the input pairs, where it sets gm. The four blocks now have 150 MOS devices instead of 94. The figures below are from ``signoff sim`` runs of the named bench on the schematic, with the landed output stage, whose unit-line source was made an in-range stack of the new pb finger.

One finger width a line
   A stack of eight 4u x 10u NMOS devices mirrored from a 0.5u x 10u diode carried 0.87, 1.11 and 0.70 of its nominal current at tt, ss and ff (a two-device deck), the same width effect that broke the first-cut mirrors. Every nb mirror now uses the 0.5u x 10u finger and every pb mirror the 0.75u x 10u finger. A stack of eight such NMOS fingers still reads about 4% below a single device of the same W/L, so the fixed folding sinks have 25 fingers where 24 would be nominal. PMOS stacks read within 0.3%.

EMG gain 0.6 dB high with the input pairs at 10 um
   With their area kept, single 10 um input devices run deeper in weak inversion, and their gm/I rose by 7.5% (NMOS) and 6% (PMOS) over the 80 um design's (a two-device deck at 0.35 uA). The NMOS pair is now a stack of six 135u x 10u devices (W/L 2.25) and the PMOS pair a stack of two 400u x 10u devices, and the EMG gain is 33.91, 33.97 and 34.62 dB at tt, slow and fast (ac_emg), against 33.97, 34.01 and 34.24 dB before. The rise at fast comes from the PMOS lines, which the pb gate current no longer holds 14% short at ff and 70 C.

Gate current on pb
   About 47000 um2 of thin-oxide gate hung on pb, and at ff and 70 C its tunnelling was 34.5 nA of the 246 nA in xnpb (14.0%, EMG) and 14.7% in EOG (the sum of the gate currents of every device gated by pb, from an operating point at fast). The short mirrors leave 4900 um2, and the share is 1.5% (EMG) and 1.6% (EOG). The outputs at fast now sit 5.5 mV (EMG) and 6.7 mV (EOG) below vref, against 16.1 and 12.6 mV. xnpb is cascoded from vcn, so its drain sits near its diode's.

A second operating point through the cascode bias
   With xnpb cascoded from vcn, and vcn taking its current from pb as before, the lines had a second operating point with every current off (pb at vdd turns off the vcn source, and vcn at 0 V turns off the cascode that pulls pb). The vcn line now copies the vcp diode, which nb feeds directly.

Common-mode loop margin at the top codes
   The ncm pole, the sink gates' capacitance against the ncm diode, sat at 24 kHz at fast against a crossover of 17 to 19 kHz, and the margin fell to 52.2 degrees at code 15 in EMG mode (stb_cmfb, fast). The short ncm diode raised it to 55.6 degrees. A CMFB pair at W/L 1 gave 62.4 degrees but left the CMFB tail 7 mV from triode at slow. A fixed 100 nA from pb now joins the ncm diode, whose current gain to the sinks falls from 1.5 to 1, so the pole is 1.5 times higher and the loop gain 3.5 dB lower. The margin is at least 69.7 degrees at every code, mode and corner (stb_cmfb), and the supply grows by 0.12 uA at tt.

Start-up lost its step at the folding nodes
   In the start-up bench the NMOS folding nodes rose to about 1 V after the supply ramp, until the common-mode loop caught the outputs, and then fell by 0.5 V within a microsecond. The transient stopped there with "timestep too small" at ibias at 0.25 ms, at tt and slow, with the bench's 2 us step and also at 3 us. A 1 pF MIM capacitor on each folding node slows that edge. The runs now pass at 1.5, 2 and 3 us steps, and the margin falls by 1.8 degrees.

Operating points lost under mismatch
   With each pseudo-resistor split into two 7.5 um devices, four more nodes of a few GOhm appeared, and 2 of 150 mismatch samples at tt lost the EOG operating point (every gmin and source stepping failed, trouble at ibias), against none of 70 before. Each side is now a series pair of 0.15u x 10u devices, as before but in range, with a replica of 360 times their W/L, which keeps them within 15% of the former resistance (4.97 GOhm at tt, 1.50 GOhm at fast). None of 400 EOG and 270 EMG operating points of mismatch samples at the three corners failed after that.

Operating points 1.6 times slower
   One trim run at tt took 1.6 times as long as before (28 s against 17 s, three runs each, ``signoff sim ... trim --corner tt --schematic --samples 0``), because a trim is mostly operating points, and each one took 19% more iterations over 28% more devices. The offset DAC's units now share one lower device, which saves five devices and five nodes at a few nA, the fixed sinks are stacks of eight instead of ten, and the pseudo-resistors and their replica are one device each again. The trim run now takes 22.2 s against 18.9 s (1.18 times, three runs each). One thd_emg run at tt still takes 57 s against 32 s, because each time point takes 45% more Newton iterations; the input pairs' stacks account for most of them (a single 40 um pair would take 30% fewer), and the gain holds only with them.

THD at fast with the common-mode error gone
   The EMG THD at fast rose from 0.41% to 0.49% (thd_emg, fast), and over 16 samples to 0.69% and to 0.97% with the electrodes 0.1 mV apart, against 0.58% and 0.84% before. The followers' gate line vg3 loses 2.25 nA to tunnelling at ff and 70 C, 23% of the replica's current, so the live followers carry 14% less than their sinks once the outputs sit at vref. Before, the common-mode error of -16 mV raised the followers' current and hid this. A variant whose PMOS lines ran 12% lower gave 0.27%, which confirms the cause. The fix belongs to the output stage's replica and was not made here.

EOG band edge 3% lower on the schematic
   The EOG output node's conductance at tt fell from 34.6 to 33.9 nS (ac_eog, tt), although the live follower carries 2.05 nA instead of 2.00 nA. The 80 um folding devices, extrapolated past their models' range, gave the cascoded folding branches about 1 nS of output conductance, and the in-range stacks give a few tenths of that. With the schematic's band edges, which the trim table (made on the extraction) sends to codes 0 to 2, two of 20 samples held 14.98 Hz in EOG mode at tt (trim, tt), against 15.35 Hz at worst before. The EOG node belongs to the output stage, which is being redesigned, so it was not retuned here.

Held offset residue at fast
   At ff and 70 C the pb gate current used to take 14% off the offset DAC's step, which by chance cancelled most of the 14% that a PTAT step grows by from 27 to 70 C while the offset it corrects does not. Without that current the held residue at fast reaches 1.23 steps (trim, fast, 19 of 20 samples; the 20th was rejected at its band edge, 2162.5 Hz after trim against 2162 Hz), against 0.64 before on the schematic. At tt it is unchanged (0.47 steps at most, against 0.50).

Planted reference-length fault no longer caught
   The planted fault that draws pb's pulling NMOS (xnpb) at 5 um instead of 10 um doubled the pb line when that line fed only PMOS mirrors, and raised the EMG gain by about 5 dB. On the model-range channel the same patch raised it by 0.9 dB only (34.72 dB, ac_emg, tt, schematic of the bias), because the pb line now also sets the unit line, so the live followers' gm rises with the PMOS input pair's and the two nearly cancel; CI's fault run found no emg_gain item that went from pass to fail. The patch now draws that device 1 um long, a dropped zero, and the EMG gain falls to 14.1 dB (ac_emg, tt), which the row catches. The circuit is unchanged.

EOG band edge over 25 Hz at the electrode limit
   The new rows at the supply ends run the EOG band edge with the electrodes 0.1 mV apart on all 20 samples, where the row at the corner's own supply runs only the nominal part. At slow, samples 2 and 7 held 25.76 and 25.27 Hz at 1.2 V and 25.81 and 25.37 Hz at 1.26 V (clean-clone CI run of revision d507a8e), with the bank of 867 CL fingers a side, whose code-8 EOG band edge was 19.1 Hz at tt. The electrodes' DC moves the single live unit's operating point and raises the EOG node's conductance by up to 40% for those parts, so the spread at the limit reaches higher than the 21% of the nominal part. CL is now 945 fingers a side with its MIM kept at its size, because the MIM tiles already fill the bank that carries them and 32 tiles would not fit over 30 (the first try, at 919 fingers with the MIM scaled, drew no GDS for that reason). The code-8 EOG band edge is 18.1, 16.4 and 19.1 Hz at tt, slow and fast (ac_eog, extracted core), and over 20 samples at slow and fast the EOG band edge at the limit is 16.9 to 24.0 Hz at the three supplies, the trimmed EOG band edge 15.8 to 17.7 Hz and the 3-sigma part's 16.2 to 17.2 Hz (``signoff sim ... trim trim_3sigma --corner slow,fast``). The EMG node is unchanged. This takes more than half of the trimmed EOG row's margin: its lowest value fell from 16.8 Hz (fast, sample 10) to 15.8 Hz (fast, sample 17), a margin of 0.8 Hz against 1.8 Hz, so that the row at the electrode limit keeps 1.0 Hz. The core grew to 1296.8 by 365.4 um (0.474 mm2) and the well estimate to 45 pF.

CI over 30 minutes
   The first CI run of the model-range channel took 2283 s, over the 30 minutes allowed, and its ``signoff run signoff/ingamp.toml`` alone took 35.8 minutes in a local run of the same revision (2095 s of rows, 261 core-minutes). Summed over the runs of each bench, the trim took 7776 s (183 runs, 120 of them new with the rows at the supply ends) and thd_emg 4428 s (51 runs, up to 101 s each), against about 3300 s for every other bench together. Three changes, none of which cuts a row, a sample or a corner:

   - ngspice's AC analysis solves its own operating point, and the band-edge, admittance and PSRR decks solved one more before it. They now keep the AC's own (``option keepopinfo``) and read the outputs' DC from it. On one held-code deck at tt this took 3.2 s against 5.9 s, with the same gain, band edge and offset to every printed digit. The model's admittance run at slow fell from 323 s to 113 s.
   - The THD decks ran at a 10 us maximum step, which set the step everywhere (5930 time points in six periods). At 20 us, one thd_emg run at tt took 37 s against 70 s, and the THD without and with 0.1 mV of electrode DC read 0.1131 and 0.1559% against 0.1131 and 0.1558% (tt), 0.0588 and 0.0718% against 0.0587 and 0.0718% (slow), and 0.5535 and 0.7907% against 0.5535 and 0.7906% (fast, sample 2, the worst), all within 0.05%. The second transient, with the electrodes 0.1 mV apart, ran in every one of the 48 mismatch runs, whose rows read only the first; it is now a run of its own, which the row at the ports' limit asks for through ``at = {electrode_dc_v = 1e-4}``.
   - The rows at the supply ends trimmed each part again before holding its codes at 1.14 and 1.26 V, although the trim at 27 C and 1.2 V of a corner and sample does not depend on the supply at which its codes are held. The trim bench now writes each part's trim (offset code, band-edge code, the readings and the step) as a record keyed on a SHA-256 of everything that the trim reads: the retargeted header without its comment line (so the seed, corner and 1.2 V are in it), the cells, the channel's top level, the fixture, the trim table and the code that searches. The runs at the supply ends take the record that their part's run at the corner's own supply wrote, and print ``trim_shared = 1``. The records live beside the runs of one sign-off, which empties them with its folder. In a check at tt with two samples, the held runs at 1.14 and 1.26 V took the same offset and band-edge codes as the nominal runs, and as the same samples had when each trimmed itself.

   With the first two, the same local ``signoff run`` took 24.7 minutes (1421 s of rows, 173 core-minutes; thd_emg 1080 s, trim 5994 s).

   The clean-clone CI runs of revisions e65ff08 and f434c1c then ended rc 0 in 23.6 and 25.9 minutes on 8 cores. In the second, by the bench run times that its log prints, one thd_emg run took 26 s on average and at most 35 s (one transient at 20 us, against two at 10 us in the 32 s of the landed channel's schematic run that the issue's budget counts from), and one trim run at the corner's own supply took 37 s at the median and 142 s at most (a run that solved its offset search a second time from zero), while a run at 1.14 or 1.26 V that took its part's record took 8 to 17 s for 113 of the 120 and up to 27 s for the rest, except one of 93 s whose held run was solved a second time from zero. Per time point the transient of the model-range channel still costs about 1.8 times what the landed channel's did, because of the input pairs' stacks; the step and the single transient hide it.

CI over 20 minutes
   The clean-clone CI run of revision a85734f took 26.4 minutes on 8 cores. Its ``make test`` ran the two sign-offs one after the other, after ``make sim``, and ``make sim``, the core's sign-off and the channel's own Magic extraction and fault runs each spend minutes on one core. ``make test`` now starts ``make sim`` and one ``signoff run`` for each configuration together (make's output sync prints each whole when it ends), and ``.ci/run`` calls ``make test`` alone.

Stock flow under a parallel make
   In the first CI run with the sign-offs side by side, the ``flow`` bench failed at tt ("No rule to make target ... 2_1_floorplan.sdc"): it runs the stock OpenROAD flow's make, which took the -j and jobserver of the make that started the sign-off from MAKEFLAGS and ran the floorplan before its inputs. ``make -j2 -O logic-flow`` showed the same failure, and passed once the bench cleared MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it starts the flow (setup slack 19.08 ns, hold 0.19 ns, no route violations).

Operating points by gmin stepping
   Every operating point of the channel is reached by dynamic gmin stepping, because ngspice's direct Newton steps end in NaN at every node. On the offset deck of the trim run at tt, sample 1 (from the clean-clone CI run of a85734f, run alone), one operating point took 1388 iterations and 2.6 s, of which 2.2 s loaded the devices; a longer itl1 (1000), a gmin factor of 3 or 100, or ``noopiter`` took 1014 to 2288 iterations. The trim DAC alone behaves the same: with its rhigh segments replaced by plain resistors it still took gmin stepping, without the PMOS switches of its tree it converged directly in 36 iterations, and with a guess at its tree's nodes in 12. On the whole channel, a guess at every node of the solved point converged in 4 iterations, but without the core's nodes, the trim DAC's or the offset DAC's, it took gmin stepping again. A guess from the solution at another offset code converged directly once it left out the nodes that the code drives (the offset pins, their sources' nodes and the offset DAC's select lines): 13 iterations at code -1 and 17 at code -16 from code 0, with the outputs within 10 uV of the gmin-stepped points. So the offset session now solves its first code as before, writes that solution (``wrnodev``), and loads the circuit again with it as the guess for every further code; the guess leaves out the code's nodes and fails on a line it cannot read or on a missing pin. The whole search at that part took 5.4 s against 31 s in CI, and picked the same code. ``signoff sim signoff/ingamp.toml trim --corner tt`` (working tree, extracted core) took 887 s of runs against 1689 s for the same 61 runs in the CI run of a85734f, and every one of its 165 values, codes and offset codes printed the same digits as that run.

   With both changes, the clean-clone CI runs of revisions a8f5b2d and 50e3888 ended rc 0 in 19.3 and 18.6 minutes on 8 cores. In the second, the bench runs took 120 core-minutes against 145 in the run of a85734f, the trim 2648 s against 3972 s (the held-code runs, each solved from zero, are now most of it; a guess for the held EOG run at the electrode limit from the held EOG run's solution did not help, because ``wrnodev`` after the AC analysis writes the AC's last values, not the operating point, and a run of that guess still took gmin stepping), and the channel's rows 969 s of the sign-off's spec check against 1160 s. Both runs' results tables equal, at every printed digit, that of the clean-clone run of f434c1c, so no binding row moved.

Model-range core layout
-----------------------

The core is drawn from the model-range circuits by the same script. A stack whose elements have one finger each (the live followers and the replica's current source) is one PCell with a gate per element. Any other stack is drawn as one device per element, joined by its inner nets like any other net of its row. The input pairs split every element between the two quad rows, with the sides swapped in the second. The folding sources alternate in quarter elements, each sink row holds two elements of both sides, and each element of a joined unit sits beside the other side's. The thick-oxide sinks, unit-line diode and replica amplifier are nmosHV PCells in the NMOS rows. All eight MIMs outside the bank (CMFB bypass, cm to the outputs, folding nodes and replica amplifier) are drawn at their circuit sizes over the first amplifier rows, which brings the core's MIM to about 169000 um2.

``signoff run signoff/ingamp_core.toml`` ends SIGNOFF OPEN with only the area goal pending: zero DRC errors, an LVS match of 226 devices and 15 ports, an EMG gain of 33.81, 33.96 and 34.17 dB at tt, slow and fast (ac_core), and the planted cascode fault caught by LVS. One ac_core run at tt takes 5 s of simulation on the merged extraction (``signoff sim signoff/ingamp_core.toml ac_core --corner tt``).

Varactor gates taken for row nets
   The first extraction found 182 nets against the schematic's 174, with each varactor gate split between the bank and its switches. A net that appears in one amplifier row only gets a short track and no trunk, and the gate nets do, but their bank tracks reach the switches only through the trunks. A net with a track in the bank is now never treated as a row net.

MIM top plates off their drops
   In the same extraction, the top plates of the two cm-to-output MIMs and the two replica MIMs were nets of their own. The PCell keeps its TopMetal1 0.3 um inside a 25.8 um MIM but 0.4 to 0.42 um inside the 26, 21 and 29.8 um ones, and the drop began 0.3 um inside the edge, so only the 25.8 um capacitors met it. The drop now begins 1.0 um inside.

First redraw larger than the landed core
   The first clean draw came to 0.491 mm2 with 90 trunks, against 0.485 mm2 before, because every inner net of a stack had a track of its own through the row to a trunk. Nets that stay in one row now run only between their own pins and share heights, the sinks go two elements to a row so that only every second inner net leaves it, and a group goes back into an earlier row of its own kind where it has room (74 trunks). Putting the sinks before the output units filled the rows better but made more inner nets leave their rows (0.490 mm2), so that order was dropped.

The redrawn core was 1296.8 by 365.4 um (0.474 mm2, ``make layout``), and its merged extraction holds 216 MOS devices (214 schematic instances and 2 dummies, from 4243 drawn fingers) and 40 MIM tiles (``make merge``).

Band edges low on the model-range extraction
   The in-range folding stacks give the output nodes a few tenths of a nS where the extrapolated 80 um devices gave about 1 nS, so with the compact core's bank (84 CH and 953 CL fingers a side) the EOG band edge fell to 15 Hz for some samples at tt. The bank was resized on the merged extraction to 79 CH and 867 CL fingers a side, with the MIM beside each finger scaled with it, the varactor well's wiring estimate in the schematic benches scaled from 46 to 42 pF, and the trim table regenerated on the extraction (``make trim-table``: 2095.6 Hz at code 8, ratios 0.868 to 1.061). At code 8 the EMG band edge is 2095, 1959 and 2149 Hz and the EOG band edge 19.1, 17.3 and 20.2 Hz at tt, slow and fast (ac_emg and ac_eog on the extraction). The smaller bank makes the core 1296.8 by 341.8 um (0.443 mm2), with 38 MIM tiles in its merged extraction.

Operating points lost at 1.26 V and at 0 C
   In the first sign-off run of the model-range channel, three of about 2000 operating points failed through every gmin and source stepping and the transient fallback: a held-code run at tt and 1.26 V (sample 16), the CMFB margin run at slow (EMG, code 1) and the model's admittance run at slow. Every node voltage went to NaN during the Newton steps, and a copy of the failing deck with the DAC string's rhigh segments replaced by plain resistors converged in 3 s, so the rhigh model's Newton steps ran off its range. A first guess (``.nodeset``) on the two taps beside vref, written into the DAC circuit, mended those three, but in the next run it lost another held-code run (tt, 1.26 V, sample 13) that had passed without it, and it moved the start-up transients, which start from zero with ``uic`` and took the guess as their initial state (the slow start-up run stopped at 31 us with "timestep too small", and the whole-channel run at slow had not settled by its end). The guess now sits in the benches that solve operating points, not in the circuit: the band-edge, offset and model decks (``band_edge.tcl``) and stb_cmfb put every tap of the string at its share of the supply and vref at half of it, and a run whose guess names a node that does not exist fails. With it, the held-code run of sample 13 converged in 3.9 s, all 20 samples at tt and 1.26 V passed (``signoff sim ... trim --corner tt --at vdd=1.26``), and stb_cmfb at slow gave 83.1 degrees at worst. Sample 13 at 1.26 V also converges with no guess at all; there the guess moved the output offset by 0.4 uV and the EMG band edge by 0.002%. In the next run the guess in turn lost a held EOG run at slow (sample 6, at all three supplies) that converges with no guess, and another at slow and 1.26 V (sample 11). So a band-edge run that finds no operating point from the guess is now solved once more from zero (``NAME_from_zero`` in its run folder, with a line on the bench's error output); a run that fails both ways still fails. Sample 6 at slow then passed at all three supplies, each through its second start. The CI run after that lost the offset search of sample 3 at tt in the same way, so the search too is run once more from zero when one of its codes finds no operating point (``trim_offset_from_zero``); sample 3 at tt then passed at the three supplies. The ``ac_codes`` bench, a plain deck that solves 33 operating points in one run, lost its slow corner with no guess in the same run, and its tt corner with every tap guessed; with vref alone guessed at half the supply it passed at all three corners (``signoff sim ... ac_codes``).

Binding rows before and after the model-range channel
-----------------------------------------------------

Each binding row's worst figure before (the clean-clone CI run of aa7d57f, whose figures the README of ca5b706 gives) and after (the clean-clone CI run of revision e65ff08), over every corner and sample of the row, with its margin to the nearer limit. Both runs simulate the extracted core with schematic bias and DACs. The mismatch samples are new draws after the redraw, since the extraction orders the devices anew.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - before (ca5b706)
     - margin before
     - after
     - margin after
   * - ``supply_current``
     - at most 10 uA
     - 2.31 to 3.43
     - 6.57
     - 2.359 to 3.576
     - 6.424
   * - ``emg_gain``
     - 32.5 to 35.5 dB
     - 34.03 to 34.34
     - 1.16
     - 33.72 to 33.96
     - 1.219
   * - ``emg_band_edge_trimmed``
     - 1700 to 2300 Hz
     - 1750 to 2043
     - 50
     - 1857 to 2027
     - 157.4
   * - ``emg_noise``
     - at most 4 uVrms
     - 2.22 to 2.53
     - 1.47
     - 2.384 to 2.638
     - 1.362
   * - ``emg_thd``
     - at most 1 %
     - 0.09 to 0.64
     - 0.36
     - 0.04928 to 0.6684
     - 0.3316
   * - ``eog_band_edge_trimmed``
     - 15 to 25 Hz
     - 16.1 to 21.6
     - 1.1
     - 15.82 to 17.62
     - 0.8215
   * - ``cmfb_phase_margin``
     - at least 55 deg
     - 55.7 to 89.9
     - 0.7
     - 74.91 to 113.2
     - 19.91
   * - ``startup``
     - at most 30 mV
     - 1.8 to 17.8
     - 12.2
     - 0.0519 to 10.36
     - 19.64
   * - ``main_function``
     - 32.5 to 35.5 dB
     - 34.04 to 34.34
     - 1.16
     - 33.72 to 34.23
     - 1.219
   * - ``model_agreement``
     - at most 5 %
     - 0.1 to 0.37
     - 4.63
     - 0.1873 to 0.4321
     - 4.568
   * - ``core_emg_gain``
     - 32.5 to 35.5 dB
     - 34.03 to 34.34
     - 1.16
     - 33.72 to 33.96
     - 1.219
   * - ``emg_gain_at_dc_limit``
     - 32.5 to 35.5 dB
     - 34.03 to 34.33
     - 1.17
     - 33.71 to 33.96
     - 1.213
   * - ``emg_thd_at_dc_limit``
     - at most 1 %
     - 0.12 to 0.49
     - 0.51
     - 0.07174 to 0.397
     - 0.603
   * - ``eog_band_edge_at_dc_limit``
     - 15 to 25 Hz
     - 21.4 to 24.0
     - 1
     - 18.69 to 21.99
     - 3.005
   * - ``eog_band_edge_3sigma``
     - 15 to 25 Hz
     - 16.7 to 21.6
     - 1.7
     - 16.2 to 17.2
     - 1.195
   * - ``emg_thd_3sigma``
     - at most 1 %
     - 0.11 to 0.44
     - 0.56
     - 0.05749 to 0.3162
     - 0.6838
   * - ``emg_band_edge_trimmed_supply_ends``
     - 1700 to 2300 Hz
     - no row
     - -
     - 1857 to 2039
     - 157.4
   * - ``eog_band_edge_trimmed_supply_ends``
     - 15 to 25 Hz
     - no row
     - -
     - 15.82 to 17.74
     - 0.8215
   * - ``eog_band_edge_at_dc_limit_supply_ends``
     - 15 to 25 Hz
     - no row
     - -
     - 16.95 to 24.02
     - 0.9788
   * - ``cmfb_phase_margin_60``
     - at least 60 deg
     - no row
     - -
     - 74.91 to 113.2
     - 14.91
   * - ``follower_bias_phase_margin``
     - at least 60 deg
     - no row
     - -
     - 76.95 to 87.26
     - 16.95

No row lost more than half of its margin against ca5b706. The EOG rows lost the most: the trimmed EOG band edge went from 1.1 to 0.82 Hz of margin and the 3-sigma part's from 1.7 to 1.2 Hz, because the EOG bank was enlarged so that the new rows at the supply ends, with every sample 0.1 mV apart at DC, stay under 25 Hz (see "EOG band edge over 25 Hz at the electrode limit", where that change alone took 54% of the trimmed EOG row's margin of the time). The EMG noise lost 0.11 of 1.47 uVrms and the EMG THD 0.03 of 0.36 percentage points (a new draw of samples; its worst part is another one). The EMG gain now sits low in its window (margin 1.22 dB below against 1.16 dB above before), the trimmed EMG band edge gained 107 Hz of margin, and the CMFB margin 19 degrees.
