# Design notes

Each entry is a failure met while the pixel was built, with its cause and the fix that is now in the sources. Figures of a single block come from block decks run while designing, which are not part of the repository. Figures of the whole pixel come from the committed benches. Entries of the first cut name the schematic, and later entries say whether they come from the schematic or the extracted core.

## Circuit

**Thin-oxide bias unit.** A plain nfet_01v8 with its gate on vref1 (0.80 V) reaches 25 nA only at about 112 um of length, beyond the kit's longest bin (20 um), and the ss model fails above 19.5 um. A 7 x 16 um stack gave the right current, but its channel charge (about 23 fC) left through the drain when the series switch closed, so the sink ran three times high at 125 ns and settled only after 1.7 us at ss_cold. The unit is now a thick-oxide nfet_g5v0d10v5 (1.26/5.4) over an nfet_01v8 (0.42/12) that degenerates its source, both gates on vref1. It turns on within tens of nanoseconds. The price is a wider spread over corners (0.34x at ss_cold, 2.6x at ff_hot, against 0.4x and 1.5x in the plan).

**Slow vbp.** With vbp held at vdd between reads, the PMOS diode had to slew about 1 V on 35 nA, and vbp was still at 1.29 V 500 ns into a slow read at ss_cold. A local inverter on bias now kicks vbp down through an 18 fF MIM when bias rises.

**fol_out drift between reads.** fol_out floats up by about 0.3 V while the follower is off, and the current source took 595 ns to pull it back at ss_cold in slow mode. A small NMOS on a local fol_n node now takes channel charge out of fol_out when fol rises (251 ns). Moving the series switches to the source side of the units made it worse (363 ns) and was dropped.

**Droop of in.** With separate drains for the reset and threshold switches the droop of in over 200 us was 4.5 mV at ff_hot, just under the 4.6 mV bound. The two switches now share the drain on in, which halves its junction (1.8 mV).

**Idle current of the output buffer.** The first output buffer used minimum-length devices, and at ff_hot their off-state leakage drew 21 nA from vdd between reads (68 nA in the other output state), against the 1 nA bound of the idle current row. Every device of fe_outbuf was made 0.35 um long, which brought the whole pixel to 0.08 nA at ff_hot (frame bench, schematic), and fe_readout, which later replaced it, keeps that length.

**Leaky PMOS devices in the inverters.** pfet_01v8_lvt at L=0.35 leaked 3.5 nA at tt and 266 nA at ff_hot in idle, so MP1 and MP2 are pfet_01v8.

**Enable above the header.** With the enable between vdd and the header, the node between them drained into the floating disc_in through MP2, a drift of 7.8 mV in 500 ns at tt that the feedback reinforced. The header is now on top and the enable below it.

**Auto-zero switch injection.** A minimum NMOS switch alone injected about 35 mV referred to the input. A full-size dummy over-cancelled by about 40 mV, and the PMOS half of a transmission gate cannot conduct at the 0.35 to 0.48 V auto-zero level, so it only added 5 to 11 mV of feedthrough and was taken out. Charge left on out flowed back to fb through the switch's turn-off tail, which made the step depend on the bias current. The switch is now an NMOS on az with a dummy on each side on az_n, and its length was trimmed against the dummies over corners. The trim holds for 1 ns edges of az. With 3 ns edges the block-level offset reached -10.9 mV at ff_hot, so the threshold bench's ideal edges are a known limit until the extracted core is run with the real row drivers.

**Switch mismatch.** The kit scales the Vth mismatch of a minimum nfet_01v8 by about four. With nfet_01v8 dummies the block's threshold sigma was 3.6 mV on disc_in. lvt dummies bring it to 2.1 to 2.4 mV, and the whole pixel's threshold sigma is 0.014 fC against the 0.03 fC limit.

**Threshold far from its nominal.** With the first dvref of 40 mV the threshold was 0.11 fC at tt and 0.02 fC at ff_hot, because the switch injection offset on disc_in was about 4 mV at tt and 8 mV at ff_hot before the trim. After the trim dvref was set once at tt in fast mode with 200 us frames (60 mV), which puts every corner between 0.17 and 0.31 fC.

**Threshold below its floor after the core was split.** When the follower's sink units moved into fe_bias and the estimated 0.5 fF on fol_out went with fe_core's wire loads, the threshold at ff_hot in fast mode fell from 0.173 to 0.145 fC on the schematic, below the 0.15 fC limit (threshold bench, ideal drive). The extracted core now carries its real loads (1.76 fF on fol_out, 1.74 fF on disc_in, 0.50 fF on in), and dvref was chosen once more on it with the row drive (64.6 mV for 0.26 fC at tt), which puts ff_hot at 0.19 fC.

**Charge sharing onto the floating disc_in.** Between az off and lat on, the node between inverter 2's enable and its input device sits at about 1.05 V and shares charge onto disc_in through MP2 as out moves. On the schematic this drifted disc_in by 0.81 mV at ss_cold in fast mode, over the 0.55 mV bound of the drift row (about 0.01 fC of threshold). Putting the enables next to disc_in cut the drift to 0.46 mV, but the lat edge then kicked disc_in directly and moved the balance charge by 0.05 to 0.085 fC, so that order was dropped. On the extracted core, whose disc_in carries 1.74 fF of wiring, the drift is 0.44 mV.

**Keeper stronger than the far driver allows.** The first column keeper had both devices at 0.42/2. Its NMOS pushed back with 22.8 uA against the 46.6 uA of the far pixel's PMOS stack when the driver wrote a 1 over a held 0, a ratio of 2.0 at tt (readout bench, schematic, run while designing). The NMOS is four times stronger than the PMOS at the same size, so only its length was raised, to 8 um. The ratio is now 5.3 at ss_cold, 7.3 at tt and 9.9 at ff_hot, and writing a 0 over a held 1 has 19 to 27 (readout bench, schematic).

**Minimum-length readout leaks.** With every device of fe_readout at L = 0.15, its own idle current at ff_hot was 21 nA with an empty bit held and 60 nA with a hit held (readout bench, schematic). At L = 0.35 it is 12.5 pA and 17.9 pA.

**Idle current of a bit that changes while sel is low.** When the held bit goes from hit to empty, bit_n rises and couples through the driver PMOS's gate into the floating node between the two PMOS devices of the tri-state stack, which rises to about 2.15 V at tt with vdd at 1.8 V. It then leaks away through the drain junction over tens of microseconds. The readout's supply current was 180 pA 0.1 us after the change, 24 pA after 1.5 us, 8 pA after 4.5 us and 1.6 pA after 33 us, against 0.84 pA when settled (tt, schematic, a 40 us run while designing). The charge is about 0.7 fC per change, so the frame average is not affected, but an idle current taken soon after a read that turns a hit into an empty bit contains this tail. The readout bench takes the empty bit's idle current first, from the settled operating point, and then the hit bit's.

**A floating node in the readout's operating point.** The first fe_readout drove col through a tri-state stack, two PMOS and two NMOS in series, whose middle nodes float while sel is low. The model's noise deck, an operating point with out held, failed to converge at ss_cold: gmin and source stepping both failed and ngspice went on from a transient operating point. Starting Newton with the stack node at vdd only moved the failure. The driver is now an inverter of the held bit and a transmission gate onto col that conducts only while sel is high, so every node of the readout has a DC path while sel is low and the node that rose to 2.15 V above is gone. The noise deck then converged at tt and ss_cold (model bench, run by hand at those corners), the driver overrides the keeper by 6.01 at tt, 5.15 at ss_cold and 6.90 at ff_hot, and the readout's idle current is 1.27 pA at tt (readout bench, schematic).

## Layout

**Coupling on in read as droop.** With the follower under inverter 1 and beside the auto-zero switch, in coupled 15 aF to out and 19 aF to disc_in, which move between the two points where the droop is taken, and the droop read 3 mV at tt. The follower and the input switches now sit at the left edge, and the MIM's top-plate contact is a small corner. Both couplings are under 3 aF and the droop is 0.6 mV at tt (extracted core).

**Parasitics of the auto-zero switch.** Local-interconnect straps over the dummy gates and an az_n link beside the strip gave 54 aF from az_n to fb and 64 aF from az_n to out. They moved the threshold at tt by -0.084 fC, found by deleting those capacitors from the extracted netlist. out and fb now cross the dummies in metal2, az is joined above the strip and az_n below it, and az_n to fb is 24 aF.

**Unequal coupling of rst and thr to in.** With one gate pad bent and the other straight, rst coupled 17 aF to in against 6 aF for thr, about 0.02 fC of threshold. The two pads are now mirror images about in, 11.9 aF each.

**Thin select implant.** A sliver of p-select between the substrate tap and the n-well broke psdm.2 in the kit's KLayout deck. The tap now sits under the vss rail.

**Top cell renamed by save.** Magic's `save` with a path renamed the top cell to that path. The script changes into the output folder and saves by name.

## Sequencer

**Reset and threshold switches on together.** Reset parks thr high, and the first read after reset left it high until half-slot 14, so rst rose at half-slot 6 with thr still on. vref2 drove about 2.7 uA into vref1 through the two switches for a half-slot (0.34 pC). Half-slot 0 now clears thr, so the set-up read keeps the rst and thr non-overlap like every other read, and the phase files take the set-up read's edges from a read that starts in the reset state.

**Reset in Icarus.** With rst_n initialised to 0 there is no falling edge, so every flop stayed unknown. The testbenches drive rst_n from 1 to 0.

**Re-arm flop.** A flop with an asynchronous reset and an asynchronous set is refused by Yosys's read_slang, and one with only a level-held asynchronous set stayed unknown in Icarus while frame_start was low from time 0. The re-arm is a toggle flop clocked by frame_start, read in the clock domain as a pending read.

**A read that loses its clock.** A read whose clock stopped part-way froze its phases, so bias and fol stayed on for the rest of the frame and the read went on a frame later on stale charge. A flop, window, is now set by the edge that starts a read and cleared at once by frame_start low or by reset. bias and fol are the phase ANDed with window, so they fall with frame_start and need no clock. Every new rise of frame_start starts a fresh read at half-slot 0, and the new output valid marks the read after one cut short before half-slot 14 as a set-up read.

**A window with no clock lost the next read.** The request flop toggled on every rise of frame_start, so a second rise before any clock toggled it back and the next window read nothing. A rise now sets the request to the opposite of the last request taken, so a pending read stays pending.

**A fresh read over a frozen one.** Half-slot 0 set only hold, lat, thr, bias and fol, so a read started over a frozen one kept its az or rst. Half-slot 0 now also clears az and rst. Normal reads do not change, because both are already low there.

**Readout flops unknown after reset in Icarus.** The readout token and dout_valid first had their asynchronous clear on rst_n && frame_start, so that frame_start low would take sel and dout_valid down without a clock. In the self-checking bench frame_start is low from time zero, so that clear never had a falling edge when rst_n fell, and sel of the reset column and dout_valid stayed unknown until the first clock (130 failures at reset). Yosys's read_slang refuses a flop with two asynchronous loads, so rst_n and frame_start could not both clear it. The token and the sample flop now reset on rst_n alone. A gate flop, live, is cleared at once by frame_start low and follows the window two falling edges late, and sel and dout_valid are ANDed with it. The next read clears the token and sample flops on its first edges, before live rises again, so the gate never switches on the same edge as the flops it masks.

**sel pulsed under reset.** sel is the rising-edge token AND NOT the falling-edge token. Reset cleared both at once, and for a pixel in the second half of its readout clock sel could go high for a delta while the two flops settled (sel[48] changed twice in one time step with rst_n just after readout clock 0 fell). The falling-edge token now has no reset, and the rising-edge token masks it until the first clock.

**A column left mid-read.** With one phase register shared by all columns, a read cut short left its phases in the register, and the next read's start edge would either have moved that column's lines to idle in one edge (lat rising as rst or az fell, the pair switching that only reset may switch) or have carried the frozen phases onto the next column. Each column now keeps its own pair of rising-edge and falling-edge phase flops, written only while that column is read. A column cut short stays where it stopped (bias, fol and sel off) until its own next read or reset, and its bias and fol are ANDed with a window flop of its own.

**A readout cut short left col at a bit.** A window cut short inside the readout left col at the last bit driven, held by the keeper, until the column's next thr release. park of that column is now high from the fall of frame_start to its next rise whenever its readout had started and had not yet parked.

**Testbench too slow with 227 outputs.** The self-checking bench compared every output bit by bit at every edge and on every output change, and took 146 s. It now compares the whole vector first and scans changed outputs in groups of 16, and the sel checks skip columns whose sel lines stayed low, 20 to 30 s for the same 131,176 comparisons.

**Column end in the testbench.** The bench's model of the column ends ran in the same time step as the change that woke it, so at reset and at a cut it saw park already high and sel not yet low and reported both high together. It now waits a settling step before it looks at sel and park.

**A pause inside the read.** With the clock paused under a held frame_start before half-slot 15, bias stays on for the pause, so the resumed read's bias pulse is that much longer than 15 half-slots. The bench adds the pause to the expected width in that case.

## Flow

**Clock tree over data gates.** With create_clock on the frame_start port, the clock spread through the four gates where the clk domain reads frame_start as data. The tree builder took them for clock sinks, inserted 259 delay buffers and detailed placement then failed. The frame_start clock now sits on the re-arm flop's clock pin, and the tree builder is given clk alone (CTS_ARGS -clk_nets clk), because it had also put a clkbuf_16 tree on the frame_start input net.

**Delay cells as port buffers.** The flow's port buffering put clkdlybuf4s15_1 delay cells on every port. BUFFER_PORTS_ARGS now names sky130_fd_sc_hd__buf_4.

**Tool files outside build.** KLayout and the GUI library created folders in the home directory and under /tmp. The flow script points KLAYOUT_HOME and XDG_RUNTIME_DIR into build/flow.

**DRC of the grown sequencer in deep mode.** The flow's KLayout deck runs in deep (hierarchical) mode. On the six-column sequencer (200 x 200 um, 1218 cells from synthesis and 461 tap cells) its licon.12 rule, a 5.7 um width check over all diffusion next to gates, alone took 1249 s on one thread, against a few minutes for the whole flow before. The flow script's copy of the deck now drops `deep` and keeps the deck's own `tiles(1000.um)`, one tile over the whole die, and the whole deck with the front-end rules runs in 48 s with no marker over its 381 rule categories (routed GDS, run by hand). The deep run was stopped, so the two modes were not compared on this layout.

**Die of the grown sequencer.** Synthesis gives 11,016 um2 of cells, 48% of it flip-flops (a rising and a falling phase register for each column, the readout token, the park and window flops), and the ports grow from 16 to 237, each with a buf_4. The die is 200 x 200 um, which starts at 31% utilisation and ends at 41% after the port buffers, the tree and the hold buffers.

## Model

**A ramp through the balance.** The model's first block run measured the comparator's offset as the level of in at which out crossed its auto-zero level while a constant current ramped the floating in. Near its trip point out follows disc_in with a time constant of a few hundred nanoseconds, and the level that disc_in reached for a given in depended on where out had been, because inverter 2's inner node shares charge with disc_in while out is low. Two runs disagreed by 4 mV at the same in (tt, extracted core). The offset is now found by halving the threshold switch's level in a short frame of the real read, so that out has the history it has in the pixel near its threshold.

**The latch does not decide at the trip point.** At the threshold, out sat 46 mV below its auto-zero level just before lat rose (tt), because enabling inverter 2 kicks the pair. A model that took the balance of disc_in or of out before the latch put the threshold at 0.240 to 0.252 fC against 0.260 fC from the search. The halving reads the latched bit, so the kick is part of the measured offset.

**C_in during auto-zero.** C_in taken from a charge step in the middle of auto-zero was 6.85 fF at tt but 4.78 fF at ss_cold, where in was still moving with the follower's turn-on, and the model missed the threshold by 0.094 fC there. C_in now comes from two short frames, one empty and one with 0.26 fC injected where the threshold search injects it (6.8 fF at every corner).

**Noise referred through a vanishing gain.** Dividing the decision's output noise by the gain at each frequency made the noise above the inverter's bandwidth grow without bound, 2,500 e- at tt. The output noise is now weighted by the double sampling and divided by the gain for a charge step a decade below the sampling's first peak.

**Bias of the noise configuration.** With 1 Tohm resistors holding in and disc_in for .noise, the off devices' leakage moved disc_in 2.7 mV off its trip point and out sat at 0.64 V instead of 0.46 V. Noiseless 1 Gohm resistors now hold both within 0.1 mV, with their poles near 20 kHz, below the band that the double sampling passes.

**Gain measured while out moves.** The gain from in to disc_in read 40 ns after a small charge step was 0.75 at tt and 0.34 at ff_hot, because out had already moved and pulled disc_in through the inverter's gate-drain capacitance. It now comes from an .ac analysis at 1 MHz with out held by a 1 uF load (0.57 at tt).

**Slow block runs.** The first block frames ran a third read for calibration at reltol 1e-5 and took 14 s each, so one corner of the model bench took about 15 minutes. The offset runs now stop once the bit is held and run at reltol 1e-4, which moves out before the latch by about 1 mV (under 0.1 mV referred to in), and a corner takes about 7 minutes.

## Benches

**Floating probe node.** The frame bench's behavioural probe read v(xdut.xcore.out), but out is a port of fe_core, so the net is xdut.out. ngspice created a new node with nothing but the probe on it and the operating point failed as a singular matrix. The probe now names the parent's net.

**Transient run twice.** A `run` in the .control section of a deck that also has a .tran line ran the transient twice in batch mode, and the second d_cosim instance started with no ports. The decks with a .tran line have no `run`.

**Slow transients.** ngspice limits the time step to TSTEP when no TMAX is given, so a 200 us frame took 100,000 steps and 80 s. Every long transient now gives TMAX = 200 ns, and read edges are still hit because the sources set breakpoints.

**Conditional include of the phase files.** The threshold bench first chose a phase file per mode with `.if (fast == 1)`. With that block in the deck ngspice no longer defined the kit's capacitor parameters (Undefined parameter crdlm5) and stopped. The fast and slow reads have the same events in half-slots, so tools/phases.py now writes one file whose half-slot and fast line follow the deck's fast parameter, after checking that the two modes differ in nothing else.

**Vector order of d_cosim.** Icarus through d_cosim maps each vector port most significant bit first, so the first frame deck listed the sequencer's inputs and outputs in reverse. The instance now lists [speed frame_start rst_n clk] and the outputs from fast down to bias.

**A parameter named ln.** A block deck of the discriminator named a size parameter ln, which is an ngspice function, and the deck did not parse. The size parameters were renamed.

**Free-running clock in the function bench.** Generating the function bench's windows with a free-running 4 MHz pulse source gated by a behavioural source put a breakpoint on every clock edge of the 1.2 ms run, even between windows, and the run took 163 s instead of 94 s at tt. The clock is now a PWL source that the control section builds with a loop, one burst of 8 or 32 clocks per window.

**Sequencer image in a run by hand.** ngspice does not expand an environment variable in the d_cosim path, and signoff fills in `$ROOT` only under its own runs, so frame and function failed when run by hand. `make hand-DECK` runs a copy of the bench folder with the project's path filled in.

**Ideal phase edges in the threshold search.** The threshold and history benches drove the pixel with ideal 1 ns ramps, while the matrix drives it through kit buffers and row lines. On the row drive az falls in 0.34 ns and az_n rises in 0.80 ns, 41 ps later (tt), and the threshold moved by -0.011 to -0.023 fC at tt and ss_cold and by +0.003 to +0.005 fC at ff_hot (schematic). Both benches now drive the row lines of the shared bench include.

**Solver error on the floating disc_in.** With disc_in floating between az off and lat on, its level just before lat moved by 211, 284, 318 and 355 uV at reltol 1e-4, 3e-5, 1e-5 and 3e-6 (tt, fast, at the threshold), about 0.002 fC of threshold at 1e-4. A smaller time step changed nothing. The search decks run at reltol 1e-5, which leaves about 0.0006 fC.

**Vectors lost between transients.** In an ngspice control section, a vector made with `let` after a `tran` belongs to that run's plot and is gone after the next `tran`, and `$name_$index` reads a variable called `name_`. The search and the drift bench keep their results in `set` variables with whole names.

**Drift bench with an uncompensated release.** Without charge on in, the auto-zero release step (about 8 mV on disc_in) drove out to a rail and inverter 2's inner node then emptied into disc_in, 4.7 mV at tt. The pixel is never in that state near its threshold, so the drift bench first searches a charge that holds disc_in at its trip point, and takes the drift from one half-slot after az off, once the follower and the release have settled, scaled to the whole interval.

**Device probes on the extracted core.** The start-up bench read the follower's and the header's currents by device name, which the extracted core renumbers, and a behavioural source cannot read a device parameter in ngspice. The follower's current is now read in fe_bias's sink units and inverter 1's is the vdd current less the vbp leg and the follower, in the control section.

**Planted fault on a netlist that is no longer simulated.** The planted az swap patched fe_core.spice. Once fe_core had its layout, that file became only the schematic that LVS compares, so the patch no longer applied, and even applied it would have changed nothing the benches simulate. The same slip now sits where fe_pixel wires the drawn core, and function_typical still catches it.

**Results table and the drawn core's area.** tools/results.py refused the area row of fe_core's configuration, because signoff places a layout figure at "the bounding box of fe_core" rather than at a corner. The script now shows such a figure once, in the typical column with the view "drawn layout", and still fails on any other place that is not a corner.

**Ringing current probes.** Trapezoidal integration left decaying nA errors on source currents after fast edges. Every deck uses method=gear.

**A comparison read as a redirection.** In the datasheet's waveform deck, `let hit = hit_volts > half_vdd` in the control section wrote a file named half_vdd and printed hit = 1.8, because ngspice reads `>` there as output redirection. The deck uses `gt`.

**Repeated time points.** wrdata at the default seven digits printed some time points twice, and ngspice also prints breakpoints twice. The decks that write tables set numdgt=10 or are read by a reader that keeps the later of two rows at one time and fails on a time that falls.

**A layout figure with no corner.** signoff places the core's area at "the bounding box of fe_core" rather than at a corner, and the datasheet's mode parser failed on it. A value whose place does not start with a corner now counts as having no mode and is shown under tt only, as the results tables do.

**A set-up read that charges col.** Once the pixel drove col, the power rows rose from 11.3 to 14.1 nW in fast mode at tt with no charge, although an empty pixel never switches col. The set-up read after reset decides on the levels left by power-up, read a hit in fast mode, and its readout charged about 0.19 pC of line from the pixel's supply inside the frame period that the bench integrated, which started at the set-up read. The frame bench now takes the power over the period that starts with the read that decides, which an empty frame repeats in steady state (10.5 nW fast and 4.87 nW slow at tt, extracted core).

**Charge inside the readout, and reads that overlap their readout.** After the readout was added, the threshold, history and model decks still placed the sensor charge 200 ns after the read, inside the set-up read's readout, and the model's 10 us short frames started a slow read (8 us) before the previous one's readout (6.25 us) had ended. The charge now lands 200 ns after the readout, as in the frame bench, and the short frames are 20 us.

**Keeper and leakage currents at the solver's resolution.** The keeper's current while it holds col against 23 idle drivers read 4 pA at ff_hot and 24 pA at tt, because col sits within vntol (1 uV) of its rail and the keeper's conductance turns that error into picoamperes. The readout bench prints col's distance from its rail while held (under 0.1 mV at every corner, inside reltol) instead, and takes the keeper's margin during a write, where its current is microamperes.

**min() with more than two arguments.** ngspice's control-section min() takes two vectors, and a call with four failed with "no function as min with that arity" and left the figure empty. The readout bench nests two-argument calls.

**A sequencer port wider than 32 bits.** The first column bench hung inside ngspice with no error: the CI run that carried it failed after 3092 s, and a run by hand stopped advancing at 4.0 us, where a stack trace showed ngspice spinning in the Icarus shim's step(). The six-column wrapper put column 0's 47 outputs on one vector, and the shim (ivlng) keeps at most 32 bits of a port: it walks a port's changed bits with a 32-bit mask, so once a bit past 31 changed the loop never ended. The instance also listed the outputs in the wrong order for that vector. The wrapper now has two output vectors of 23 and 24 bits, the deck lists them in port order, most significant bit first, and the run at tt in fast mode ends in 7.4 minutes with no wrong bit. The rule of one input and one output vector came from vlnggen's port order for Verilator; Icarus keeps the declared order, which the deck follows.

**Two columns in one run.** The victim case first sat in the column bench as a second, quiet copy of the column in the same transient, because the sequencer image starts only once in an ngspice session. Every time step then solved two columns, and one column alone takes 7.4 minutes in fast mode and 10.4 minutes in slow mode at tt (column bench, schematic of the readout, extracted core), so the pair could not meet the 10 minutes of one run. The victim case is now its own deck with one column on PWL phases from the sequencer's edges and two transients in one session, aggressors on and off, with the aggressors' current switched by `alter` so that the netlist is read once. At the single-pixel decks' tolerances (abstol 1e-14, chgtol 1e-18) its first transient had not ended after 18 minutes, so it runs at the column bench's (reltol 1e-3, abstol 1e-12, chgtol 1e-16), 5.8 minutes for both transients at tt in fast mode.

**A column run over its ten minutes.** With the clock through a kit clock buffer, as in the single-pixel benches, the column bench took 10.4 minutes in slow mode at tt on one thread, 12.8 minutes with six other runs on the machine: 13,617 accepted and 4,416 rejected time points, 25 s of them an operating point that tried two rounds of gmin stepping before source stepping found it. The column is the object of this bench and the clock buffer is the periphery's, so the clock source now feeds the sequencer's input bridge directly, and the operating point starts with source stepping (noopiter, gminsteps=0). The same run then took 5.1 minutes with 9,457 accepted and 2,386 rejected points and no wrong bit. A clock made inside the Icarus wrapper was faster still (4.2 minutes) but moves the clock out of the deck, and was not kept.

**A gain guard that rejected real runs.** The victim deck first refused a ratio of the disc_in and in steps below 0.1 as unreadable, and three of its six runs stopped there (tt in slow mode at 0.098, ff_hot at 0.060 and 0.059). An empty pixel's out has swung by the decision and pulls disc_in back through inverter 1's gate-drain capacitance, so the ratio is small by nature. The guard now refuses only a ratio below 0.01, and the shift is still referred through that ratio, which overstates it against the small-signal gain at the trip point. The worst shift is 0.0020 fC at ff_hot in fast mode (clean-clone CI run, extracted core).
