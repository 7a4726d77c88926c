# Discrete-time pixel front-end

This IP is the binary front-end of one pixel in a rolling-shutter matrix for a low-rate space tracker, on SKY130. It reads the pixel once per frame in a short window and holds one hit bit until the next read. Between reads nothing in the pixel is biased, so its average power is a few nanowatts at a 10 kHz frame rate. It reads in a fast (2 us) or a slow (8 us) window.

During a read a dynamic NMOS source follower copies the input node onto a 10 fF MIM capacitor. A current-starved inverter behind the capacitor is auto-zeroed while the collected charge is still on the input node. The input node is then reset to vref1, which moves the inverter input by the signal less the threshold. A second starved inverter closes positive feedback to latch the decision, both inverters are made full CMOS to hold the bit with no bias, and the input node is stepped to vref2 to start the next frame. The technique follows *Ultra-Low Power Discrete-Time Readout for CMOS Radiation Sensors* (S. Durando, IEEE NSS/MIC 2021), section II.

```
 vref1 ──rst──┐   ┌──thr── vref2                     fe_core
              │   │
 sensor ──────┴─in┴──► follower ──fol_out──┤├──disc_in──► inverter 1 ──out──┬──► fe_outbuf ──► hit
                      (fe_input)      MIM 10 fF  │ ▲  (vbp, hold)          │
                                                 │ └──── az switch ────────┤
                                                 └◄── inverter 2 (vbp, lat) ◄┘
 fe_bias: vref1-gated units, x1 or x4 by fast, switched by bias ──► vbp
 fe_sequencer (SystemVerilog, one per matrix) ──► bias fol az az_n rst thr lat lat_n hold hold_n fast
```

## Results

RESULTS_TABLE

## Tools and commands

The project needs the sign-off command `signoff`, which is installed on the build machine with ngspice 45, xschem, Icarus Verilog 13 and the SKY130 PDK in `$PDK_ROOT`. `signoff` judges the rows of `signoff/frontend.toml` and its locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has passed every check except those listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | runs one frame in each mode at tt and prints the decisions, the latch time and the power |
| `make test` | runs what CI runs: the Python tests, then `signoff run signoff/frontend.toml` |
| `make netlists` | netlists the xschem leaves into `build/netlist` |
| `make seq-phases` | runs the sequencer in Icarus and writes the PWL phase file `build/phases/phases.inc` |
| `make seq-rearm` | runs the sequencer's re-arm test |

CI (`.ci/run`) installs pytest, runs `make test` and prints `signoff/pending`.

## Ports of fe_pixel

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | pixel supply, measured on its own for power |
| in | analog | vref2 at frame start | sensor node, pulled down by collected electrons |
| vref1 | analog input | 0.80 V | reset level and bias reference |
| vref2 | analog input | vref1 + dvref | threshold step level (dvref = DVREF_VALUE mV) |
| bias, fol | digital input | vdd | bias leg and follower on |
| az, az_n | digital input | vdd | auto-zero switch |
| rst, thr | digital input | vdd | reset and threshold switches |
| lat, lat_n | digital input | vdd | inverter 2 enabled |
| hold, hold_n | digital input | vdd | headers bypassed and the bit held, high between reads |
| fast | digital input | vdd | four times the bias current, registered by the sequencer |
| hit | digital output | vdd | 1 for a hit, valid while hold is high |

fe_sequencer takes clk (4 MHz, running only in the read window), rst_n, frame_start and speed, and drives the phase lines above. A read starts on the first rising clock edge after a rising edge of frame_start, so a frame_start that is held high, even across a whole clock window, starts one read per rise. speed is registered at that edge and sets the read length. rst_n low forces idle with thr high, which parks the input node at vref2, and the first read after reset is a set-up read whose bit is not valid. A window must hold at least 8 clocks (fast) or 32 clocks (slow), and frame_start must rise at least one clock period before the first clock of the window.

## Read sequence

A read is 16 half-slots of 125 ns (fast, both clock edges) or 500 ns (slow, two clocks each). The bias current is four times lower in slow mode, so both modes settle to the same fraction.

| half-slot | 0 | 1 | 5 | 6 | 7 | 9 | 11 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|
| event | hold, lat, thr low; bias, fol high | az high | az low | rst high | rst low, decision | lat high | hold high | thr high | thr low | fol, bias low |

Idle is hold and lat high and every other line low. thr is low at half-slot 0 only after reset, where it was high.

## Design

The threshold is Qthr = C_in x dvref plus the offsets of the switches, and dvref is chosen once at tt in fast mode with 200 us frames and then held at every corner, mode and mismatch sample. DESIGN_NOTES_HERE

Where the circuit differs from the plan it started from:

- Inverter 1 has no separate enable line. Its PMOS enable is gated by hold, which is the complement of the plan's inverter-enable phase at every step of the read, so the sequencer drives one line fewer.
- The bias unit is a thick-oxide nfet_g5v0d10v5 over an nfet_01v8 that degenerates its source, both gates on vref1, because a single thin-oxide device long enough for 25 nA is beyond the PDK's models and too slow to switch. Its spread is 0.34x at ss_cold and 2.6x at ff_hot of the tt current (block simulation of fe_input, schematic).
- A local inverter on bias kicks vbp down through a MIM capacitor when the bias turns on, and a small device on fol_n takes charge out of fol_out when the follower turns on, so both settle early in the read.
- The sequencer clears thr at half-slot 0, so the set-up read after reset keeps rst and thr apart like every other read.

Each failure met while building the first cut is in `doc/design-notes.md`, and the design review's findings with the run that covers each are in `doc/design_review.rst`.

## Verification

Every bench is a plain ngspice deck in `bench/` with `num_threads=1` and gmin of 1e-15 wherever a node holds charge.

| bench | what it runs | rows |
|---|---|---|
| frame | the sequencer RTL in Icarus through d_cosim, kit buffers and row line loads into fe_pixel; a set-up read, a charge at the start of a frame, the read that decides | hit_fast, hit_slow, no_hit, latch, power_fast, power_slow, hold_droop, idle_current |
| threshold | bisection of the charge on the latched bit, with PWL phases from the sequencer's own edges | threshold, threshold_sigma |
| function | as frame, over frames of 2, 0, 0.4, 0, 10 and 0 fC in fast mode, then the same in slow mode after a mode change | function_typical, function |
| az_loop | fe_input, the MIM and fe_disc with the auto-zero loop broken at fb (Middlebrook's voltage and current injection), .ac | az_stability |
| history | the threshold and the auto-zero level after a 2 fC frame and after an empty frame | az_residual, threshold_history |
| seq_rearm | Icarus test of frame_start held across clock windows | sequencer_rearm |

The sensor is a 5 fF capacitor with a 2 ns current pulse drawn out of in. The planted fault `tests/faults/swapped_az.patch` swaps az and az_n where fe_core wires fe_disc, and must fail function_typical. CI_TIME_HERE

## Files

| folder | contents |
|---|---|
| xschem | the leaf schematics fe_input, fe_disc, fe_bias and fe_outbuf, with the reason for each size beside the device |
| spice | fe_core and fe_pixel, the hand-written levels above the leaves |
| rtl | fe_sequencer |
| bench | the decks, the reference levels, the sequencer testbenches and the d_cosim wrapper |
| tools | phases.py (PWL phase file from the sequencer's edges) and results.py (the results table) |
| signoff | the configuration, the locked limits and the pending list |
| doc | design notes and the design review table |
| tests | pytest tests and the planted fault |
