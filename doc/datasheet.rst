ingamp datasheet
================

ingamp is one fully differential biopotential channel for EMG and EOG electrodes on IHP SG13G2. It runs from 1.2 V, draws about 3.6 uA at tt, and has two modes: EMG with 34 dB of gain and a 2 kHz band edge, and EOG with about 51 dB and a 20 Hz band edge. The amplifier is an inverter-based current-mode instrumentation amplifier. Each input drives an NMOS and a PMOS device whose drain currents fold through cascodes onto the outputs, and a common-drain output stage turns that current back into a voltage, so the gain is set by the ratio of input transconductance to output conductance. EOG mode switches off each side's EMG unit (seven units' width joined behind one series switch) and runs the whole bias at 4/7 of its EMG current, so that the one live unit of each side carries about 2 nA. Switched pairs of MOS varactors, each with a MIM capacitor stacked over it, set the band edge, a 4-bit rhigh string DAC biases the varactors, and a 5-bit current DAC cancels the channel's own input offset. Both codes are picked by production trim at one test insertion and then held. The configuration logic ``ingamp_ctrl`` loads the mode and both codes from a serial port (clk, cs_n and sdi) and has its own reset (rst_n).

The inputs are DC coupled. Each mode tolerates 0.1 mV of DC difference between the electrodes, so electrodes with a larger half-cell mismatch (wet electrodes, as a rule) must be AC coupled, with their own bias to vdd/2, ahead of ingamp.

Block diagram
-------------

::

                        clk   rst_n  cs_n   sdi
                         |      |      |      |
                      +--v------v------v------v--+
                      |       ingamp_ctrl        |  ten-bit frame, applied on cs_n rising
                      +---+--------+--------+----+
                          |mode    |trim    |offset
                          |        |[3:0]   |[4:0]
      ibias (PTAT)        |   +----v----+ +-v---------+
           |              |   |   dac   | |  offset   |
      +----v----+  mode   |   +--+----+-+ +-+-------+-+
      |  bias   |<--------+      |    |     |       |
      +----+----+         |  vctrl    vref  fold_p  fold_n
           |              |      |    |     |       |
        +--v--------------v------v----v-----v-------v------------+
 inp -->| inverter pairs --> folded cascodes --+--> output units  |--> outp
 inn -->|   (23 uS per side in EMG)            |    8 or 1 a side |--> outn
        |                                      |  varactors + MIM |
        |        fold sinks <-- cmfb <-- pseudo-R sense           |
        +--------------------- ingamp_core (drawn) ---------------+

The drawn core (``ingamp_core``) contains the input stage, the output units, the common-mode loop, the varactor bank and the mode switches. The bias, the trim DAC and the offset DAC are not drawn yet and are simulated from their schematics with the kit's wire loads.

Pins
----

The analog channel is the subcircuit ``ingamp`` in ``circuits/ingamp.spice``, with its ports in this order: inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd vss.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.2 V nominal
   * - inp, inn
     - analog in
     - electrode inputs, DC coupled
   * - outp, outn
     - analog out
     - differential output, common mode at vdd/2, for a capacitive load with no DC path
   * - ibias
     - analog in
     - PTAT reference current sunk into the block
   * - mode
     - digital in
     - 0 selects EMG, 1 selects EOG
   * - trim3 to trim0
     - digital in
     - band-edge code, unsigned, 8 is the untrimmed start
   * - offset4 to offset0
     - digital in
     - offset code, two's complement from -16 to 15, 0 is no correction

In the chip the digital pins of ``ingamp`` are driven by ``ingamp_ctrl`` (``logic/ingamp_ctrl.sv``), whose own pins are these:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - clk
     - in
     - serial clock, may stop whenever cs_n is high
   * - rst_n
     - in
     - asynchronous reset, active low
   * - cs_n
     - in
     - frame select, active low; its rising edge applies the frame
   * - sdi
     - in
     - serial data, sampled on the rising edge of clk while cs_n is low
   * - mode, trim[3:0], offset[4:0]
     - out
     - to the pins of the same names on ``ingamp``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - condition
   * - supply vdd
     - 1.14 to 1.26 V
   * - temperature
     - 0 to 70 C
   * - ibias
     - 200 nA at 27 C, proportional to absolute temperature (200 nA x T / 300.15 K)
   * - input common mode
     - vdd/2 within 50 mV, set by the system's reference electrode
   * - electrode DC difference
     - at most 0.1 mV after the offset trim
   * - electrode source impedance
     - 10 kOhm per electrode in every bench
   * - output load
     - 1 pF per pin, no DC load
   * - digital pins
     - full-swing CMOS levels (the benches drive them through 1 kOhm with 5 ns edges)

Configuration
-------------

A frame is ten bits, sent mode first and then each code MSB first. sdi is sampled on every rising clk edge while cs_n is low, and the rising edge of cs_n copies the frame to the outputs with no further clk edge. The outputs take the frame only if exactly ten bits arrived since cs_n fell. A short or long frame changes nothing, and the outputs never glitch. clk may stop between frames. Reset (rst_n low) gives EMG mode, trim code 8 and offset code 0.

.. list-table::
   :header-rows: 1

   * - bit
     - field
     - meaning
   * - 1 (first)
     - mode
     - 0 EMG, 1 EOG
   * - 2 to 5
     - trim3 to trim0
     - band-edge code 0 to 15
   * - 6 to 10 (last)
     - offset4 to offset0
     - offset code -16 to 15, two's complement

For example, EOG mode with trim code 11 and offset code -3 is sent as ``1 1011 11101``.

A code step disturbs vctrl, vref and the outputs for much longer than 60 us: vctrl carries the bank's MIM bottom plates and varactor wells behind the string's tap resistance, and the varactor gates parked on vref couple the step onto vref. A step across the whole code range drives vref above vdd. Codes are therefore changed only at reset and at trim, never while the channel records, and the outputs are used only once they have settled.

Trim
----

Every part is trimmed once, at 27 C and 1.2 V, and both codes are then held over supply and temperature. The procedure is ``trim/trim.tcl`` and runs in two steps at the same test insertion:

1. With the inputs shorted through their source resistors and the channel in EOG mode, the offset code is found by bisection on the sign of the differential output, from the ends of the range inwards. The best of the final pair and their neighbours is kept, which takes eight or nine DC readings. A part whose output offset keeps one sign over the whole range is rejected.
2. With that offset code applied, the EMG band edge is measured once at code 8. The procedure predicts the band edge of every code from the fc-against-code ratio table (``trim/fc_ratio_table.tcl``, generated at tt on the extracted core by ``make trim-table``) and picks the code nearest 2 kHz. A part whose predicted band edge lies outside 1802 to 2162 Hz is rejected, never clamped to an end code, because the held code must still leave room for 6% of drift over supply and temperature.

The insertion needs a supply at 1.2 V, the PTAT reference, the part at 27 C, a DC reading of outp minus outn, and one EMG band-edge measurement, and each code is loaded through the serial port before its reading. The procedure refuses a missing, non-numeric or out-of-range reading with an error.

One offset step is 0.25 nA per side at 27 C in EMG mode by design. The step follows the bias, so it is 0.143 nA in EOG mode, about 7% of the current of the live EOG output unit at tt. The code is picked in EOG mode and held in both. A part with 0.23 mV of input offset (3 sigma) needs offset code 10 and holds up to 1.13 steps at fast, about 7% of the live unit's current, and the worst of the 20 samples per corner holds 1.51 steps, about 9% (``trim_3sigma`` and ``trim`` benches of the sign-off in the results table, extracted core). The EOG band edge is not measured at trim, because it tracks the EMG one through the shared varactor type and vctrl.

The EMG band-edge step between codes is 0.65 to 3.1% over the corners, largest at the low codes, because a MIM of about a third of each node sits beside the varactors (``ac_codes`` bench of the sign-off in the results table, extracted core with schematic bias and DACs). The ``ac_codes`` bench sweeps every code in both modes at offset code 0, and the rows ``emg_band_edge_code0``, ``emg_band_edge_code8``, ``emg_band_edge_code15`` and their EOG counterparts in the results table give the tuning range at each corner. These band edges are taken at each corner's own supply and temperature, whereas the trim reads the band edge at 27 C and 1.2 V on the part's process, so they show the tuning range rather than the codes that the trim would pick.

Results
-------

Every figure comes from ``signoff`` runs of the benches in ``benches/``, at three corners: tt (27 C, 1.2 V), slow (ss, 0 C, 1.14 V, high resistors and capacitors) and fast (ff, 70 C, 1.26 V, low resistors and capacitors). Rows with mismatch run fixed-seed samples at each corner. In the ingamp configuration the drawn core is simulated from its extracted netlist (Magic, with wiring capacitance and parallel fingers merged), and the bias, trim DAC and offset DAC from their schematics. ``signoff`` labels such a row schematic, because part of its netlist is a schematic. The CMFB phase margin runs on a schematic copy of the core, because its break sits inside the drawn block. The ingamp_core configuration simulates the drawn core alone and labels its row extracted. The row ``model_agreement`` compares the model with the extracted core, and the logic rows come from Icarus and the OpenROAD flow.

The table below is written by ``make datasheet-table`` from the sign-offs in ``build/signoff``, and it says which runs it comes from.

.. include:: datasheet_results.rst

The sections below explain the figures of the datasheet benches (``zin_emg``, ``thd_eog``, ``recovery`` and ``ac_codes``), whose rows are in the same table and come from the same sign-off.

Input impedance
---------------

The inputs see the gates of the input inverters, which are large (2000 um2 or more) thin-oxide devices, so the input is mostly capacitive with a small gate-tunnelling leak. The ``zin_emg`` bench drives both electrodes through their 10 kOhm, reads the current into each pin, and takes the capacitance from the admittance at 100 Hz in EMG mode. The differential capacitance is the current into inp over the voltage across the pins with the two electrodes driven in antiphase. The common-mode capacitance is the current into each pin over its own voltage with both electrodes in phase. The leakage is the DC current into each pin with both electrodes at the common mode, positive into the pin. The rows are ``input_capacitance_diff``, ``input_capacitance_cm_inp``, ``input_capacitance_cm_inn``, ``input_leakage_inp`` and ``input_leakage_inn``.

In the sign-off of the results table (extracted core with schematic bias and DACs), the inputs show 24.1 to 25.9 pF across the pins, 11.3 to 11.6 pF from each pin to ground, and a DC current from 0.07 nA out of each pin at tt to 0.19 nA into it at fast. The common-mode figure is the smaller, as expected where the shared tail node of each input pair follows a common-mode signal and so bootstraps the gate-source capacitance. With 10 kOhm per electrode, 26 pF across the inputs puts a pole near 310 kHz, far above both band edges. A leak of 0.19 nA drops 1.9 uV across the electrode resistance and is equal on both pins to within 1%, so its difference is far inside the 0.1 mV of DC difference that the channel tolerates.

EOG input range
---------------

We state the EOG input range as 0.1 mV peak differential, which covers EOG signals of 0.01 to 0.1 mV. The ``thd_eog`` bench applies a 5 Hz sine through the 10 kOhm electrodes in EOG mode at code 8 with no offset correction, settles for four periods, and takes the THD of the differential output over the last period with ngspice's ``fourier``. The row ``eog_thd_input_range`` gives the THD at 0.1 mV peak and ``eog_thd_above_range`` at 0.2 mV.

The third harmonic dominates, so THD grows about as the square of the amplitude. In the sign-off of the results table it reads 0.34 to 0.67% at 0.1 mV and 1.02 to 2.09% at 0.2 mV over the corners, so 1% is reached near 0.12 mV at tt. The first estimate, 1% at 0.2 mV, was optimistic, which is why the stated range is 0.1 mV. The live EOG unit runs at about 2 nA, in weak inversion, so its distortion is larger than the EMG units'. The EOG input-referred noise from 0.5 to 20 Hz is 0.88 to 0.92 uVrms at code 8 (row ``eog_noise``, noiseless electrode resistors).

Electrode DC difference
-----------------------

A DC difference between the electrodes is amplified like the signal and shifts the outputs apart, by about 5 mV per 0.1 mV in EMG mode and 38 mV per 0.1 mV in EOG mode. In EOG mode it also unbalances the single live output unit of each side, which moves the band edge. After the offset trim, each mode tolerates 0.1 mV, and the rows ``emg_gain_at_dc_limit``, ``emg_thd_at_dc_limit``, ``eog_gain_at_dc_limit`` and ``eog_band_edge_at_dc_limit`` hold the channel to the specification's limits at that difference. The EOG band edge is the tightest of them.

Recovery times
--------------

The ``recovery`` bench ramps the supply from 0 V in 100 us without an operating point, with the PTAT reference ramping alongside, code 8 and the electrodes 0.1 mV apart at DC. It switches the mode pin through 1 kOhm with 5 ns edges to EOG at 10 ms and back to EMG at 50 ms. A recovery time is the time from the event until the output common mode stays within 5 mV and the differential output within 1 mV of the values that they hold at the end of the interval. The rows are ``powerup_recovery``, ``mode_change_to_eog`` and ``mode_change_to_emg``.

In the sign-off of the results table, power-up takes 0.53 to 1.64 ms, the switch back to EMG 0.13 to 0.19 ms, and the switch to EOG 25 to 28 ms. A mode change also switches the bias between its EMG current and 4/7 of it, and the lines settle within the EMG recovery time. The switch to EOG is the slow one because the 0.1 mV difference moves the differential output by about 38 mV in EOG mode, and the output follows with the time constant of the EOG band edge (about 9 ms at 18 Hz), so it takes about three time constants to come within 1 mV. A part whose electrodes sit at the same DC level settles much faster, because only the glitch of the mode switches is left to settle. The switch back to EMG is fast in both cases because the EMG time constant is 80 us. The whole-channel bench ``top`` also switches modes, through serial frames, and prints the common-mode recovery after its return to EMG (``recovery_ms``).

Spread before trim
------------------

The EMG band edge at the start code 8, before trim, is reported at every corner by the row ``emg_band_edge_untrimmed``, and the EOG output offset at offset code 0 over the corners and mismatch samples by ``offset_before_trim``. Their ranges are in the results table above and in the band-edge plot below.

Model
-----

The real-number model ``ingamp_model`` reproduces the gain, band edge and noise of each mode from block simulations at the same corner, for the chip's own simulations. Its parameters come from a plain file that the ``model`` bench writes at each corner from the transistors (``model/ingamp_model_tt.params`` is the tt file). In the sign-off of the results table, its trimmed EMG band edge lies 0.19 to 0.43% from the transistors' (row ``model_agreement``, at most 5%), and its gain matches the AC bench's to the digits printed. The model's own trim yield over 1000 parts per corner is in ``doc/model_yield.rst``: every part lands inside 1700 to 2300 Hz. Its input noise is 51 nV/sqrt(Hz) white with a flicker part of 420 nV/sqrt(Hz) at 1 Hz (EMG, tt, ``make model-params`` on the model-range channel), as fitted from ``.noise`` at two frequencies.

Layout
------

The drawn core is 1296.8 by 365.4 um (0.474 mm2, from ``make layout``). ``layout/ingamp_core.py`` places the kit's PCells and wires them, and ``make layout`` writes the GDS. The varactor bank is 18 abutted rows of thick-oxide PMOS fingers (79 CH and 945 CL fingers a side, 0.20 mm2 of gate) with the two output sides alternating, under an array of MIM tiles (154000 um2 of MIM in the core with the CMFB bypass, output and folding-node capacitors, near the 174800 um2 that the kit allows in one GDS). The input pairs are 2 by 2 common-centroid quads of series stacks with shorted dummies. An integrator who places several channels in one GDS must keep their MIM together under that limit.

Every MOS device of the circuits and of the drawn core's merged extraction lies within the range that the kit's model files state: L from 0.13 to 10 um and a finger width from 0.15 to 10 um for the thin-oxide devices (sg13_lv), L from 0.45 um (NMOS) or 0.40 um (PMOS) to 10 um and a finger width from 0.30 to 10 um for the thick-oxide ones (sg13_hv). A longer device is a series stack of such devices. ``make rules`` checks this on ``circuits/*.spice`` and on the merged extraction and refuses any device outside its range.

.. figure:: layout.png

   Drawn core, from ``make layout-plot`` on the GDS of ``layout/ingamp_core.py``.

Plots
-----

``make datasheet-plots`` redraws every plot below from the sign-off in ``build/signoff/ingamp``, and ``make plots`` draws them from its own ``signoff sim`` runs at tt instead. The plots in ``doc/`` are still those of the clean-clone sign-off of revision aa7d57f (the compact core, before the channel was brought within the models' range), because gnuplot is not on the machine that made the results table, so they show the earlier figures; the drawn core's picture is from ``make layout-plot`` on the current GDS. Each plot names its run and netlist in its title.

.. figure:: ac_response.png

   Differential gain at every trim code in both modes at tt, offset code 0, from the ``ac_codes`` bench of the sign-off (extracted core with schematic bias and DACs).

.. figure:: noise_emg.png

   EMG input-referred noise density at code 8 and tt, from the ``noise_emg`` bench of the sign-off (extracted core with schematic bias and DACs). The 10 kOhm electrode resistors are noiseless in this bench, so the figure is the amplifier's own.

.. figure:: thd_emg.png

   EMG output harmonics for a 1 mV peak input at 101.3 Hz, code 8 and tt, from ngspice's ``fourier`` table in the ``thd_emg`` run of the sign-off (extracted core with schematic bias and DACs). The harmonics are taken over the last of six periods, and the THD in the title is computed from harmonics 2 to 9.

.. figure:: band_edge_spread.png

   EMG band edge before trim (code 8, nominal part at each corner) and after trim with the code held, and the trimmed EOG band edge, over the corners and the 20 mismatch samples of the sign-off (extracted core with schematic bias and DACs).

.. figure:: model_yield.png

   Trimmed EMG band edge of 1000 model parts per corner (``make model-yield``), drawn from the spread before trim of the same sign-off.
