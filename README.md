# Begonia-Ramp

Begonia-Ramp is a trimmed ramp generator hard macro on SKY130 for the column-parallel single-slope ADCs of a CMOS image sensor. It drives one ramp from 0.3 V to 1.2 V in a 5.0 us window into every column comparator at once (10 pF in all), linear to half an LSB of 10 bits. Its slope is trimmed in place: a StrongARM comparator checks the ramp against `vref` at the end of the window, and a successive-approximation search sets a 7-bit current trim code, one ramp a bit. The code is left on pins for the chip's fuses.

The ramp is a constant current into a capacitor. A bench reference current (2.0 uA) enters a 7-bit binary-weighted NMOS current DAC, whose output feeds a 4:1 wide-swing cascode PMOS mirror. The mirror charges an 8.5 pF array of `cap_mim_m3_1` units plus the columns. The trim law is I(code) = 1.80 uA × (0.76 + 0.48·code/128), so one step is 0.375 % of the current and 3.4 mV at the end of the window.

Two modes serve the image sensor. The analog gain (`gain[1:0]`: ×1, ×2, ×4) is the ramp's slope: the mirror's output is four equal segments, and at ×2 and ×4 two or three of them are steered into a dump to VSS by their cascode gates, so the code trimmed at ×1 serves every gain. A CDS pair (`cds_go`) runs a short reset-phase ramp of 8 clocks and then the full ramp, and the logic's `window` output marks every counting window.

```
 iref ──► trim_dac ──► ramp_mirror ──┬──────────────────── ramp ──► 2 kOhm ──► 1.5 pF (columns)
            ▲ code[6:0]   4:1 (VDD)  ├── ramp_cap 8.5 pF ── VSS
            │                        ├── reset_switch ◄── vstart, rst
            │                        └── comparator: sense gate ► StrongARM ◄ vref (decoupled)
            │                                     ▲ sense, strobe           └──► cmp
            └──────────── trim_search (SystemVerilog, clk 10 MHz) ◄────────────────┘
```

## Blocks

| Block | File | Function |
|---|---|---|
| `trim_dac` | `ip/trim_dac.spice` | Reference diode, fixed leg and 7 binary-weighted sinks, all built from one l=60 unit, steered between two nodes held by cascodes: one to the mirror, one to VDD. The cascodes' gates sit 0.29 V above the sinks' gate line (`nbias`, brought out for the mirror's cascode bias) across a poly resistor in the `iref` path |
| `ramp_mirror` | `ip/ramp_mirror.spice` | 4:1 wide-swing cascode mirror of low-Vt PMOS built from 20 equal segments (16 in, 4 out), each two l=12 devices in series with its own standard-Vt cascode, three output segments steered by their cascode gates for the gain, and a cascode bias leg fed from the reference diode |
| `ramp_cap` | `ip/ramp_cap.spice` | 36 identical `cap_mim_m3_1` units of 10.72 um, 8.51 pF at `tt` by the kit's area and edge terms |
| `reset_switch` | `ip/reset_switch.spice` | NMOS switch from the ramp to `vstart` |
| `comparator` | `ip/comparator.spice` | Sense transmission gate with a matched copy on the `vref` side, NMOS-input StrongARM latch, NAND set-reset latch, and 36 units of the array's MIM unit behind a 1 kOhm series resistor on `vref`, to match the array and the columns during the decision |
| `begonia_ramp` | `ip/begonia_ramp.spice` | Top level: `ramp_core` (the current path, array, reset switch, their buffers and the gain decode of kit cells) and the comparator. Every logic line passes through a `sky130_fd_sc_hd__buf_2` on VDD. Wire loads between blocks are estimates |
| `trim_search` | `rtl/trim_search.sv` | 56-clock ramp sequencer, 7-step search, two-ramp check of a fused code, power-up wait, gain and CDS pairs, cosimulated in ngspice through d_cosim and Icarus, placed and routed by the kit's stock OpenROAD flow |
| `ramp_source` | `model/ramp_source.va` | Verilog-A model of the current path and the ramp node, built with OpenVAF, its parameters taken at each corner from block simulations of the extracted core by the `model` bench |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `VDD`, `VSS` | supply | 1.71 to 1.89 V | Analog blocks and interface buffers |
| `iref` | input | 2.0 uA into the pin, at 1.08 to 1.17 V | Reference current |
| `vstart` | input | 0.3 V | Start level, through the reset switch |
| `vref` | input | 1.2 V | Comparator reference, decoupled inside the macro |
| `ramp` | output | 0.3 to 1.2 V | Ramp to the columns |
| `rst` | input | logic | High holds the ramp at `vstart` |
| `sense` | input | logic | High connects the ramp to the comparator |
| `strobe` | input | logic | Rising edge makes the decision |
| `code[6:0]` | input | logic | Trim code |
| `gain[1:0]` | input | logic | Analog gain: 0 is ×1, 1 is ×2, 2 and 3 are ×4 |
| `cmp` | output | logic | High when the ramp was above `vref` at the last strobe |

| Logic port | Direction | Function |
|---|---|---|
| `clk` | input | 10 MHz |
| `rst_n` | input | Asynchronous reset, low. The ramp is held in reset |
| `trim` | input | Rising edge starts a search, accepted only when idle and after the power-up wait |
| `ramp_go` | input | Rising edge starts one ramp with the present code, accepted only when idle and after the power-up wait |
| `check` | input | Rising edge starts the two-ramp check of the present code, accepted only when idle and after the power-up wait |
| `cmp` | input | Comparator decision |
| `fuse_code[6:0]`, `fuse_valid` | input | When `fuse_valid` is high at reset release the code is `fuse_code`, otherwise 64 |
| `ramp_rst`, `sense`, `strobe`, `code[6:0]` | output | To the macro, and `code` to the pins for the fuses |
| `done`, `range_error` | output | Search or check finished, held until the next accepted `trim` or `check` or a reset (an imaging ramp leaves both as they are). `range_error` is high when the search ended at code 0 or 127 |
| `check_pass` | output | Rises with `done` when the checked code passed |
| `gain_select[1:0]`, `gain[1:0]` | input, output | Gain request, and the gain to the macro: it follows `gain_select` while idle, is ×1 through a search or check, and is frozen from an accepted `ramp_go` or `cds_go` to the end of that ramp or pair |
| `cds_go`, `window` | input, output | Rising edge starts a CDS pair, accepted only when idle and after the power-up wait; `window` is high during the counting window of every imaging ramp and of both ramps of a pair |

A ramp cycle is 56 clocks: `ramp_rst` high for 5 clocks, then a 50-clock window. On the ramps of a search, `sense` rises 2 clocks before the window ends and `strobe` at its end. One clock later both fall, the decision is sampled and `ramp_rst` rises, so the ramp is never reset while the latch decides. Imaging ramps (`ramp_go`) leave `sense` and `strobe` low, because the closing sense gate would bend the top 40 codes of every column by more than 1 mV. The code changes only while the ramp is held in reset, and a search takes 7 ramps. A CDS pair (`cds_go`) runs a 5-clock reset, an 8-clock reset-phase ramp, a second 5-clock reset and the 50-clock ramp, with `sense` and `strobe` low, and both ramps share the start level, the slope and the gain. The gain changes only while the ramp is held in reset, and a change takes about 2 us to settle in the mirror, so `gain_select` must be set 2 us before the request.

After reset release the logic drops every request for 512 clocks (51.2 us), because the `iref` gate line settles slowly after power-up. The DAC's bit-0 sink is 24 devices of l=20 in series, and its channel charge holds the line back for tens of microseconds. A `check` runs two search ramps at codes c − 1 and c + 2 around the present code c and then restores c. A correct code reads `cmp` low at c − 1 and high at c + 2, so each decision stands one step from the crossing, and `check_pass` rises with `done`. A fuse error of two codes or more fails, and so do codes 0, 126 and 127. The check takes 2 ramps (11.2 us) and is the production test of a fused code, since a tester cannot read one instant of the 10 pF internal ramp. The datasheet gives the tester procedure.

## Layout

The current path, the array and the comparator are drawn: `trim_dac`, `ramp_mirror`, `reset_switch`, `ramp_cap` and `comparator`, each by one Magic Tcl script under `layout/` that places the kit's device generators in loops and joins them with straight metal. The scripts share one small file of drawing helpers (`layout/draw.tcl`: a box on a layer, a wire by its centre line, a via, a tap strip, a pin, a net label). `make layout` writes their GDS under `build/layout/`. The top level stays schematic and keeps its estimated wire loads for the nets between blocks, which no extraction carries yet: the current path, the ramp trunk, and the hops from the interface buffers and the `vref` pin to the comparator's pins. The comparator's extraction adds its own lines inside the block (`signoff extract signoff/comparator.toml comparator` at dcf7313: 5.3 fF on `ramp`, 1.0 fF on `vref` and 104 fF on the decoupling behind its series resistor, 7.4 fF on `sense`, 8.7 fF on `strobe` and 3.6 fF on `cmp`).

Each drawn block has its own configuration of kind `analog` (`signoff/BLOCK.toml`) with DRC, LVS, C extraction, the three corners and rows on a bench that holds the block alone, loaded with its real next stage. The whole-macro configuration simulates the five extracted netlists. The block rows and their figures are in the datasheet.

| Block | Floorplan | Size | Extracted devices (dummies) |
|---|---|---|---|
| `trim_dac` | 2 × 32 slots of three series l=20 devices in common centroid (63 live, the one dummy slot in the middle), dummy rows above and below, a tall dummy at each row end, three p-tap rows across the array and a p-tap ring. Gate lines run down the middle of each column, drains into the channel between them. The level-shift resistor and the two cascodes sit at the left, the switch row below the right column, outside the ring | 143.22 × 106.13 um | 241 (17) |
| `ramp_mirror` | One common-centroid row D + 20 + D of segments (two series devices each, the cascode above), output segments at columns 5, 10, 11 and 16, dump cascodes beside the switched ones, gate switches and bias leg at the right end, n-tap ring and a tap row, NMOS in their own p-tap ring, `out` shielded by VSS on both sides and over a VSS plate | 352.20 × 36.37 um | 83 (6) |
| `reset_switch` | One minimum-length device in a p-tap ring | 2.11 × 2.89 um | 1 (0) |
| `ramp_cap` | 6 × 6 live units in a ring of 28 dummy units, top plates on `met4` strips, bottom plates on `met3` | 109.04 × 108.56 um | 64 (28) |
| `comparator` | 8 × 5 MIM units (36 on `vref`, the four reservoirs in the middle of the top row) under one strip of devices: the input pair as a 2 × 2 common-centroid quad of halves with dummies, latch, precharge and sense-gate pairs mirrored about the centre with crossing lines that swap tracks, sense gates in an n-well on the inner `vref`, the series resistor at the left edge, p-tap and n-tap rings | 109.04 × 87.40 um | 84 (4) |

Every drawn width is a whole number of 10 nm and the schematics carry the drawn widths.

The DAC is folded from the earlier 538.35 × 37.53 um strip into 143.22 × 106.13 um (aspect 1.35). Its layout script prints each group's centroid offset from the array centre, in slots (one column of about 67 um, one row of 2.4 um). Every group is point-symmetric about the centre except the three with an odd slot count, whose leftover slot takes one of the four middle places:

| Group | Slots | Across, in columns | Up, in rows |
|---|---|---|---|
| Reference diode | 9 | −0.056 | +0.056 |
| Fixed leg | 25 | +0.020 | −0.020 |
| Bit 6, 5, 4 | 8, 4, 2 | 0 | 0 |
| Bit 3 | 1 | −0.500 | −0.500 |
| Bits 2, 1, 0 (series) | 2, 4, 8 | 0 | 0 |

The sinks now drain into nodes held near 0.5 V by cascodes, so no net in the array follows VDD, and the VSS ring lies between the array, the level-shift resistor and the gate lines on one side and the switch row, the code lines and the inverters on the other. Summed over the extracted coupling capacitances (`signoff extract signoff/trim_dac.toml trim_dac`), the VDD-following nets couple 0.43 fF onto the gate line `nbias`, the `iref` net and the resistor's nodes, all of it inside the two cascodes, against 84.65 fF onto the old `iref` gate line from the old drawing's sink and fixed-leg nodes, which followed VDD then (both read in the work for commit d59ea4d).

Magic's extraction with the kit's technology counts `met4` over a MIM capacitor as coupling to its `met3` bottom plate, which the device model already holds, so part of the array's wiring share in the datasheet is that effect. The array drawn with the generator's full contact strips read 6.3 %, so each top plate is contacted in its middle and reached by a short leaf of `met4`.

![The five drawn blocks, side by side](doc/core_layout.png)

The picture places the five blocks side by side for viewing (the DAC, the mirror, the reset switch, the array and the comparator). It is made by `make plots` with `doc/layout_picture.py`.

## Results

The clean-clone CI run (`.ci/run`) at commit 71fda2c on 2026-12-21, with `shared/` beside the clone so that it also compared the locked rows, ended SIGNOFF PASS on the five block configurations and SIGNOFF OPEN on the whole macro, because one row of the project, the slope at ×4, is not met (1.72 % at `ss_cold` against 1.5 %) and stands in `signoff/pending`. Every row of the specification and every other row of the project's own is met at every corner, and every planted fault is caught. The datasheet (`doc/datasheet.rst`, Electrical characteristics and Analog gain) holds the table of every row with its worst figure, corner and source, the block rows and the gain table from that run.

Every transistor figure comes from the extracted netlists of the drawn blocks (`trim_dac`, `ramp_mirror`, `reset_switch`, `ramp_cap`, `comparator`) with the schematics of the interface buffers, the gain decode and the top level, whose nets between blocks carry estimated wire loads. signoff labels these rows "met on the schematic", because the buffers and the top level are still schematics. The model rows compare the Verilog-A model with the extracted blocks at each corner, the `logic` rows run the search, the check and the modes around the model and the Icarus reset test, the `flow` rows are the stock OpenROAD flow's own figures, and the `cosim` rows simulate the logic against a bench ramp and comparator, with no transistor. The noise figures are estimates from `.noise`.

In short, at the worst corner: the trimmed end error is 2.99 mV over 10 mismatch samples a corner (limit 18 mV), the search settles in 7 ramps, the ramp INL from 0.35 to 1.15 V is 0.079 mV (0.44 mV), the deviation under the specification's supply ripple is 0.141 mV (0.5 mV), the noise estimate is 118 uV (300 uV), the power at `tt` is 25.2 uW (60 uW), and the model agrees with the transistors on the end voltage within 1.85 mV (2.7 mV). The drawn comparator's threshold stays within 5.27 mV of zero at its mean plus and minus 3 sigma over 30 samples a corner (6 mV), its kick is 0.283 mV (0.5 mV) and its decision 2.22 ns (20 ns). A search started as soon as the power-up wait ends reaches the code of a settled search at every corner, and its first ramp ends within 0.86 mV of a settled one (1.7 mV).

For the modes: the slope at ×2 lies within 1.01 % of half the ×1 slope at the mean plus and minus 3 sigma of 30 samples (1.5 %), while the slope at ×4 reads 1.72 % against a quarter of it, which is not met. The INL is 0.015 mV at ×2 (0.22 mV) and 0.0035 mV at ×4 (0.11 mV), the noise at ×4 is 49 uV (110 uV), the ripple deviation at ×4 is 0.104 mV (0.125 mV), and the two ramps of a CDS pair agree within 0.001 mV in start level and 0.0008 % in slope (0.05 mV, 0.05 %). The code-127 current falls at most 0.039 % from a 0.7 V to a 1.25 V ramp at the three corners, and at most 0.144 % at the worst skewed crossing, `fs_hot_low`, where the mirror before the segmented one lost 0.52 % (0.2 %), by the crossing runs of the `current` bench at d59ea4d (`doc/crossings.rst`).

The supply ripple is measured in steady state, with the square wave started from its mean, so the clean and rippled runs differ by the ripple alone. The earlier figure of 0.29 mV came mostly from the bench: its square wave started at its low level, which stepped the mean supply by 25 mV just before release, and the slow settling of the `iref` gate line (about 20 pF charged by 2 uA) turned that step into a drift through the window. A real supply step, such as the column counters starting a conversion, moves the ramp the same way, and it also changes the current for good. The DAC is therefore folded and its sink drains held by cascodes, so that no node near the gate line follows VDD, and two rows of the project hold the result at every corner: the ramp current's static sensitivity to VDD with an ideal reference is at most 0.127 %/V (`ff_hot`) (0.3 %/V), and a 50 mV VDD step with 1 ns edges at release, down or up, moves the trimmed ramp at most 0.412 mV (`ss_cold`) from the clean run between 0.35 and 1.15 V (0.5 mV). Before this change the same benches read 1.06 to 1.21 %/V and 1.33 to 1.73 mV (`signoff sim` at the three corners on the design of commit eeaec9a, extracted blocks). The bench's 100 MOhm reference adds about 0.5 %/V of its own, and the step row keeps it.

The `drift` bench holds the bench reference current constant over temperature, so its figure is the drift of the mirror, the DAC ratios and the capacitors alone. With the reference current removed (`iiref` set to 0 in a copy of the `macro` deck, one `signoff sim` at `tt` on schematics in an earlier run) the search ended at code 127 with `range_error` high, as it must.

## Model and production trim

The Verilog-A model (`model/ramp_source.va`) is the current path as equations: one weight for each code bit, the share of the current left at ×2 and ×4 (the segments on, fitted from the DC current path at each gain), the output conductance, a saturation knee, a static supply term and a supply coupling term, with the ramp node's capacitance, the start level with its release step and the comparator threshold beside them. The `model` bench takes every parameter at each corner from block simulations of the extracted core (the DC current path, an `.ac` against VDD, an `.ac` of the ramp node, one release of the reset switch), never from the ramps that it is judged on, and then compares separate imaging ramps of the model and the transistors at codes 8, 32, 64, 96, 120 and the trimmed code (`model_match`). It also holds the INL of the difference between the two ramps (`model_inl_match`) and their deviations under the specification's ripple (`model_ripple_match`). The planted fault `fit_takes_dac_current` makes the fit take the DAC's output current for the ramp current and must fail `model_match`, and `mirror_bias_on_supply` must fail `model_inl`. The fit, its known limits and the long records on the model (the sweep of all 128 codes over temperature and the code density of one 10-bit column) are in `doc/model_records.rst`.

The `logic` bench runs the search in d_cosim around the model over 30 cases with known answers: five trim settings from the bottom to the top of the range, both ends out of range, requests held high, a reset in the middle of a search with a request inside the wait that follows, a fuse load at reset, an imaging ramp after a search, requests inside the power-up wait, the check of a trimmed code, of codes one and two away and of codes 0, 126 and 127, a check raised during a search, requests during a check, the whole tester sequence, and for the modes a CDS pair with `gain_select` moved inside it, `cds_go` during a search, a reset inside a pair, a search and a check requested at ×4 (both run at ×1 and find the ×1 code), `window` against every release and end, and imaging ramps at ×2 and ×4 whose ends fall by the model's gain shares. Every case checks the window length, the sense and strobe timing, that `ramp_rst` never rises while `strobe` is high, that the gain never changes while the ramp is released, 7 ramps a search and 2 a check. It then runs the Icarus reset test (`tests/logic/reset_tb.sv`), which counts unknown output bits. The `flow` bench runs the kit's stock OpenROAD flow on `trim_search` and prints the worst slack of its slow and fast corners and the violations of the routed block. The `powerup` bench starts the whole macro with its logic from VDD and `iref` at zero, raises `trim` 3 and 262 clocks after reset release (both inside the wait, where a 256-clock wait would have taken the second) and again once the wait is over, and compares that search with a second one 40 us later (rows `powerup_code` and `powerup_first_ramp`). The datasheet (`doc/datasheet.rst`) gives the tester procedure and the slope spread before and after trim.

## Use

`make` builds the logic image for d_cosim, the model and the layout, and runs the `macro` bench at `tt`, printing its figures. `make check` is the test command of CI: it builds everything, runs the logic testbench and the reset test in Icarus and the Tcl tests of the measurements, then `signoff run` whole on every configuration in `signoff/` (the whole macro and the five drawn blocks). CI runs `.ci/run`, which installs its packages, calls `make check`, prints the pending list, every verdict and its own run time, and fails if any configuration ends SIGNOFF FAIL or ERROR.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

| Target | Does |
|---|---|
| `make layout` | Draws the core into `build/layout/` |
| `make model` | Builds the Verilog-A model into `build/model/` |
| `make flow` | Runs the stock OpenROAD flow of the logic alone into `build/flow/` |
| `make sweep` | Fits the model at -20, 27 and 85 C and runs all 128 codes on it, outside CI (`doc/model_records.rst`) |
| `make column` | Code density of one 10-bit column on the model's and the transistors' imaging ramps, outside CI (`doc/model_records.rst`) |
| `make plots` | Runs `sweep`, `column` and the `linearity` and `noise` benches, and remakes the PNG files in `doc/` with gnuplot and KLayout |
| `make crossings` | Runs each block's shortest bench at the crossing corners, outside CI (`doc/crossings.rst`) |

Each run time below is the wall time of the `tt` run of that bench inside the clean-clone CI run at commit 71fda2c, read from its run folder, one ngspice on one core while up to eight ran at once. `trim_dac` and `ramp_cap` left no timed folder, and their times are one `signoff sim CONFIG BENCH --corner tt --samples 0 -j 1` at commit a32f17b.

| Configuration | Bench | Deck | Run time at `tt`, one core |
|---|---|---|---|
| `begonia_ramp` | `macro` | `benches/macro.sp` | 473 s |
| `begonia_ramp` | `powerup` | `benches/powerup.sp` | 894 s |
| `begonia_ramp` | `linearity` | `benches/linearity.sp` | 463 s |
| `begonia_ramp` | `supply` | `benches/supply.sp` | 1356 s |
| `begonia_ramp` | `noise` | `benches/noise.sp` | 19 s |
| `begonia_ramp` | `drift` | `benches/drift.sp` | 120 s |
| `begonia_ramp` | `current` | `benches/current.sp` | 20 s |
| `begonia_ramp` | `vdd_step` | `benches/vdd_step.sp` | 183 s |
| `begonia_ramp` | `sensitivity` | `benches/sensitivity.sp` | 43 s |
| `begonia_ramp` | `comparator` | `benches/comparator.sp` | 14 s |
| `begonia_ramp` | `cosim` | `benches/cosim.sp` | 3 s |
| `begonia_ramp` | `gain` | `benches/gain.sp` | 6 s |
| `begonia_ramp` | `cds` | `benches/cds.sp` | 45 s |
| `begonia_ramp` | `model` | `benches/model.tcl` (command) | 197 s |
| `begonia_ramp` | `logic` | `benches/logic.tcl` (command) | 184 s |
| `begonia_ramp` | `flow` | `flow/flow.tcl` (command, 2 cores) | 675 s |
| `comparator` | `comparator` | `benches/comparator.sp` | 14 s |
| `trim_dac` | `trim_dac` | `benches/trim_dac.sp` | 19 s (a32f17b) |
| `ramp_mirror` | `ramp_mirror` | `benches/ramp_mirror.sp` | 18 s |
| `reset_switch` | `reset_switch` | `benches/reset_switch.sp` | 1 s |
| `ramp_cap` | `ramp_cap` | `benches/ramp_cap.sp` | 3 s (a32f17b) |

A whole run of `begonia_ramp` makes 33 `macro` runs (10 mismatch samples at three corners, and the nominal corners), which `end_error`, `range_margin` and the nominal rows share, 93 `comparator` runs and 93 `gain` runs (30 samples at three corners, and the nominal corners). `macro` takes most of the time: its transient lasts 98 us, since every search waits out the logic's 51.2 us power-up wait, and the clock's edges set most of its time steps. Then come `supply`, whose clean and six rippled runs are now made at ×1 and at ×4, and `powerup`, whose transient lasts 133 us. The segmented mirror's extracted netlist (83 devices against 16) also lengthens every transient of the whole macro.

In the clean-clone CI run at commit 71fda2c the rows of `begonia_ramp` took 4114 s on 8 cores, its four planted faults 572 s, and the whole `.ci/run` 4982 s, nearly three times the 30 minutes that CI aims at. The two supply benches of the folded DAC (`vdd_step` and `sensitivity`) run beside the others, and the `current` bench lost its rippled transient. Running the logic's clock in the event domain cut one `macro` run to a third of its time steps, but Icarus then met time steps that ngspice took back and stopped with "time reversal" in a `powerup` run at `ss_cold`, so the benches keep the clock as an analog source.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off, installed on the machine image |
| ngspice 45 with XSPICE d_cosim | Every bench |
| Icarus Verilog | The logic in d_cosim and its testbench |
| Tcl 8.6 with tcltest | Measurements and their tests |
| Magic 8.3 and Netgen | Layout scripts with the kit's device generators, and the extraction and LVS that signoff runs |
| KLayout | The kit's DRC deck that signoff runs, and the layout picture |
| OpenVAF | The Verilog-A model |
| Yosys, OpenROAD and OpenROAD-flow-scripts (`FLOW_HOME`) | The stock flow of the logic on `sky130hd` |
| gnuplot (`gnuplot-nox`, outside CI) | The datasheet's curves, made by `make plots` |
| SKY130 (`sky130A` under `PDK_ROOT`) | Device models, device generators and the `sky130_fd_sc_hd` cells |

## Pending

`signoff/pending` lists every row not met yet and every part not built yet. One row of the project is not met, the slope at ×4, and one aim of the crossings is not met. Every other row that is built is met at every corner, and every planted fault is caught. The other entries are parts of the plan that are not built:

| Key | Not built or not met |
|---|---|
| `model_supply_path` | The model's supply admittance over frequency and its waveform rows |
| `top_level_layout` | The whole macro drawn, with its LEF, Verilog blackbox and xschem symbol |
| `skewed_full_inl` | Not a part but an aim not met: `full_inl` at most 0.15 mV at every crossing. At `fs_hot_low` it reads 0.177 mV at commit d59ea4d (0.194 mV at 5c17e75, 0.252 mV before the segmented mirror), from the output conductance of the current path. The CI rows hold at the three corners, and the crossings run outside CI |
| `begonia_ramp:spec:gain_x4_slope` | Not a part but a row not met: the slope at ×4 against a quarter of ×1 reads 1.72 % at `ss_cold` (1.5 %), at the mean plus and minus 3 sigma of 30 samples. It was met at eeaec9a only by a lucky draw, since other seeds read 1.6 to 1.9 % on that design and on this one. One output segment against four sets the ratio, so a longer segment is the fix left (failure log) |

## Documents

The datasheet (`doc/datasheet.rst`) gives the macro's pins, operating conditions, characteristics, timing and tester procedure. The model record (`doc/model_records.rst`) holds the model's fitted parameters, the code sweep over temperature and the code density of one column. The design review record in `doc/` holds the findings of the reviews of the plan and the tests that cover them, the failure log beside it holds each design failure met on the way, with its cause and fix, and the crossing-corner record holds the runs at the corners that cross the extremes of the specification's ranges. The reference paper is "Adaptive LUT-Based System for In Situ ADC Auto-correction" (S. Bernard et al., IMS3TW 2010), whose section III.D describes the adaptive ramp generator that this macro trims in 7 ramps.
