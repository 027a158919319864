# ingamp

ingamp is a trimmable biopotential front end for EMG and EOG electrodes on IHP SG13G2. It is one fully differential channel that runs from 1.2 V (1.14 to 1.26 V, 0 to 70 C) and draws about 3.6 uA at tt. The amplifier is an inverter-based current-mode instrumentation amplifier: each input drives an NMOS and a PMOS device whose drain currents fold through cascodes onto the outputs, and a common-drain output stage turns that current back into a voltage. The gain is the ratio of the input transconductance to the output conductance, 34 dB in EMG mode and about 51 dB in EOG mode, where each side's EMG unit (seven units' width joined behind one series switch) is switched off and the whole bias runs at 4/7 of its EMG current, so that the one live unit carries about 2 nA and the EOG node needs only about 270 pF per side. Switched pairs of MOS varactors, each with a MIM capacitor stacked over it, set the band edge to 2 kHz (EMG) or 20 Hz (EOG), and a 4-bit rhigh string DAC biases the varactors, so that production trim corrects the band edge from one measurement. A 5-bit current DAC into the folding nodes cancels the channel's own input offset, which would otherwise unbalance the single live output unit of each side in EOG mode. Both codes are picked at one test insertion. The configuration logic `ingamp_ctrl` loads the mode and both codes from a four-wire serial port, and the real-number model `ingamp_model` stands in for the channel in the chip's own simulations. The datasheet for integrators is `doc/datasheet.rst`.

```
      ibias (PTAT)  mode      trim[3:0]      offset[4:0]        mode
            |         |           |               |               |
          +-v---------v-+   +-----v-----+   +-----v-----+         |
          |    bias     |   |    dac    |   |  offset   |         |
          | x1 in EMG,  |   +--+-----+--+   +--+-----+--+         |
          | x4/7 in EOG |      |vctrl|vref     |fold_p|fold_n     |
          +-------------+      |     |         |      |           |
    tails, folds, cascodes     |     |         |      |           |
        +----------------------v-----v---------v------v-----------v----+
 inp -->| inverter pairs --> folded cascodes --+--> outp, outn         |--> outp
 inn -->|   (23 uS per side in EMG)            |    live + EMG units   |--> outn
        |                                      |    varactors + MIM    |
        |          fold sinks <-- cmfb <-- pseudo-R sense              |
        +------------------------ ingamp_core (drawn) -----------------+
```

## Results

The figures below come from one `make test` run (`make sim` and `signoff run` on both configurations), made by `.ci/run` on a clean clone of revision 50e3888 on 2026-12-26, which took 18.6 minutes on 8 cores. Its results table equals, at every printed digit, that of the clean-clone run of f434c1c (25.9 minutes), whose values in turn equal those of the clean-clone run of e65ff08 that the design notes cite, with the `ac_codes` rows added. The drawn core is simulated from its extracted netlist (Magic, wiring capacitance, the fingers of each schematic instance merged), with the bias, trim DAC and offset DAC as schematics with the kit's wire loads around it. Every MOS device of the circuits and of the merged extraction lies within its model's range (`make rules`). Mismatch rows use 20 fixed-seed samples (both trimmed band edges, at the corner's supply and at 1.14 and 1.26 V) or 16 (THD, PSRR, CMRR) at each of tt, slow and fast. Every trimmed part was trimmed as in production, offset code first, at 27 C and 1.2 V on its own process and sample, and then measured with both codes held at the corner's temperature and at each supply. `doc/datasheet_results.rst` has every row of that run with its minimum, typical and maximum.

| row | limit | result | corners and samples | source |
|---|---|---|---|---|
| supply current | at most 10 uA | 2.36 uA (EOG), 3.58 uA (EMG) | tt | extracted core |
| supply current at the corners | reported | 2.00 to 4.34 uA | both modes, every corner | extracted core |
| EMG gain | 34 +- 1.5 dB | 33.72 to 33.96 dB | every corner | extracted core |
| EMG band edge, trimmed | 2 kHz +- 15% | 1857 to 2027 Hz | every corner, 20 samples | extracted core |
| EMG band edge, trimmed, at 1.14 and 1.26 V | 2 kHz +- 15% | 1857 to 2039 Hz | every corner, 20 samples | extracted core |
| EMG band edge, untrimmed (code 8) | reported | 1953 to 2231 Hz nominal, 1877 to 2321 Hz over the samples | every corner | extracted core |
| trimmed codes | reported | 0 to 15 of 0 to 15 | every corner, 20 samples | extracted core |
| EMG noise, 20 Hz to 2 kHz | at most 4 uVrms | 2.38 to 2.64 uVrms | every corner | extracted core |
| EMG THD, 1 mV peak | at most 1% | 0.05 to 0.67% | every corner, 16 samples, no offset trim | extracted core |
| EOG band edge, trimmed | 20 Hz +- 25% | 15.8 to 17.6 Hz | every corner, 20 samples | extracted core |
| EOG band edge, trimmed, at 1.14 and 1.26 V | 20 Hz +- 25% | 15.8 to 17.7 Hz | every corner, 20 samples | extracted core |
| EOG gain at 1 Hz | reported | 51.5 to 52.0 dB | every corner | extracted core |
| EOG noise, 0.5 to 20 Hz | reported | 0.88 to 0.92 uVrms | every corner | extracted core |
| CMFB phase margin | at least 55 deg (and 60, the project's own) | 74.9 to 113.2 deg | every code, both modes, every corner | schematic copy of the core |
| CMFB phase margin, loop opened in the extraction | reported | 73.0 to 98.9 deg | codes 0, 8 and 15, both modes, every corner | extracted core |
| follower-bias loop phase margin | at least 60 deg (the project's own) | 77.0 to 87.3 deg | code 8, both modes, every corner | schematic copy of the core |
| start-up common-mode error at 20 ms | at most 30 mV | 0.05 to 10.4 mV | both modes, every corner | extracted core |
| whole-channel EMG gain (transient, `ingamp_ctrl` co-simulated) | 34 +- 1.5 dB | 33.72 to 34.23 dB | every corner | extracted core |
| model against transistors, trimmed EMG band edge | at most 5% | 0.19 to 0.43% | every corner | model and extracted core |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | Icarus | logic |
| routed logic: setup slack, hold slack, route violations | at least 0 ns, at least 0 ns, 0 | 19.08 ns, 0.19 ns, 0 | slow and fast Liberty, 5% derate | logic |
| core alone, EMG gain | 34 +- 1.5 dB | 33.72 to 33.96 dB | every corner | extracted core (`ingamp_core.toml`) |
| core area | at most 0.36 mm2 (the project's own) | 0.474 mm2, pending | drawn | layout (`ingamp_core.toml`) |
| EMG gain, electrodes 0.1 mV apart | 34 +- 1.5 dB | 33.71 to 33.96 dB | every corner | extracted core |
| EMG THD, electrodes 0.1 mV apart | at most 1% | 0.07 to 0.40% | every corner | extracted core |
| EOG band edge, trimmed, electrodes 0.1 mV apart | 15 to 25 Hz | 18.7 to 22.0 Hz nominal; 16.9 to 24.0 Hz over 20 samples at 1.14, 1.2 and 1.26 V | every corner | extracted core |
| EOG band edge, 3-sigma part (0.23 mV) | 15 to 25 Hz | 16.2 to 17.2 Hz | every corner | extracted core |
| EMG THD, 3-sigma part | at most 1% | 0.06 to 0.32% | every corner | extracted core |
| EOG output offset before trim | reported | up to 45 mV over the samples | every corner, 20 samples | extracted core |
| held offset residue | reported | at most 1.51 DAC steps over the samples, 1.13 for the 3-sigma part | every corner | extracted core |
| EOG current through the open EMG unit, against the live unit | reported | -0.00065 nA against 2.29 nA at fast | both sides, every corner | schematic copy of the core |
| EOG THD, 0.1 mV peak at 5 Hz | reported | 0.34 to 0.67% | every corner | extracted core |
| input capacitance across the pins, each pin to ground | reported | 24.1 to 25.9 pF, 11.3 to 11.6 pF | every corner | extracted core |
| PSRR at 50 Hz (stretch) | at least 60 dB | 90.4 to 126.3 dB | every corner, 16 samples | extracted core |
| CMRR at 50 Hz (stretch) | at least 80 dB | 88.0 to 111.2 dB | every corner, 16 samples | extracted core |

`signoff run signoff/ingamp.toml` ends SIGNOFF PASS. `signoff run signoff/ingamp_core.toml` ends SIGNOFF OPEN with only the core's area pending: it has zero DRC errors, an LVS match of 226 devices and 15 ports, and the core's own gain row. All four planted faults are caught: the NMOS that pulls the PMOS reference drawn 1 um long instead of 10 um, a dropped zero (`emg_gain`), the NMOS reference drawn with half its fingers (`emg_gain`, and it moves the model's figures), a frame loaded on any count of ten or more bits (`logic_bench`), and a cascode wired to the wrong output in the layout script (LVS). `signoff/pending` holds the channel multiplexer and the three undrawn periphery blocks (later work) and the core's area (0.474 mm2 against 0.36 mm2, after three recorded attempts). The CMFB and follower-bias margins are measured on a schematic copy of the core, because their breaks sit inside the drawn block; the CMFB margin is also reported with its loop opened in a copy of the merged extraction. signoff labels the channel's rows "schematic" because the bias and DACs around the extracted core are schematics. In this run one of the 183 trim runs (a held EMG run at tt and 1.26 V, sample 18) found no operating point from the DAC string's first guess and was solved again from zero (design notes, "Operating points lost at 1.26 V and at 0 C"), and the runs at 1.14 and 1.26 V took the trim of their part's run at the corner's own supply.

In EOG mode the whole bias runs at 4/7 of its EMG current and the unit line at 10/13 of that again, so the live EOG unit carries 1.99 nA at tt and 1.68 to 2.29 nA over the corners (`margins`, schematic copy of the core), and the EOG node's conductance is 32.9 nS at tt (`ac_eog`, extracted core). The joined EMG unit behind its open switch passes at most 0.00065 nA into an output, at fast. One step of the offset DAC follows the bias: 0.25 nA per side in EMG mode and 0.143 nA in EOG mode (design values, the latter measured on the schematic at tt), about 7% of the live unit at tt. The held residue stays at most 1.51 steps over the samples (fast, sample 2), about 9% of the live unit. A part with 0.23 mV of input offset (3 sigma) needs offset code 10 and holds up to 1.13 steps at fast, about 7% of the live unit, with its EOG band edge at 16.2 Hz.

The EOG band edge sits low in its window (18.1 Hz at code 8 at tt, `ac_eog`) because with the electrodes 0.1 mV apart it rises by up to 40% for some parts at slow, to 24.0 Hz at worst over the 20 samples and three supplies, while the lowest trimmed part holds 15.8 Hz at fast. The trimmed EMG band edge spans 1857 to 2039 Hz over every corner, sample and supply, and the trim uses the whole code range (0 to 15) at the extreme corners.

The model's trim yield (`make model-yield`, 1000 parts per corner drawn from a sign-off's spread before trim) is in `doc/model_yield.rst`; the run recorded there is still the one from the compact core's sign-off of revision aa7d57f and was not repeated on the model-range channel.

![Passband in both modes](doc/ac_response.png)

![EMG input-referred noise](doc/noise_emg.png)

![EMG output harmonics](doc/thd_emg.png)

![Band edge before and after trim](doc/band_edge_spread.png)

The plots are drawn by `make datasheet-plots` (`doc/plots.tcl`, with gnuplot) from the waveforms and values of the last `signoff run`, and each names its run in its title. The four above are still those of the clean-clone sign-off of revision aa7d57f (the compact core, before the channel was brought within the models' range): gnuplot is not on the machine that made the results table, so they have not been redrawn. The datasheet has every plot with its caption.

## Layout

![Drawn core](doc/layout.png)

`layout/ingamp_core.py` places the kit's PCells one at a time and wires them with straight metal, and `make layout` writes `build/gds/ingamp_core.gds`. It reads the bank's finger counts and MIM sizes from the `.param` lines of `circuits/ingamp_varactor.spice`, so a retune of the bank redraws with no edit, and it stops with no GDS if one is missing or garbled. The core is 1296.8 by 365.4 um (0.474 mm2, from `make layout`), with the bank retuned on the extraction of the model-range core to 79 CH and 945 CL fingers a side. The bank is 18 abutted rows of pmosHV fingers, in pairs about a shared ntap strip, with the two output sides alternating in 20-finger CL and 10-finger CH units and the gate and vss tracks on Metal2 over the gates. Equal MIM tiles (TopMetal1 on the varactor's gate net, the Metal5 bottom plate on vctrl) cover the bank. Every MOS device lies within the kit's model range, so a long device is a series stack of elements at most 10 um long. A stack of single fingers is one PCell with a gate per element, and any other stack is drawn as one device per element, joined by its inner nets. The input pairs are common-centroid quads with shorted dummies, with each stack element split between the two rows and the sides swapped in the second. The folding sources, sinks and output units alternate side by side, each element beside the same element of the other side. The core is above the 0.36 mm2 aimed at, which is on `signoff/pending` with its attempts in the design notes: the bank needs about 0.26 mm2, because the trim code's range allows a MIM of only about a third of each node and the kit's deck caps the MIM of one GDS at 174800 um2, and the amplifier rows and trunks take 0.21 mm2 for 0.044 mm2 of gate.

`make merge` extracts the core with Magic through signoff and merges the fingers of each schematic instance back into one device with ng (`scripts/merge_fingers.tcl`), which brings 4243 MOS fingers down to 216 devices (214 instances and 2 dummies) and keeps every capacitor, the 30 MIM tiles of the bank and the eight other MIMs among them (154000 um2 of MIM). `make rules` measures LU.b and the wide-metal spacing rules on the GDS with our own script (`layout/rules.py`) and checks every MOS device of the circuits and of the merged extraction against the models' range (`scripts/model_range.tcl`), and finds no violation.

## Ports

The top subcircuit is `ingamp` in `circuits/ingamp.spice`, with the ports in this order: inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd vss.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.14 to 1.26 V |
| inp, inn | analog in | electrode inputs, common mode vdd/2 within 50 mV, DC difference within 0.1 mV |
| outp, outn | analog out | differential output, common mode vdd/2, for 1 pF per pin and no DC load |
| ibias | analog in | PTAT reference current sunk into the block, 200 nA at 27 C |
| mode | digital in | 0 selects EMG (34 dB, 2 kHz), 1 selects EOG (about 51 dB, 20 Hz) |
| trim[3:0] | digital in | DAC code for the varactor bias, 8 is the untrimmed start |
| offset[4:0] | digital in | offset correction, two's complement -16 to 15 in steps of 0.25 nA per side in EMG mode and 0.143 nA in EOG mode, 0 is no correction |

The inputs are DC coupled. After the offset trim, each mode tolerates 0.1 mV of DC difference between the electrodes, and the rows at that limit hold at every corner (EMG gain and THD, trimmed EOG band edge). The EOG band edge is the tightest of them: it reaches 23.7 Hz of the 25 Hz allowed at the fast corner. Electrodes with a larger half-cell mismatch, which is usual for wet electrodes, must be AC coupled with their own bias to vdd/2 ahead of ingamp.

## Configuration

`ingamp_ctrl` (`logic/ingamp_ctrl.sv`) drives mode, trim[3:0] and offset[4:0] from clk, rst_n, cs_n and sdi. A frame is ten bits, mode first, then trim3 to trim0 and offset4 to offset0. sdi is sampled on the rising edge of clk while cs_n is low, and clk may stop whenever cs_n is high. The rising edge of cs_n copies the frame to the outputs, with no further clk edge, only if exactly ten bits arrived, so a short or long frame changes nothing and no output glitches. rst_n low gives EMG, trim code 8 and offset code 0.

| bit | field | values |
|---|---|---|
| 1 (first) | mode | 0 EMG, 1 EOG |
| 2 to 5 | trim3 to trim0 | band-edge code 0 to 15 |
| 6 to 10 (last) | offset4 to offset0 | offset code -16 to 15, two's complement |

The `logic` bench runs a self-checking testbench around `ingamp_ctrl` and the model in Icarus (whole, short, long and back-to-back frames, clk stopped between frames, reset inside a frame) and the reset test, which counts every output that is unknown after reset. The `flow` bench takes `ingamp_ctrl` through the kit's stock OpenROAD flow (`flow/`) at 10 MHz with the slow and fast corners and a 5% derate, and times the routed block one corner at a time. The whole-channel bench `top` co-simulates `ingamp_ctrl` through ngspice's d_cosim (`make cosim` compiles it), so the mode and code reach the channel as serial frames through 1 kOhm with 5 ns edges, including a nine-bit frame that must change nothing.

## Model

`model/ingamp_model.sv` is a real-number SystemVerilog model for Icarus. For each mode it has a passband gain, a first-order band edge f = G / (2 pi C(code)) from the output node's whole conductance and capacitance at every trim code, an input noise of white and flicker parts from a seeded generator, and the offset code's step. Its parameters come from a plain file (`+ingamp_params=FILE`). The `model` bench writes that file at its own corner from the transistors (the AC admittance of the output node with its load at every code, the AC gain, `.noise` and two offset codes), trims a transistor channel as the trim bench does, runs the model at the trimmed code and compares its EMG band edge with the transistors' (row `model_agreement`). `model/ingamp_model_tt.params` is the tt file that `make model-params` writes, and `make model-yield` trims 1000 model parts per corner, drawn from the spread before trim, and records their band edges and yield in `doc/model_yield.rst`.

## Blocks

| file | block |
|---|---|
| `circuits/ingamp.spice` | top level: bias, DACs, core and the varactor well's junction estimate |
| `circuits/ingamp_core.spice` | the amplifier with its varactor bank, the drawn part |
| `circuits/ingamp_input.spice` | inverter pairs, folding sources and sinks, cascodes |
| `circuits/ingamp_output.spice` | per side a live common-drain unit and an EMG unit of seven times its width behind a series switch, their thick-oxide sinks, the follower-bias replica loop on the sensed common mode, the unit enables and the unit line's extra EOG fingers |
| `circuits/ingamp_cmfb.spice` | pseudo-resistor common-mode sense and the CMFB amplifier |
| `circuits/ingamp_varactor.spice` | CH and CL varactors, each with a MIM beside it, behind PMOS switches, with parking switches |
| `circuits/ingamp_mode.spice` | break-before-make enables from the mode pin |
| `circuits/ingamp_bias.spice` | PTAT reference mirrors and cascode gate bias, with three reference fingers switched in for EOG mode |
| `circuits/ingamp_dac.spice` | 16-segment rhigh string, 4-level transmission-gate tree, vref tap |
| `circuits/ingamp_offset.spice` | offset DAC: thick-oxide unit cells steered between the PMOS folding nodes |

Each bench in `benches/` is a plain ngspice deck that `signoff` runs at every corner, except the trim benches (`benches/trim.tcl`), which run the trim procedure between their simulations. The trim procedure is `trim/trim.tcl`. With the inputs shorted through their source resistors, in EOG mode, it bisects the offset code on the sign of the output offset, from the ends of the range inwards, and keeps the best of the final pair and their neighbours (eight or nine DC readings, which the bench solves one at a time in one ngspice kept open in pipe mode, as a tester would measure a part) and rejects a part whose offset keeps one sign over the whole range. It then reads one EMG band edge measured at code 8 with that offset code applied, and picks the code whose predicted band edge is nearest 2 kHz from `trim/fc_ratio_table.tcl`, which `make trim-table` generates at tt on the extracted core. A part whose predicted band edge after trim lies outside 1802 to 2162 Hz (the specification's window less a 6% drift budget for the held code) is rejected, never clamped to an end code. Every trim runs at 27 C and 1.2 V, once per part and sign-off: the runs that hold a part's codes at the supply ends take the record of its trim, keyed on everything that the trim reads (`benches/lib/trim_record.tcl`). The design notes are in `doc/design_notes.rst` and the review findings in `doc/design_review.rst`.

## Use

The project needs `signoff`, the sign-off command installed on the chip machines, together with ngspice 45 with its Icarus co-simulation library (ivlng), Icarus Verilog, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and Tcl 8.6 with tcltest. The plots need gnuplot. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off; `SIGNOFF OPEN` means that every failing item is on the pending list, and the channel is not signed off.

| command | what it does |
|---|---|
| `make sim` | runs the whole-channel bench at tt and prints its results table |
| `make test` | what CI runs: the drawn core and its merged extraction; then side by side `make sim` and `signoff run` on every configuration in `signoff/`, each printed whole when it ends; then the bench run times, the own rule check, `signoff/pending` and the tcltest cases |
| `make layout`, `make merge`, `make rules` | the core's GDS, its merged extraction, and our own LU.b and wide-metal check |
| `make trim-table` | regenerates the trim table at tt on the extracted core |
| `make crossings` | each block's shortest bench once at the crossings of the corners' ranges (outside CI, results in `doc/design_notes.rst`) |
| `make layout-plot` | redraws `doc/layout.png` |
| `make cosim` | compiles `ingamp_ctrl` for the whole-channel bench's d_cosim |
| `make logic-bench`, `make logic-flow` | the logic's testbenches and its OpenROAD flow alone |
| `make model-params` | regenerates `model/ingamp_model_tt.params` from the model bench at tt |
| `make model-yield` | trims 1000 model parts per corner and writes `doc/model_yield.rst` (outside CI) |
| `make plots` | redraws the plots from its own `signoff sim` runs at tt, one at a time (needs gnuplot) |
| `make datasheet` | regenerates the datasheet's results table and plots from the last `make test` (needs gnuplot) |
