# Discrete-time pixel front-end datasheet

The front-end reads one pixel of a rolling-shutter matrix once per frame and gives you one hit bit. It is built on SKY130 for a low-rate space tracker, where its main figure is the average power per pixel at a 10 kHz frame rate. Between reads nothing in the pixel is biased and the collected charge is held on the input node, so the pixel draws a few nanowatts. You choose a fast read (2 us) or a slow read (8 us) for each frame with the speed input of the sequencer.

A read copies the input node through a dynamic NMOS source follower onto a 10 fF MIM capacitor and auto-zeroes a current-starved inverter behind it while the charge is still on the input node. The input node is then reset to vref1, which moves the inverter input by the signal less the threshold. A second starved inverter latches the decision, both inverters are made full CMOS to hold the bit with no bias, and the input node is stepped to vref2 to start the next frame. The threshold is set by dvref = vref2 - vref1 and the input node capacitance, and the offsets of the follower and of the inverter are cancelled on the capacitor every frame. The technique follows *Ultra-Low Power Discrete-Time Readout for CMOS Radiation Sensors* (S. Durando, IEEE NSS/MIC 2021), section II.

Every figure in this datasheet names the run that made it and its view: the extracted core (fe_core from its layout, capacitance only, inside the whole pixel with the schematics of fe_bias and fe_readout, and fe_colend at the column end), the drawn layout, the sequencer RTL or the model.

The generated tables and curves of this datasheet (Modes, Electrical characteristics, the curves of threshold, power, the read and the column) come from runs made before fe_readout was in the pixel, and the README's Results table gives the figures of the clean-clone CI run of 2026-12-23 with fe_readout, among them power_fast 10.56 nW and power_slow 4.874 nW at tt (extracted core).

## Block diagram

```
 vref1 ──rst──┐   ┌──thr── vref2                     fe_core
              │   │
 sensor ──────┴─in┴──► follower ──fol_out──┤├──disc_in──► inverter 1 ──out──┬──► fe_readout ──► col
                      (fe_input)  │   MIM 10 fF  │ ▲  (vbp, hold)          │    (hold_n, sel)
                                 tail            │ └──── az switch ── fb ──┤
                                  │              └◄── inverter 2 (vbp, lat) ◄┘
 fe_bias: vref1-gated units, x1 or x4 by fast, switched by bias ──► vbp, and the follower's sink on tail
 fe_sequencer (SystemVerilog, one per matrix) ──► bias fol az az_n rst thr lat lat_n hold hold_n fast sel park
```

A column is 24 pixels on shared phase lines and one shared readout line, col, with fe_colend at its end:

```
 fe_sequencer ──┬── phase lines, vref1, vref2 (600 um) ──┬── ... ──┐
   sel[23:0] ───┼─ sel[0] ──────────┼─ sel[1] ───────────┼── ... ──┤   one sel line per pixel
                ▼                   ▼                    ▼         ▼
           fe_pixel 0          fe_pixel 1           fe_pixel 2   fe_pixel 23
                │ col                │ col                │ col        │ col
 col ◄──────────┴───────────────────┴────────────────────┴── ... ──┘   600 um of metal 2
  │
 fe_colend: keeper, park, receiver ──► col_bit ──► fe_sequencer ──► dout, dout_valid
```

| block | view | contents |
|---|---|---|
| fe_core | drawn layout | follower and its switch, reset and threshold switches, 10 fF MIM, both inverters, auto-zero switch |
| fe_bias | schematic | vref1-gated bias units for vbp and for the follower's sink, one or four by fast |
| fe_readout | schematic | NOR of out and hold_n (the held bit), a local inverter of sel, an inverter and a transmission gate onto col that conducts only while sel is high |
| fe_pixel | SPICE | the three blocks above, one per pixel |
| fe_colend | schematic | keeper of col (weak inverters, PMOS 0.42/2 and NMOS 0.42/8), park NMOS, receiver that gives col_bit |
| fe_column | SPICE | 24 fe_pixel, the column's lines at a 25 um pitch, one sel line per pixel, fe_colend |
| fe_sequencer | SystemVerilog | phases and readout of six columns of 24 pixels, one per matrix sector |

## Pins

fe_pixel has the following ports.

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | pixel supply |
| in | analog | vref2 at frame start | sensor node, pulled down by collected electrons |
| vref1 | analog input | 0.80 V | reset level and bias reference |
| vref2 | analog input | vref1 + 64.6 mV | threshold step level |
| bias, fol | digital input | vdd | bias legs and follower on |
| az, az_n | digital input | vdd | auto-zero switch |
| rst, thr | digital input | vdd | reset and threshold switches |
| lat, lat_n | digital input | vdd | inverter 2 enabled |
| hold, hold_n | digital input | vdd | headers bypassed and bit held, high between reads |
| fast | digital input | vdd | four times the bias current |
| sel | digital input | vdd | the pixel drives col, raised only while hold is high |
| col | tri-state output | vdd | the column's shared line, high for a hit, driven only while sel is high |

fe_column adds vdd_periphery (fe_colend's supply), in0 to in23, sel0 to sel23, park (col pulled low while high) and col_bit (col at full swing, 1 for a hit, into the sequencer).

fe_sequencer drives the phase lines of the column being read and then reads that column out. Its full port table and timing rules are in the README (Ports of fe_sequencer).

| port | direction | function |
|---|---|---|
| clk | input | 4 MHz, running only in the window: at least 33 clocks (fast) or 57 clocks (slow) |
| rst_n | input | low parks every column with thr and park high and clears every column's primed bit |
| frame_start | input | high around each window; each rise moves the column pointer on, and the next rising clock edge starts a read of that column |
| speed | input | 1 for a fast read, registered at the start of the read |
| col_bit[c] | input | column c's bit from its fe_colend |
| bias, fol, az, az_n, rst, thr, lat, lat_n, hold, hold_n, fast [c] | output | phase lines of column c |
| sel[c*24+i], park[c] | output | select of pixel i of column c, park of column c's line |
| dout, dout_valid, dout_pixel, dout_column | output | the bits of the column read, one per clock, with their pixel and column |
| valid | output | 1 while the bits of the column being read come from a whole read that followed a whole read of that column |

## Read sequence

A read is 16 half-slots. A half-slot is 125 ns in a fast read, where the sequencer steps on both clock edges, and 500 ns in a slow read, where it steps every two clocks. The bias current is four times lower in a slow read, so both modes settle to the same fraction of each step.

```
           0  1  2  3  4  5  6  7  8  9  10 11 12 13 14 15
bias    ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
fol     ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
az      ______/‾‾‾‾‾‾‾‾‾‾‾\___________________________________
rst     _____________________/‾‾\_____________________________
thr     __________________________________________/‾‾\________
lat     ‾‾‾\__________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
hold    ‾‾‾\________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
```

az_n, lat_n and hold_n are the complements of az, lat and hold. The decision is taken when rst falls at half-slot 7, and the bit is held from half-slot 11, when hold rises, until the next read. Idle is hold and lat high and every other line low.

After half-slot 15 the sequencer reads the column out in the same window, one pixel per clock at 4 MHz in both modes: sel of pixel k is high in the first half of readout clock k (clock 8 + k fast, 32 + k slow), col_bit is sampled on the falling edge that ends it, and the bit leaves on dout with dout_valid, dout_pixel = k and dout_column. After bit 23, park pulls col low for half a clock and the keeper holds it there, so col has the same level at every thr release and auto-zero. A window is 33 clocks (8.25 us) fast and 57 clocks (14.25 us) slow.

The waveforms below come from one read of the whole pixel with the sequencer RTL driving the row lines, after a frame with a 0.4 fC hit (solid) and after an empty frame (dashed). in is pulled down by the hit, fol_out follows it, and disc_in and out split after the reset to vref1 and are latched apart when lat rises.

![One read in each mode](read_waves.png)

To drive a matrix:

- Give each window 33 clocks (fast) or 57 clocks (slow), and raise frame_start at least one clock period before the first clock of the window.
- A read starts only on a rising edge of frame_start, so a frame_start held high across a window starts one read. Each rise moves the column pointer on, with or without clocks.
- Take dout on each rising clock edge while dout_valid is high, as the bit of pixel dout_pixel of column dout_column.
- speed is registered when the read starts. A change during a read applies to the next one.
- Lower frame_start after the last clock of each window. A read that loses its clock part-way is ended when frame_start falls: bias and fol fall at once without a clock, and the next rise of frame_start starts a fresh read. A frame_start held high over a second window starts no read there.
- Use the bits only while valid is high. The first read after rst_n, and the read after one that stopped before its thr pulse, are set-up reads, and their bit is not valid.
- Drive each phase line from one sky130_fd_sc_hd__buf_2 at the column end, with az and az_n on matched drivers and lines, each sel line and park from at least a buf_1, and vref1 and vref2 through at most 1 kOhm with 10 pF of decoupling at the column end. A stronger driver on a phase line lowers the threshold, and a buf_8 on az_n takes it below the 0.15 fC floor at ff_hot in fast mode (a finding of the design review; no run of this datasheet uses a stronger driver).
- Hold vref1 at 0.80 V and vref2 at vref1 + 64.6 mV. The threshold moves by about 0.007 fC for each mV of dvref (threshold bench at tt in fast mode with dvref of 64 and 66 mV, extracted core).

## Modes

The table gives both modes side by side. Each line names its view and the run that made it. The bias currents are read just before az falls, when every branch has settled. The vbp leg is the current of fe_bias's PMOS diode, the follower's is the current of its sink units, and inverter 1's is the vdd current less those two, because no other branch conducts during auto-zero. Power is the average of vdd, vref1 and vref2 into one pixel over a frame with no hit, without the sequencer. The latch time runs from lat at half swing until out and disc_in are 90% of vdd apart, and it is given as a share of the latch phase, which lasts four half-slots from lat on to thr on.

<!-- generated by tools/datasheet.py (make datasheet): modes -->
| quantity | condition | fast | slow | view | run |
|---|---|---|---|---|---|
| read window | 8 or 32 clocks of 4 MHz | 2 us | 8 us | sequencer RTL | design value |
| bias on per read | tt | 1.88 us | 7.5 us | extracted core | datasheet waves runs |
| vbp leg current | tt, at az off | 103 nA | 25.8 nA | extracted core | datasheet waves runs |
| follower current | tt, at az off | 102 nA | 25.4 nA | extracted core | datasheet waves runs |
| inverter 1 current | tt, at az off | 101 nA | 25.4 nA | extracted core | datasheet waves runs |
| power at 10 kHz | tt, no hit | 11.3 nW | 10.4 nW | extracted core | datasheet frame runs |
| power at 5 kHz | tt, no hit | 5.67 nW | 5.19 nW | extracted core | datasheet frame runs |
| threshold | tt | 0.26 fC | 0.263 fC | extracted core | make test, 2026-12-23 |
| threshold | ss_cold | 0.31 fC | 0.329 fC | extracted core | make test, 2026-12-23 |
| threshold | ff_hot | 0.191 fC | 0.202 fC | extracted core | make test, 2026-12-23 |
| threshold sigma | tt, 20 fixed seeds | 0.0168 fC | - | extracted core | make test, 2026-12-23 |
| latch time, share of the latch phase | tt | 40.2 % (201 ns) | 42 % (841 ns) | extracted core | make test, 2026-12-23 |
| latch time, share of the latch phase | ss_cold | 50.3 % (252 ns) | 50.1 % (1001 ns) | extracted core | make test, 2026-12-23 |
| latch time, share of the latch phase | ff_hot | 16.2 % (81 ns) | 16.9 % (338 ns) | extracted core | make test, 2026-12-23 |
| threshold, model | tt | 0.26 fC | - | model on extracted core | make test, 2026-12-23 |
| threshold, model | ss_cold | 0.31 fC | - | model on extracted core | make test, 2026-12-23 |
| threshold, model | ff_hot | 0.192 fC | - | model on extracted core | make test, 2026-12-23 |
| threshold sigma, model | tt | 0.0169 fC | - | model on extracted core | make test, 2026-12-23 |
| threshold sigma, model | ss_cold | 0.0126 fC | - | model on extracted core | make test, 2026-12-23 |
| threshold sigma, model | ff_hot | 0.0217 fC | - | model on extracted core | make test, 2026-12-23 |
| noise, input-referred | tt, .noise and kT/C estimate | 79.4 e- rms (resets 47, auto-zero 54.2, decision 34.1) | - | model on extracted core | make test, 2026-12-23 |
| fake-hit rate | tt | 5.4e-33 % | - | model on extracted core | make test, 2026-12-23 |
| fake-hit rate | ss_cold | 8.5e-73 % | - | model on extracted core | make test, 2026-12-23 |
| fake-hit rate | ff_hot | 1.2e-11 % | - | model on extracted core | make test, 2026-12-23 |
| longest frame | tt | 4.934e+04 us | 5.04e+04 us | model on extracted core | make test, 2026-12-23 |
| longest frame | ss_cold | 9.348e+04 us | 9.948e+04 us | model on extracted core | make test, 2026-12-23 |
| longest frame | ff_hot | 933.4 us | 1114 us | model on extracted core | make test, 2026-12-23 |
| core area | fe_core | 65.3 um2 | 65.3 um2 | drawn layout | make test, 2026-12-23 |
<!-- end of generated modes -->

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. It adds the .noise of the follower and inverter in the decision phase to the kT/C of both resets and of the auto-zero sample. At 79 e- rms (model bench of the sign-off run, on the extracted core) it is above the specification's 60 e- stretch row, because the two resets of the 6.8 fF input node alone take 47 e-. Against thresholds of about 1,200 e- or more it still leaves the fake-hit rate far below 0.01%, which takes the noise and the pixel-to-pixel threshold as independent and normal.

The longest frame is the frame length at which the droop of in brings the threshold down to the 0.15 fC floor, from the model's droop term (model bench of the sign-off run, on the extracted core). At ff_hot you can run frames of up to 0.93 ms in fast mode and 1.11 ms in slow mode. At tt and ss_cold the droop is under 0.4 mV per ms, and frames of tens of milliseconds keep the threshold in its window.

## Electrical characteristics

Each value is the worst over the row's conditions at that corner, fast and slow side by side where the row runs in both modes. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 70 C, resistors and capacitors low). A row marked not run had no value in the run named in its line, and a row marked missing lacks a value at a corner where it should have one.

<!-- generated by tools/datasheet.py (make datasheet): electrical -->
| row | limit | mode | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| hit_fast | >= 1 | fast | 1 | 1 | 1 | extracted core | make test, 2026-12-23 |
| hit_slow | >= 1 | slow | 1 | 1 | 1 | extracted core | make test, 2026-12-23 |
| no_hit | <= 0 | fast / slow | 0 / 0 | 0 / 0 | 0 / 0 | extracted core | make test, 2026-12-23 |
| latch | <= 100 % | fast / slow | 40.16 / 42.03 | 50.3 / 50.07 | 16.18 / 16.89 | extracted core | make test, 2026-12-23 |
| threshold | 0.15 to 0.35 fC | fast / slow | 0.2602 / 0.2633 | 0.3102 / 0.3289 | 0.1914 / 0.2023 | extracted core | make test, 2026-12-23 |
| threshold_sigma | <= 0.03 fC | fast | 0.01684 | - | - | extracted core | make test, 2026-12-23 |
| power_fast | <= 100 nW | fast | 11.34 | - | - | extracted core | make test, 2026-12-23 |
| power_slow | <= 60 nW | slow | 5.186 | - | - | extracted core | make test, 2026-12-23 |
| function_typical | <= 0 | - | 0 | - | - | extracted core | make test, 2026-12-23 |
| function | <= 0 | - | 0 | 0 | 0 | extracted core | make test, 2026-12-23 |
| az_stability | >= 60 deg | fast / slow | 104.2 / 106.9 | 106.2 / 108.7 | 102.5 / 105.4 | extracted core | make test, 2026-12-23 |
| model_agreement | <= 0.03 fC | fast | 4.405e-05 | 0.0003379 | 0.0002828 | model on the extracted core | make test, 2026-12-23 |
| noise (stretch) | <= 60 e- rms | fast | 79.42 (unmet) | - | - | model on the extracted core | make test, 2026-12-23 |
| fake_hit (stretch) | <= 0.01 % | fast | 5.401e-33 | 8.501e-73 | 1.165e-11 | model on the extracted core | make test, 2026-12-23 |
| sequencer_bench | <= 0 | - | 0 | - | - | RTL | make test, 2026-12-23 |
| sequencer_reset | <= 0 | - | 0 | - | - | RTL | make test, 2026-12-23 |
| flow_setup_slack | >= 0 ns | - | 72.36 | - | - | routed layout | make test, 2026-12-23 |
| flow_hold_slack | >= 0 ns | - | 0.185 | - | - | routed layout | make test, 2026-12-23 |
| flow_violations | <= 0 | - | 0 | - | - | routed layout | make test, 2026-12-23 |
| hold_droop | <= 4.6 mV | fast / slow | 0.6614 / 0.1322 | 0.02011 / 0.1376 | 2.414 / 2.422 | extracted core | make test, 2026-12-23 |
| idle_current | <= 1 nA | fast / slow | 0.003984 / 0.004222 | 0.00539 / 0.003265 | 0.07792 / 0.05876 | extracted core | make test, 2026-12-23 |
| az_residual | <= 1 mV | fast / slow | 0.007 / 0.004 | 0.04 / 0.015 | 0.003 / 0.001 | extracted core | make test, 2026-12-23 |
| threshold_history | <= 0.01 fC | fast / slow | 0.00625 / 0.00625 | 0.009375 / 0.009375 | 0.00625 / 0.00625 | extracted core | make test, 2026-12-23 |
| disc_in_drift | <= 0.55 mV | fast / slow | 0.3799 / 0.1628 | 0.4415 / 0.1101 | 0.1656 / 0.106 | extracted core | make test, 2026-12-23 |
| startup_settle | <= 2 % | fast / slow | 0.09661 / 0.07735 | 0.3779 / 0.178 | 0.03331 / 0.02872 | extracted core | make test, 2026-12-23 |
| sequencer_rearm | <= 0 | - | 0 | - | - | RTL | make test, 2026-12-23 |

The drawn core's own configuration:

| row | limit | mode | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|---|
| core_area | <= 100 um2 | - | 65.28 | - | - | drawn layout | make test, 2026-12-23 |
| az_stability | >= 60 deg | fast / slow | 104.2 / 106.9 | 106.2 / 108.7 | 102.5 / 105.4 | extracted core | make test, 2026-12-23 |
<!-- end of generated electrical -->

## Curves

The curve shows the threshold of each mode at each corner against the 0.15 to 0.35 fC window of the specification, and the bars at tt span three sigma of the fixed mismatch seeds. The threshold is highest at ss_cold and lowest at ff_hot, and a slow read sits slightly above a fast one.

![Threshold at each corner](threshold_corners.png)

Almost all the power of a pixel is the charge drawn during its reads, so it is proportional to the frame rate. The current between reads (idle_current) is a few picoamperes at tt and adds about 1% at 0.5 kHz (datasheet frame runs, extracted core). A slow read draws a little less charge than a fast one. The open triangles are the specification's limits at 10 kHz (fast) and 5 kHz (slow).

![Power against frame rate](power_frame_rate.png)

The threshold distribution across a column comes from the model. It draws the 24 pixels of one column once, with a fixed seed, and places them at each corner by that corner's mean and sigma, so the same pixel is high or low at every corner. The sigma comes from eight fixed mismatch seeds of the model's block runs. In the sign-off run's model, at ff_hot in fast mode one pixel of the drawn column lies at 0.137 fC, below the floor, and at ss_cold one lies at 0.351 fC, just above the ceiling. With the model's mean and sigma at ff_hot, about 3% of the pixels of a large matrix fall below 0.15 fC in fast mode, which matches the 3 sigma tails of the 20-seed transistor runs at that corner (`make mismatch`, README).

<!-- generated by tools/datasheet.py (make datasheet): column -->
![Threshold across a 24-pixel column](column_threshold.png)

| corner | mode | mean (fC) | sigma (fC) | lowest (fC) | highest (fC) | view | run |
|---|---|---|---|---|---|---|---|
| tt | fast | 0.264 | 0.024 | 0.218 | 0.315 | model on extracted core | make test, 2026-12-23 |
| ss_cold | fast | 0.313 | 0.0178 | 0.278 | 0.351 | model on extracted core | make test, 2026-12-23 |
| ff_hot | fast | 0.197 | 0.0307 | 0.137 | 0.262 | model on extracted core | make test, 2026-12-23 |
<!-- end of generated column -->

The drawn core takes 9.40 x 6.94 um. Its picture is drawn from the GDS of `make layout` by `make layout-png`.

![Layout of fe_core, drawn layout](fe_core_layout.png)

## Building this datasheet

`make datasheet` regenerates the curves in `doc/` and the parts of this file between the generated markers. Text outside the markers is written by hand and is kept. The target needs matplotlib (`python3 -m pip install matplotlib`) and the `values.csv` files of a sign-off run (`make test`). It fails with a message when either is missing, and it is not part of `make test`.

The target makes its own runs in `build/datasheet`, one after another on two cores:

| run | command | corners |
|---|---|---|
| datasheet frame runs | the frame bench with no charge, both modes, frame_us of 50, 100, 200, 500, 1000 and 2000 | tt |
| datasheet waves runs | `bench/waves.sp` through `mk/datasheet.toml`, both modes, 0 and 0.4 fC | tt |

The model's figures are not simulated again: the target reads the `model.json` that the model bench wrote at each corner in the same sign-off run, and it stops when one is missing. Each run uses the extracted core, and each curve names its run and view in its title. Set `DATASHEET_RUN` to the words that name the sign-off run in the tables (the default is `signoff run`).
