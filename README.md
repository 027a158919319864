# ingamp

ingamp is a trimmable biopotential front end for EMG and EOG electrodes on IHP SG13G2. It is one fully differential channel that runs from 1.2 V (1.14 to 1.26 V, 0 to 70 C) and draws about 3.4 uA at tt. The amplifier is an inverter-based current-mode instrumentation amplifier: each input drives an NMOS and a PMOS device whose drain currents fold through cascodes onto the outputs, and a common-drain output stage turns that current back into a voltage. The gain is the ratio of the input transconductance to the output conductance, 34 dB in EMG mode and about 51 dB in EOG mode, where seven of the eight output units per side are switched off. Switched MOS-varactor pairs on the outputs set the band edge to 2 kHz (EMG) or 20 Hz (EOG), and a 4-bit rhigh string DAC biases the varactors, so that production trim corrects the band edge from one measurement.

```
          ibias (PTAT)          trim[3:0]          mode
               |                    |                |
          +----v----+         +-----v-----+          |
          |  bias   |         |    dac    |          |
          +---------+         +--+-----+--+          |
    tails, folds, cascodes         |vctrl|vref       |
        +--------------------------v-----v-----------v----------------+
 inp -->| inverter pairs --> folded cascodes --+--> outp, outn         |--> outp
 inn -->|   (23 uS per side)                   |    output units 8/1   |--> outn
        |                                      |    varactors CH, CL   |
        |          fold sinks <-- cmfb <-- pseudo-R sense             |
        +------------------------ ingamp_core ------------------------+
```

## Results

Every figure below is from the schematic (with the kit's wire-load capacitors), from `signoff run signoff/ingamp.toml` on this revision. Mismatch rows use four fixed-seed samples (sixteen for CMRR). The core is not drawn yet, so no figure is from an extracted layout, and none is from the model, which does not exist yet.

| row | limit | result | where |
|---|---|---|---|
| supply current | at most 10 uA | 3.43 uA (EMG), 3.38 uA (EOG) | tt |
| supply current at the corners | reported | 2.98 to 4.03 uA | both modes, every corner |
| EMG gain | 34 +- 1.5 dB | 33.98 to 34.09 dB | tt, slow, fast |
| EMG band edge, trimmed | 2 kHz +- 15% | 1997 to 2019 Hz | tt, 4 samples |
| EMG band edge, untrimmed (code 8) | reported | 1961 to 2000 Hz | tt, slow, fast |
| EMG noise, 20 Hz to 2 kHz | at most 4 uVrms | 2.23 to 2.50 uVrms | tt, slow, fast |
| EMG THD, 1 mV peak | at most 1% | 0.24 to 0.37% | tt, 4 samples |
| EOG band edge, trimmed | 20 Hz +- 25% | 19.1 to 22.6 Hz | tt, 4 samples |
| EOG gain at 1 Hz | reported | 49.8 to 51.6 dB | tt, slow, fast |
| CMFB phase margin | at least 55 deg | 61.4 to 88.8 deg | both modes, every corner |
| start-up common-mode error at 20 ms | at most 30 mV | 1.0 to 15.1 mV | both modes, every corner |
| whole-channel EMG gain (transient) | 34 +- 1.5 dB | 33.97 to 34.07 dB | tt, slow, fast |
| PSRR at 50 Hz (stretch) | at least 60 dB | 185 to 199 dB | tt, slow, fast, no mismatch |
| CMRR at 50 Hz (stretch) | at least 80 dB | 90.9 to 130.6 dB | tt, 16 samples |
| CMRR at 50 Hz without mismatch | reported | 185 to 237 dB | tt, slow, fast |
| EMG gain, inputs 0.1 mV apart | 34 +- 1.5 dB | 33.97 to 34.09 dB | tt, slow, fast |
| EMG THD, inputs 0.1 mV apart | at most 1% | 0.13 to 0.50% | tt, slow, fast |
| EOG gain, inputs 0.1 mV apart | reported | 49.1 to 50.6 dB | tt, slow, fast |

The mismatch rows are run at tt only by the sign-off. `signoff sim signoff/ingamp.toml BENCH --corner slow` (or fast) runs the same four samples at the other corners. There the trimmed EOG band edge is 18.6 to 23.8 Hz (slow) and 21.3 to 24.1 Hz (fast), and the EMG THD 0.10 to 0.16% (slow) and 0.39 to 0.55% (fast). The EOG band edge is the tightest row: the worst sample has 0.14 mV of input offset and reaches 24.1 Hz of the 25 Hz allowed, because that offset current unbalances the single live output unit of each side. The PSRR figure and the CMRR figure without mismatch come from a perfectly symmetric schematic and say little on their own.

The model, the configuration logic with its flow, the drawn core and the planted faults are not built yet. `signoff/pending` lists each of them with its reason, and `make test` prints that list.

![Passband in both modes](doc/ac_response.png)

![EMG input-referred noise](doc/noise_emg.png)

![Whole channel from power-up](doc/top_transient.png)

The plots are drawn by `make plots` (doc/plots.tcl) from `signoff sim` runs of the ac_emg, ac_eog, noise_emg and top benches on the schematic.

## Ports

The top subcircuit is `ingamp` in `circuits/ingamp.spice`, with the ports in this order: inp inn outp outn ibias mode trim3 trim2 trim1 trim0 vdd vss.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.14 to 1.26 V |
| inp, inn | analog in | electrode inputs, common mode vdd/2 within 50 mV, DC difference within 0.1 mV |
| outp, outn | analog out | differential output, common mode vdd/2, for 1 pF per pin and no DC load |
| ibias | analog in | PTAT reference current sunk into the block, 200 nA at 27 C |
| mode | digital in | 0 selects EMG (34 dB, 2 kHz), 1 selects EOG (about 51 dB, 20 Hz) |
| trim[3:0] | digital in | DAC code for the varactor bias, 8 is the untrimmed start |

The inputs are DC coupled, and the channel has no offset correction, so the electrodes' DC difference must stay within 0.1 mV. At 0.2 mV the EOG gain drops by 2.2 dB, and at 0.25 mV the EMG THD reaches 0.85% at the fast corner. Electrodes with a larger half-cell mismatch, which is usual for wet electrodes, must be AC coupled with their own bias to vdd/2 ahead of ingamp.

## Blocks

| file | block |
|---|---|
| `circuits/ingamp.spice` | top level: bias, DAC and core |
| `circuits/ingamp_core.spice` | the amplifier with its varactor bank, the part that will be drawn |
| `circuits/ingamp_input.spice` | inverter pairs, folding sources and sinks, cascodes |
| `circuits/ingamp_output.spice` | eight common-drain units per side, their sinks, the vg3 replica and the unit enables |
| `circuits/ingamp_cmfb.spice` | pseudo-resistor common-mode sense and the CMFB amplifier |
| `circuits/ingamp_varactor.spice` | CH and CL varactors behind PMOS switches, with parking switches |
| `circuits/ingamp_mode.spice` | break-before-make enables from the mode pin |
| `circuits/ingamp_bias.spice` | PTAT reference mirrors and cascode gate bias |
| `circuits/ingamp_dac.spice` | 16-segment rhigh string, 4-level transmission-gate tree, vref tap |

Each bench in `benches/` is a plain ngspice deck that `signoff` runs at every corner, except the trim bench (`benches/trim.tcl`), which runs the trim procedure between its simulations. The trim procedure is `trim/trim.tcl`. It reads one EMG band edge measured at code 8, 27 C and 1.2 V, and picks the code whose predicted band edge is nearest 2 kHz from `trim/fc_ratio_table.tcl`, which `make trim-table` generates at tt. The design notes are in `doc/design_notes.rst` and the review findings in `doc/design_review.rst`.

## Use

The project needs `signoff`, the sign-off command installed on the chip machines, together with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Tcl 8.6 with tcltest. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list, and the channel is not signed off.

| command | what it does |
|---|---|
| `make sim` | runs the whole-channel bench at tt and prints its results table |
| `make test` | what CI runs: the tcltest cases, `signoff run` on every configuration in `signoff/`, the bench run times and `signoff/pending` |
| `make trim-table` | regenerates the trim table at tt |
| `make plots` | redraws the datasheet plots (needs gnuplot) |
