# Begonia-Ramp

Begonia-Ramp is a trimmed ramp generator hard macro on SKY130 for the column-parallel single-slope ADCs of a CMOS image sensor. It drives one ramp from 0.3 V to 1.2 V in a 5.0 us window into every column comparator at once (10 pF in all), linear to half an LSB of 10 bits. Its slope is trimmed in place: a StrongARM comparator checks the ramp against `vref` at the end of the window, and a successive-approximation search sets a 7-bit current trim code, one ramp a bit. The code is left on pins for the chip's fuses.

The ramp is a constant current into a capacitor. A bench reference current (2.0 uA) enters a 7-bit binary-weighted NMOS current DAC, whose output feeds a 4:1 wide-swing cascode PMOS mirror. The mirror charges an 8.5 pF array of `cap_mim_m3_1` units plus the columns. The trim law is I(code) = 1.80 uA × (0.76 + 0.48·code/128), so one step is 0.375 % of the current and 3.4 mV at the end of the window.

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
| `trim_dac` | `ip/trim_dac.spice` | Reference diode, fixed leg and 7 binary-weighted sinks steered between the mirror and VDD, all built from one l=60 unit |
| `ramp_mirror` | `ip/ramp_mirror.spice` | 4:1 wide-swing cascode mirror of low-Vt PMOS, with its cascode bias leg fed from the reference diode |
| `ramp_cap` | `ip/ramp_cap.spice` | 36 identical `cap_mim_m3_1` units of 10.72 um, 8.51 pF at `tt` by the kit's area and edge terms |
| `reset_switch` | `ip/reset_switch.spice` | NMOS switch from the ramp to `vstart` |
| `comparator` | `ip/comparator.spice` | Sense transmission gate with a matched copy on the `vref` side, NMOS-input StrongARM latch, NAND set-reset latch, 9.9 pF of MIM on `vref` |
| `begonia_ramp` | `ip/begonia_ramp.spice` | Top level. Every logic line passes through a `sky130_fd_sc_hd__buf_2` on VDD. Wire loads are estimates |
| `trim_search` | `rtl/trim_search.sv` | 56-clock ramp sequencer and 7-step search, cosimulated in ngspice through d_cosim and Icarus |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| `VDD`, `VSS` | supply | 1.71 to 1.89 V | Analog blocks and interface buffers |
| `iref` | input | 2.0 uA into the pin | Reference current |
| `vstart` | input | 0.3 V | Start level, through the reset switch |
| `vref` | input | 1.2 V | Comparator reference, decoupled inside the macro |
| `ramp` | output | 0.3 to 1.2 V | Ramp to the columns |
| `rst` | input | logic | High holds the ramp at `vstart` |
| `sense` | input | logic | High connects the ramp to the comparator |
| `strobe` | input | logic | Rising edge makes the decision |
| `code[6:0]` | input | logic | Trim code |
| `cmp` | output | logic | High when the ramp was above `vref` at the last strobe |

| Logic port | Direction | Function |
|---|---|---|
| `clk` | input | 10 MHz |
| `rst_n` | input | Asynchronous reset, low. The ramp is held in reset |
| `trim` | input | Rising edge starts a search, accepted only when idle |
| `ramp_go` | input | Rising edge starts one ramp with the present code, accepted only when idle |
| `cmp` | input | Comparator decision |
| `fuse_code[6:0]`, `fuse_valid` | input | When `fuse_valid` is high at reset release the code is `fuse_code`, otherwise 64 |
| `ramp_rst`, `sense`, `strobe`, `code[6:0]` | output | To the macro, and `code` to the pins for the fuses |
| `done`, `range_error` | output | Search finished, held until the next accepted request or a reset. `range_error` is high when the search ended at code 0 or 127 |

A ramp cycle is 56 clocks: `ramp_rst` high for 5 clocks, then a 50-clock window. `sense` rises 2 clocks before the window ends and `strobe` at its end. One clock later both fall, the decision is sampled and `ramp_rst` rises, so the ramp is never reset while the latch decides. The code changes only while the ramp is held in reset, and a search takes 7 ramps.

## Results

From `signoff run signoff/begonia_ramp.toml` on 2026-12-20 (its `spec/table.md`). Every figure comes from schematic netlists with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and the rows that the specification sets on extracted transistors are met on the schematic only. The `end_error` row holds 10 fixed-seed mismatch samples at each corner. The noise figure is an estimate from `.noise` with flicker, weighted by the 5.0 us window, plus reset kT/C.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trimmed end-of-window error of the whole macro with its logic, typical corner | at most 18 | 0.794 | mV | tt | 0.794 | 0.794 | met on the schematic |
| Trimmed end-of-window error of the whole macro with its logic | at most 18 | 2.12 | mV | ff_hot | 0.794 | 2.12 | met on the schematic |
| End-of-window voltage after trim against Vref, comparator offset included, across mismatch | at most 18 | 6.233 | mV | tt sample 3 | 0.125 | 6.233 | met on the schematic |
| Ramps until the trim search settles | at most 8 | 7 | ramps | tt | 7 | 7 | met on the schematic |
| Endpoint-fit ramp INL from 0.35 to 1.15 V after trim | at most 0.44 | 0.0787 | mV | ss_cold | 0.0582 | 0.0787 | met on the schematic |
| Ramp deviation from the clean run, 0.35 to 1.15 V, with a 50 mV p-p 20 MHz square wave on VDD | at most 0.5 | 0.1474 | mV | ss_cold | 0.1114 | 0.1474 | met on the schematic |
| Ramp noise at the end of the window, estimated from .noise with flicker, plus reset kT/C | at most 300 | 125.93 | uV | ff_hot | 93.472 | 125.93 | met on the schematic |
| Supply power while ramping | at most 60 | 25.118 | uW | tt | 25.118 | 25.118 | met on the schematic |
| Behavioural model against transistors on end-of-window voltage | at most 2.7 |  | mV |  |  |  | not measured |
| Slope drift from -20 to 85 C with the code trimmed at 27 C | at most 0.5 | 0.085637 | % | ss_cold | 0.033133 | 0.085637 | met on the schematic (stretch) |
| Self-checking bench of the trim search around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs left unknown after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Worst setup slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at the slow and fast corners with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 |  | violations |  |  |  | not measured |
| Distance of the trimmed code from either end of the trim range | at least 4 | 27 | codes | ss_cold | 27 | 63 | met on the schematic |
| Rise of the last search ramp from the strobe's rising edge to its falling edge | at least 5 | 7.937 | mV | ff_hot | 7.937 | 11.039 | met on the schematic |
| Worst DNL of the trim current at the seven bit transitions | at most 0.5 | 0.11363 | steps | ss_cold | 0.035543 | 0.11363 | met on the schematic |
| Ramp INL implied by the current change of code 127 from 0.35 to 1.15 V | at most 0.15 | 0.063072 | mV | ss_cold | 0.05081 | 0.063072 | met on the schematic |
| Comparator decision threshold at 3 sigma over mismatch | at most 6 | 3.5456 | mV | tt, 3sigma of 10 samples | -3.5144 | 3.5456 | met on the schematic |
| Differential kickback on the comparator inputs during the decision | at most 0.5 | 0.19684 | mV | ff_hot | 0.084054 | 0.19684 | met on the schematic |
| Decision time from strobe to cmp at 1 mV overdrive | at most 20 | 1.5115 | ns | ss_cold | 1.0241 | 1.5115 | met on the schematic |

The `drift` bench holds the bench reference current constant over temperature, so its figure is the drift of the mirror, the DAC ratios and the capacitors alone.

With the reference current removed (`iiref` set to 0 in a copy of the `macro` deck, run once at `tt` by `signoff sim`), the search ended at code 127 with `range_error` high, as it must.

## Use

`make` builds the logic image for d_cosim and runs the `macro` bench at `tt`, printing its figures. `make check` is the test command of CI: it runs the logic testbench in Icarus and the Tcl tests of the measurements, then `signoff run signoff/begonia_ramp.toml` whole. CI runs `.ci/run`, which installs its packages, calls `make check`, and prints the pending list and its own run time.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Each run time below is one `signoff sim signoff/begonia_ramp.toml BENCH --corner tt --samples 0` on an otherwise idle machine.

| Bench | Deck | Run time at `tt`, one core |
|---|---|---|
| `macro` | `benches/macro.sp` | 59 s |
| `linearity` | `benches/linearity.sp` | 25 s |
| `supply` | `benches/supply.sp` | 179 s |
| `noise` | `benches/noise.sp` | 10 s |
| `drift` | `benches/drift.sp` | 24 s |
| `current` | `benches/current.sp` | 67 s |
| `comparator` | `benches/comparator.sp` | 8 s |
| `cosim` | `benches/cosim.sp` | 2 s |

A whole `signoff run` took 702 s for the rows and 101 s for the planted faults on 8 cores.

## Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off, installed on the machine image |
| ngspice 45 with XSPICE d_cosim | Every bench |
| Icarus Verilog | The logic in d_cosim and its testbench |
| Tcl 8.6 with tcltest | Measurements and their tests |
| SKY130 (`sky130A` under `PDK_ROOT`) | Device models and the `sky130_fd_sc_hd` cells |

## Pending

`signoff/pending` lists every row not met yet and every part not built yet: the Verilog-A model and the rows it carries, the logic bench around the model and its reset test, the OpenROAD flow of the logic, the layout of `trim_dac`, `ramp_mirror`, `reset_switch` and `ramp_cap` with the extracted configuration, the crossing-corner runs, the linearity run without the comparator, the planted model and layout faults, and the datasheet.

## Documents

The design review record in `doc/` holds the findings of the reviews of the plan and the tests that cover them, and the failure log beside it holds each design failure met on the way, with its cause and fix. The reference paper is "Adaptive LUT-Based System for In Situ ADC Auto-correction" (S. Bernard et al., IMS3TW 2010), whose section III.D describes the adaptive ramp generator that this macro trims in 7 ramps.
