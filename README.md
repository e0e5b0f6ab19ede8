# Julvane

Julvane is one ECG front-end channel for a wearable patch that runs straight from a single solar cell, on SKY130 at 0.55 to 0.65 V and 0 to 70 C. It is a capacitively coupled amplifier of about 20 dB whose OTA is a pair of LVT inverters with no tail and no cascode. The output common mode is held at mid-supply by a DDA that forward-biases the inverters' wells, the NMOS p-well over deep n-well and the PMOS n-well driven in phase. A power-on timer closes a switch from each inverter gate to its output for about 1 to 3 ms after a 100 us supply ramp, so the channel starts with the electrodes at any DC level. The timer does not wait for the supply to settle: on a 10 ms ramp rst is released at 8.4 ms, with the supply at 0.51 V, at tt, and at ff_hot it is released at 5.5 ms and fires three more times, the last release 3.2 ms after the ramp has ended (run H of the datasheet). The same timer fires again when the differential output stays beyond about 150 mV or an output within about 140 mV of a rail for about 2 ms, which restores the channel after an overload, and when the output common mode stays more than 20 to 25 mV from vmid for about 21 ms, longer than a mains period, which recentres the gates after the supply has moved. The common-mode trigger is armed only once the common mode has stayed inside for 4.7 to 14.8 ms after a release, so a 50 Hz common mode of up to 30 mV peak on both electrodes never fires it, and a hold, which always recentres the common mode, never arms it. A larger one can fire the reset: with 100 mV peak at tt rst fires 10 times in 105 ms and the 40 Hz gain falls to 14.6 dB (run H of the datasheet). During a hold rst is lifted to about 1.6 vdd by a charge pump whose ring runs only while rst is short of that level.

```
        electrode                        channel
 inp --[1M || 4.7n]--+--| Cin 22p |--+--ga--[inverter a]--+-- outn --+-- 2 pF
                     |               +--| Cf 2p |---------+          |
                     |               +--[pseudores]-------+          |
                     |               +--[reset switch]----+          |
 inn --[1M || 4.7n]--+--| Cin 22p |--+--gb--[inverter b]--+-- outp --+-- 2 pF
                                     (same feedback network)         |
                        vpw (p-wells), vnw (n-wells) ^               |
                       vcm --> [ dda: (outp+outn)/2 against vcm ] <-+
 iref --> [ bias: mirror -> vbn, dividers -> vmid, vcm ]   [ reset: rst after power-up or a lost common mode ]
```

![core, the OTA at the left and the DDA at the right](doc/core_layout.png)

The datasheet is `doc/datasheet.rst`.

## Results

Each figure is the worst over the corners tt (0.60 V, 27 C), ss_cold (ss, 0.55 V, 0 C) and ff_hot (ff, 0.65 V, 70 C), from the `signoff run signoff/julvane.toml` that `.ci/run` made on a clean clone of commit 619bf8a with an empty HOME, which took 31 min 1 s on this 8-core machine. A second run on a clean clone of commit c392308, which adds the drift_end re-fire row to the pending list and the documents, took 33 min 57 s, exited 0 and ended SIGNOFF PASS for core and SIGNOFF OPEN for the channel, with only that row open; both runs are over the 30-minute aim (ci_time in the pending list). Clean-clone runs of commits f3319dc, fdf8715, 926aef2 and d26b086, whose circuits and benches are those of c392308, took 46 min 35 s, 29 min 43 s, 32 min 56 s and 31 min 13 s with the same verdicts; in the first, the runs took 1.4 to 1.9 times as long as in the run of 619bf8a, so the time moves with the machine's load by half and the aim is not held with margin. Every row ran with core extracted from its drawing (capacitance only) and the other blocks from their xschem schematics. Mismatch rows are the worst of 30 fixed-seed samples at each corner (cmrr at tt). The transient benches run at gmin 1e-18 and the operating-point benches at ngspice's default of 1e-12 S, and every operating-point bench prints rst, which the rst rows hold low. The same run passes `signoff run signoff/core.toml` (DRC, LVS, the margin row on the drawn core, the missing deep n-well caught by LVS and the deleted deep n-well via caught by `make wellcheck`) and catches both planted faults of the channel, the DDA's swapped sense inputs (startup) and the inverters' channel length typed short (gain). The core configuration ends SIGNOFF PASS. The channel's run failed one row, the re-fires of drift_end over mismatch (sample 6 at ff_hot fired at 131.2 ms, 21 ms after its common mode left the window as the supply stopped); that row is now in `signoff/pending`, which also lists the two items whose reason starts with 'tool:', which own checks stand in for, the crossings, which run outside CI, the CI time, and the stretch rows of power, which gate nothing.

| Row | Limit | Result | Bench | Corner |
|---|---|---|---|---|
| Input-referred noise, 1 to 200 Hz | at most 5 uVrms | 2.00 uVrms | noise | ss_cold |
| Input-referred noise at tt (stretch) | at most 3 uVrms | 1.64 uVrms | noise | tt |
| Midband gain at 40 Hz | 18 to 21 dB | 19.57 to 19.60 dB | ac | all three |
| CMRR at 50 Hz | at least 45 dB | 64.2 dB | cmrr | tt, sample 16 |
| Differential phase margin | at least 60 deg | 98.1 deg | loop_dm | ff_hot |
| Common-mode phase margin | at least 45 deg | 78.5 deg | loop_cm | ss_cold |
| Common mode 10 ms after the supply ramp, electrodes at 0 V and at vdd | at most 30 mV | 0.93 mV | startup, startup_vdd | ff_hot |
| The same over mismatch | at most 30 mV | 12.3 mV | startup, startup_vdd | ff_hot, sample 16 |
| Re-fires after the power-up release, also over mismatch | none | none | startup, startup_vdd | all three |
| vcm from vdd/2 at the release | at most 5 mV | 2.22 mV | startup_vdd | ss_cold |
| Supply power, iref included | at most 5 uW | 1.47 uW | power | tt |
| Supply power (stretch) | 1 uW at tt, 10 uW at ff_hot | 1.47 uW and 13.1 uW, not met | power | tt, ff_hot |
| Transient gain from power-up | 18 to 21 dB | 19.60 to 19.63 dB | function | all three |
| THD, 5 mVpp at 40 Hz (stretch) | at most 0.5% | 0.0027%, from `signoff sim signoff/julvane.toml thd --corner tt` on commit 6642777 | thd | tt |
| Model gain against the transistors | at most 0.5 dB | 0.0026 dB | model | ff_hot |
| Common mode at the operating point | at most 30 mV | 1.12 mV | ac | ff_hot |
| Well-junction share of the OTA current | at most 5% | 0.114%, on a schematic copy of the OTA at the extracted channel's well voltages | ac | ff_hot |
| Common mode 20 ms after the supply crosses its range, from 0.60 V and from the far end | at most 30 mV | 3.77 mV | drift, drift_end | ff_hot |
| The same over mismatch | at most 30 mV | 27.1 mV | drift, drift_end | ff_hot, sample 7 of drift_end |
| Re-fires once the supply has settled, also over mismatch | none | one in drift_end at ff_hot, sample 6, at 131.2 ms, not met | drift, drift_end | ff_hot |
| Common mode at 134 mV of differential output | at most 30 mV | 3.26 mV | swing | ss_cold |
| The same over mismatch | at most 30 mV | 17.6 mV | swing | ff_hot, sample 16 |
| Re-fires after the release with 30 mV peak of 50 Hz on both electrodes | none | none | mains_cm | all three |
| 40 Hz gain with that common mode against the .ac gain | at most 0.2 dB | 0.168 dB | mains_cm | ff_hot |
| Back to the linear range after a 300 mV step | at most 50 ms | 2.32 ms | recovery | ss_cold |
| Left for the iref source | at least 150 mV | 185 mV | ac | ss_cold |
| rst at every operating point | at most 10 mV | under 1e-3 mV | ac, noise, cmrr, loop_dm, loop_cm | all |
| Gate to output, at gmin 1e-18 | at least 5e11 ohm | 5.08e11 ohm | gatepath | ff_hot |
| rst droop between pump top-ups | at most 0.2 V | 0.110 V | reset | ff_hot |
| Pump ring moving after the release | never | never | reset | all three |
| Common-mode filter time | 20 to 25 ms | 20.75 to 21.38 ms | reset | all three |
| Re-fires under 37.5 mV peak of 50 Hz at the reset's inputs, 200 ms | none | none | reset_mains | all three |
| A held 37.5 mV error: fires, delay, fires after it has gone, fire when it returns | 1, at most 25 ms, none, at least 1 | 1, 21.38 ms, none, 1 | reset_lockout | all three |

The crossings of the plan are recorded in `doc/crossings.rst`, written by `make crossings` (not part of CI), and what they miss is in `signoff/pending`.

## Commands

```
make sim                           # every bench of the channel at tt into build/sim, CORNER=ss_cold or ff_hot for the others
make layout                        # the drawn core into build/layout, make layout-png redraws doc/core_layout.png
make wellcheck                     # no floating well in the extracted core, part of make test
make mim-plates                    # loop_cm with and without the MIM plates' wire capacitance, not part of CI
make test                          # the project's own tests, then signoff run on each configuration in signoff/
make model-test                    # the model's testbench and its failure runs, part of make test
make records PARAMS=FILE RUN=TEXT  # the model's long records into build/records.rst
make plots                         # datasheet plots in doc/plots from fresh runs of sweeps/plots.toml, not part of CI
```

`make skew-table` rewrites `doc/skew_table.rst` from the inverter skew bench.

## Tools

- `signoff`, the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice, xschem, Magic and the SKY130 kit (sky130A under `$PDK_ROOT`, `/opt/pdk` by default), as installed on the machine image. The layout picture needs the Python with KLayout's module that `$PYTHON_EXE` names.
- Tcl 8.6 (`tclsh`, with tcltest) and GNU make, which `.ci/run` installs from Debian's packages.
- gnuplot with its cairo terminals, for `make plots` only, from Debian's gnuplot-nox package (`apt-get install -y gnuplot-nox`), which CI does not install.
- Icarus Verilog 13 (`iverilog -g2012`, `vvp`) for the model, as installed on the machine image.

## Blocks

| Block | View | Ports |
|---|---|---|
| ota | xschem | ga gb outa outb vpw vnw rst vdd vss |
| dda | xschem | outa outb vmid vbn vpw vnw vdd vss |
| bias | xschem | iref vbn vmid vcm vdd vss |
| reset | SPICE, `spice/reset.spice` | vbn outa outb vmid rst vdd vss |
| reset_timer | xschem | vbn vmid fire_restore fire_common done hold release vdd vss |
| reset_pump | xschem | vbn vmid release rst vdd vss |
| reset_window | xschem | vbn outa outb vmid cmhigh cmlow vdd vss |
| reset_differential | xschem | vbn outa outb vmid diff_n vdd vss |
| reset_rails | xschem | vbn outa outb rail_n vdd vss |
| reset_restore | xschem | vbn vmid diff_n rail_n done fire_common fire_restore vdd vss |
| reset_common | xschem | vbn vmid cmhigh cmlow release fire_common vdd vss |
| pseudores | xschem | a b |
| core | SPICE, `spice/core.spice`, drawn by `layout/core.tcl` | ga gb outa outb sensea senseb vmid vbn rst vdd vss |
| channel | SPICE, `spice/channel.spice` | inp inn outp outn iref vmid vdd vss |

The bias block has two equal-ratio dividers at mid-supply: vcm, which only the DDA's reference gates see (the core's vmid pin takes it), and vmid, which serves the reset block and is the channel's pin for the next stage. A gate that follows the outputs, such as a reset pair's, would otherwise move the loop's own reference and close a second, positive common-mode loop (see `doc/failures.rst`). The benches feed iref (100 nA) from vdd, so it counts in the supply power, and those that start from a supply ramp ramp iref with it (see `doc/failures.rst`). vbn comes from eight W=4 L=4 units in weak inversion, which leave 185 mV for the source of iref at ss_cold (iref_compliance row, ac bench).

The DDA's sense inputs are pins of the core of their own (sensea and senseb), which the channel joins to outa and outb. The loop_cm benches cut the common-mode loop there, so they run on the drawn core as well as on its schematic.

## Reset

The reset block is a SPICE level (`spice/reset.spice`) over seven xschem leaves. Every current in it comes from vbn, through W=4 L=4 units or W=4 L=16 devices, one of which carries about the current of four units in series.

| Leaf | Function |
|---|---|
| reset_timer | CR of 6.3 pF on vdd, emptied to vmid by about 1 nA, sets every hold; done, hold and release from a comparator against vmid; a fire from either filter fills CR |
| reset_pump | five-stage ring of about 15 kHz, phases and a cross-coupled doubler that lift rst during a hold; the ring runs only while rst, read through a capacitive divider against vmid, is below about 1.6 vdd |
| reset_window | four pairs with a one-sided tail and a poly resistor, whose offsets set the common-mode window at 21 to 23 mV |
| reset_differential | four pairs weighted 1 to 10, tripping at about 160 mV of differential output |
| reset_rails | a five-diode tap string and two pairs, tripping with an output within 120 to 165 mV of a rail |
| reset_restore | the 2 ms overload filter and its fire; a common-mode fire also empties it, so every hold lasts until CR is full |
| reset_common | the common-mode filter of about 21 ms, counted by 1/64 of an R-2R ladder of W=4 L=16 devices into 4.6 pF, and the arm timer, which arms the trigger only after the common mode has stayed inside for 4.7 to 14.8 ms after a release |

The reset block bench (`benches/blocks/reset.sp`) drives the block from ideal outputs and gives these figures (the same run of `.ci/run` as the results above, block schematics, gmin 1e-18).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| power-on hold after the ramp (t_release_ms) | 1.80 ms | 2.27 ms | 1.21 ms |
| rst during the hold (rst_hold_v) | 1.02 V | 0.93 V | 1.01 V |
| rst droop between top-ups (rst_droop_v) | 2.3 mV | 0.03 mV | 110 mV |
| hold of a later fire (hold_ms) | 1.11 ms | 0.88 ms | 1.18 ms |
| window above and below vmid | 22.4, 22.4 mV | 23.3, 22.7 mV | 21.3, 21.4 mV |
| common-mode filter (cm_filter_ms) | 21.4 ms | 21.2 ms | 20.8 ms |
| arm time after a release (arm_ms) | 9.4 ms | 14.8 ms | 4.7 ms |
| restore threshold, differential | 161 mV | 156 mV | 165 mV |
| restore filter | 1.88 ms | 1.95 ms | 2.04 ms |
| rail distance, high and low | 141, 144 mV | 132, 132 mV | 122, 165 mV |
| supply current of the block | 54.7 nA | 51.6 nA | 170 nA |

The reset_mains bench puts 37.5 mV peak of 50 Hz on both outputs, 1.5 times the widest window allowed, for 200 ms from power-up, and the block never fires. The reset_lockout bench holds a 37.5 mV error for 75 ms: the block fires once, 20.8 to 21.4 ms after the error began, never again while it is held, and once more when the error comes back after 25 ms inside.

## Layout

Core is drawn in Magic by `layout/core.tcl` with the kit's device generators, and `make layout` writes ota.gds, dda.gds and core.gds into build/layout, one cell a run of Magic, since a second GDS write in one run loses the urpm layer of the poly resistors. The OTA (84 x 39 um) has each inverter's NMOS and PMOS as four units of two fingers in the order A B B A A B B A, with a dummy unit at each end. Each dummy's gate, source and drain are strapped on metal1 to the tap ring of its own well, vpw for the NMOS and vnw for the PMOS, so that no dummy junction carries a bias (see `doc/failures.rst`). The NMOS row sits in one p-well (vpw) over a deep n-well on vnw, the PMOS row in an n-well on vnw, and each reset switch in a p-well of its own on its output, over a deep n-well on vdd. The DDA (260 x 142 um) has its four sense devices as 16 units in two rows with one common centroid, in a p-well on pairwell over a deep n-well on vdd. CC1 and CC2 are stacked on one footprint as 16 units each, with metal4 on zero, and the well divider lies under them. Every cell has its own substrate ring on vss, and the devices' guard rings are their body taps.

`signoff run signoff/core.toml` judges the drawn cells: DRC in the kit's KLayout deck and Magic's full rules, LVS against `build/xschem/ota.spice`, `build/xschem/dda.spice` and `spice/core.spice`, and the common-mode phase margin on the extracted core alone (`benches/core/loop_cm.sp`, the network from the kit's MIM units, 2 pF loads, vbn from a diode), 84.5 to 93.8 deg over the three corners, worst at ss_cold (`signoff run signoff/core.toml` on commit f30cc2d). Its planted faults leave out the deep n-well under the OTA's NMOS row, which LVS then finds as vpw shorted to vss, and the via that ties the reset switches' deep n-wells to vdd, which DRC and LVS pass and the well check catches.

LVS matches devices, so a deep n-well that carries no device terminal has no potential that LVS can see, and a floating one passes it. `make wellcheck`, which `make test` runs, extracts core with `signoff extract` and runs `tools/wellcheck.tcl` on `build/extracted/core.spice`. The check fails on every node that Magic's extraction ties to ground through its 1e15 ohm Rfloat resistor, and on a missing, empty or unparsed netlist. A deep n-well tied to the wrong net is caught by neither, and the item stays in `signoff/pending` under floating_well.

Magic counts the plates of CC1 and CC2 again as wire capacitance, 2.455 pF from vnw to the DDA's zero node, beside the kit's models, which already hold the full capacitance. `make mim-plates` runs the loop_cm decks of each corner again by hand without that capacitor, and the figures stand in `signoff/pending` under mim_plates. The same count on Cin and Cf would move the gain, so it is settled before they are drawn.

## Model

`model/julvane_channel.sv` is a real-number SystemVerilog model of one channel for Icarus. Each half is written as its circuit: the source drives the pad through the electrode (Re in parallel with Ce), the pad drives the gate through Cin, and the gate has Cfe = Cf + Cgd and the gate-path resistance to its output and Cp to ground. The output node has Cout + Cload to ground and is driven by the inverter's current (gm/a0)(F(vg) - vo), where F is the static transfer curve with slope -a0 at the trip point and tanh ends at vout_min_v and vout_max_v. The small-signal output equation is then C dvo/dt = -gm vg - vo/ro with ro = a0/gm, which gives the midband gain (Cin/Cfe)/(1 + 1/(a0 beta)) with beta = Cfe/(Cin + Cfe + Cp), the high-pass pole of the gate path and Cfe, and the low-pass pole of the closed loop. Each half inverts, so outp comes from the half driven from inn. The nodes advance in fixed steps of 1 us by the trapezoidal rule, with F linearised at the start of each step.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| inp, inn | input | real | electrode sources, V, ahead of the electrode model |
| vdd | input | real | supply, V |
| outp, outn | output | real | channel outputs, V |
| rst | output | logic | reset of the gates, high during a hold |

The parameters come from the file that the plusarg `+params=FILE` names, one `name = value` line each in SI units, with `#` starting a comment line. Every name below must be given exactly once. A missing file, a missing, repeated or unknown name, a value that is not a plain number, and a value out of range stop the run with `$fatal`, as does an output that is not a number or unknown.

| Name | Meaning | Model bench deck |
|---|---|---|
| vdd_v, vocm_v | supply, and the output common mode that the loop holds (vmid at the corner) | corner, `ota.sp` |
| cin_f, cf_f | input and feedback capacitor of one half | `capacitors.sp` |
| cp_f, cgd_f | gate capacitance to AC ground, and gate to output of one inverter | `ota.sp` |
| a0, gm_s | inverter gain magnitude at 40 Hz, and its transconductance | `ota.sp` |
| cout_f, cload_f | inverter's own output capacitance, and the load per output | `ota.sp`, `channel.sp` |
| r_gate_ohm | gate-to-output resistance, at gmin 1e-18 | `gatepath.sp` |
| r_electrode_ohm, c_electrode_f | electrode model | `capacitors.sp` |
| vout_min_v, vout_max_v | ends of the inverter's transfer curve | `transfer.sp` |
| vn_white_v, vn_flicker_v | differential input-referred noise, density squared vn_white_v^2 + vn_flicker_v^2/f | `ota.sp`, `gatepath.sp` |
| supply_low_v, trip_own_low_v | a supply, and the inverters' own trip point there with the wells on their rails | `transfer.sp` |
| supply_high_v, trip_own_high_v | the same at a second, higher supply | `transfer.sp` |
| well_min_v, well_max_v | the wells' reach, as the lowest and highest shift of the trip point from the inverters' own at vdd_v | `dda.sp` |
| v_poweron_v | supply at which the power-on hold starts | `poweron.sp` |
| t_poweron_s | power-on hold | reset block bench (t_release_ms) |
| t_hold_s | hold of each later fire | reset block bench (hold_ms) |
| v_window_high_v, v_window_low_v | common-mode window above and below vocm | reset block bench (window_high_mv, window_low_mv) |
| t_cm_filter_s | time outside the window that fires the common-mode trigger | reset block bench (cm_filter_ms) |
| t_arm_s | time inside the window after a release that arms the common-mode trigger | reset block bench (arm_ms) |
| v_restore_v, t_restore_s | differential output that fires the fast restore, and for how long | reset block bench (restore_threshold_mv, restore_filter_ms) |
| v_rail_high_v, v_rail_low_v | distance from vdd and from vss at which an output fires the fast restore | reset block bench (rail_high_mv, rail_low_mv) |
| seed | noise seed, an integer | corner's seed |

The divider and the ends of the transfer curve scale with the supply. The inverters' own trip point is taken as a straight line through the two supplies, and the wells add a shift to it that they keep between well_min_v and well_max_v. Out of a hold the wells integrate the output common mode's error and cross over at a third of the differential closed-loop bandwidth. During a hold each gate and its output sit at the trip point, and the wells bring the trip point to vocm as far as they reach, so a channel whose trip point the wells cannot reach keeps its common mode off vocm after the release.

rst is high while the supply is below v_poweron_v and for t_poweron_s after it has reached it. After the release, rst is high for t_hold_s on each fire of one of two triggers.

- The fast restore fires when the differential output has been beyond v_restore_v, or either output within v_rail_low_v of vss or v_rail_high_v of vdd, for t_restore_s without a break. It is never locked out.
- The common-mode trigger fires when the output common mode has been more than v_window_high_v above or v_window_low_v below vocm for t_cm_filter_s without a break. It is armed only once the common mode has been inside the window for t_arm_s without a break after a release. Every hold, the power-on hold included, leaves it unarmed, and no time during a hold counts.

The output cannot leave the range of the transfer curve. The input-referred noise is added differentially at the pins behind the electrode model, as white draws and a bank of 14 first-order sections from 10 mHz up, two a decade, drawn from the seed about every 16 us and held. There is no noise when both densities are zero.

The model bench (`tools/model_bench.tcl`) runs its own decks in `benches/model/` and the reset block bench (`benches/blocks/reset.sp`) on the corner's netlist, and writes `model.params` in its run folder. A missing figure, an ngspice error or a failed run stops it with a non-zero exit, and it names every figure that the reset block bench did not print. The transfer deck runs a second pair of inverters with each gate on its output and the wells on their rails at 0.55 and 0.65 V. The dda deck ties each gate of the core to its output and holds the DDA's sense pins 0.1 and 0.2 V above and below vcm. Each end of the reach must agree within 2 mV between the two offsets. The power-on deck ramps the supply and iref over 10 ms into the bias and reset blocks, and the level is the ramp's value t_poweron_s before the release. The power-on hold is then counted from the level crossing in the model and from the ramp's end in the reset block bench, which differ by less than that bench's ramp.

`model/gain_probe.sv` prints `model_gain_db`, the gain of a 2 mVpp differential tone at 40 Hz read over four periods after two. It stops with `$fatal` on parameters with noise, so the model bench and `make model-test` run it on copies with both densities at zero, and the gain has no noise floor.

`make model-test` runs `model/tb_channel.sv` on `tests/cases/model_tt.params`, which prints a PASS or FAIL line per check and stops with `$fatal` on any failure. Three channels run side by side.

| Channel | Parameters | Checks |
|---|---|---|
| main | `+params` | release at the supply's crossing of v_poweron_v plus t_poweron_s within two steps; common mode at vocm_v at rest, after a 40 Hz tone and 2 ms after a 20 mV common-mode electrode step; 40 Hz gain and phase against the closed form of the model's equations within 0.02 dB and 0.2 degrees; clipping of a 1 Vpp 400 Hz input inside the transfer curve's range, with the gain below a quarter of its small-signal value; fire and return to the linear range after a 300 mV differential electrode step |
| edge | `+edge_params`, no noise, r_gate_ohm at 1e9, vdd_v at 0.65 V | release at supply_low_v, below 90% of vdd_v; both -3 dB points within 3% of the closed form |
| trigger | `+params` | each trigger fires once, after its own condition has held for its filter time within two steps: a 21 mV differential step (overload, outputs clear of the rails, common mode inside), 0.2 V common-mode steps up and down (each rail, no differential output) and a 40 mV common-mode step just beyond the wells' reach (common-mode trigger); the same step again within t_arm_s of the release never fires with the common mode outside; after t_arm_s back inside it fires again |

The band edges run on their own channel because the typical high-pass corner near 8 mHz has a period of two minutes. The target then requires a missing parameter file, `tests/cases/model_garbled.params` and a not-a-number input to stop the model with a non-zero exit, and the gain probe to stop on parameters with noise. `tests/model_breaks.tcl` writes five deliberately broken copies of the model into `build/model`, and the testbench, run on the trigger channel alone (`+triggers_only`), must stop on each with its own message.

| Copy | Break | Message |
|---|---|---|
| no_cm_trigger | the common-mode filter never counts | FAIL cm_fire |
| no_differential | the restore has no differential term | FAIL overload_fire |
| no_rails | the restore has no rail terms | FAIL rail_low_fire |
| no_lockout | the common-mode trigger is always armed | FAIL lockout |
| unknown_rst | each fire drives rst to x, and the model's own check of rst is taken out | tb_channel: output is not a number or unknown |

`make records PARAMS=FILE RUN=TEXT` runs the long records on the model and writes `build/records.rst`, which names the parameter file and the run that wrote it. It holds the gain and harmonics 2 to 5 at 40 Hz for 0.5 to 20 mVpp (with the noise densities at zero), the input-referred noise from 1 to 200 Hz estimated from a 10 s record, and the rst fires and the return to the linear range after a 300 mV electrode step. It takes about two minutes.

The inverter's current saturates with F, at (gm/a0)(vout_max_v - vocm_v), so the model slews where a transistor inverter in weak inversion would not. Near the low-pass corner the gate carries about a tenth of the output, and the edge checks therefore use tones of 0.1 mV. The wells' rate is derived from gm and the capacitances, not measured from the loop_cm crossover, and the wells' reach is taken at vdd_v alone and kept as a shift of the own trip point at other supplies.

## Benches

Every bench is a plain ngspice deck that drives the channel through the electrode model (1 Mohm in parallel with 4.7 nF) with 2 pF on each output, and each runs one case. Each transient below starts from a 100 us supply ramp with iref ramped alongside, and runs at gmin 1e-18 with gear integration and the KLU solver.

| Bench | Case | Printed |
|---|---|---|
| startup | supply ramp, electrodes at 0 V, 10 ms with steps of at most 2 us | vocm_error_mv at 10 ms, refire_count, t_release_ms, vcm_release_mv, gate_settle_mv, vpw_v, vnw_v |
| startup_vdd | the same with the electrodes at vdd | the same |
| drift | supply ramp to 0.60 V, moved to the corner's supply from 10 to 110 ms, 150 ms with steps of at most 20 us | vocm_error_mv at 130 ms, refire_count after 130 ms, t_release_ms, vpw_v, vnw_v |
| drift_end | the same from 0.65 V where the corner's supply is 0.60 V or less and from 0.55 V above it | the same |
| swing | supply ramp, then an electrode step sized for 134 mV of differential output at 30 ms, 45 ms | vocm_error_mv at 45 ms |
| mains_cm | supply ramp with 30 mV peak of 50 Hz on both electrodes and a 1 mVpp differential tone at 40 Hz, 105 ms | refire_count after the release, gain_shift_db |
| reset | the reset block alone from ideal outputs: power-on, a held common-mode error, the 134 and 200 mV differential cases, both rails, and triangles through each threshold, 113 ms | t_release_ms, rst_hold_v, rst_droop_v, ring_after_release, hold_ms, the window, cm_filter_ms, arm_ms, the restore threshold and filter, the rail distances |
| reset_mains | the reset block with 37.5 mV peak of 50 Hz on both outputs, 205 ms | refire_count after the release |
| reset_lockout | the reset block with a 37.5 mV common-mode error from 25 to 100 ms and again from 125 ms, 160 ms | fires_held, fire_delay_ms, fires_cleared, fires_again |

vcm_release_mv is the distance of the DDA's reference vcm from vdd/2 when rst first falls through vdd/2 after the ramp. The mains_cm bench fits the 40 Hz tone over the last 100 ms of its record, four periods of 40 Hz and five of 50 Hz, so the mains term and any offset drop out of the fit (`tools/post.tcl shift 40 4`). gain_shift_db is the distance of that gain from the .ac gain at 40 Hz, which the same deck takes first at the operating point that the ac bench finds (ideal supply and iref, default gmin). The deck voids its run when the record ends less than 100 ms after the release.

The re-fire count is the number of rises of rst through half the supply after its first release (`tools/post.tcl refires`). The benches read the channel's own nets only (rst, vcm, the wells, the outputs, vmid and vdd), never a node inside the reset block.

Run times of one run at each corner are below, from the same run of `.ci/run` (the wall clock of each run folder, with eight runs sharing the machine).

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| startup | 21 s | 21 s | 23 s |
| startup_vdd | 26 s | 18 s | 23 s |
| drift | 26 s | 26 s | 39 s |
| drift_end | 28 s | 30 s | 75 s |
| swing | 15 s | 16 s | 25 s |
| mains_cm | 32 s | 29 s | 56 s |
| recovery | 31 s | 34 s | 57 s |
| reset | 47 s | 52 s | 83 s |
| reset_mains | 24 s | 20 s | 23 s |
| reset_lockout | 22 s | 20 s | 31 s |
| model | 80 s | 79 s | 113 s |

The pump's ring runs only until rst reaches its target and for short top-ups, so a hold costs a few dozen edges, where a ring clocking through every hold took most of the startup and drift runs before. The 450 mismatch runs of startup, startup_vdd, drift, drift_end and swing are most of the CI time, and the drift benches' steps of at most 20 us, taken after one mismatch sample stopped on a step too small at 50 us, put the whole run a minute over its 30-minute aim (23 min 42 s on commit 730cdf7 with 50 us steps).

## Limits of the simulation

The kit's junction diodes carry no noise, and the pseudo-resistor's resistance is set by the leakage of its drain junction, so `.noise` leaves out the noise of the gate path. Taken as 4kT/R over the whole gate path (pseudo-resistor and open reset switch), with R from the gatepath bench at gmin 1e-18, it adds about 1.97 uVrms referred to the input over 1 to 200 Hz at ff_hot (`feedback_noise_uvrms` of ``signoff run signoff/julvane.toml``, gatepath bench), where the path is lowest at 5.08e11 ohm; the bench puts the high-pass corner there at 0.157 Hz.

The gatepath bench runs at ff_hot, the corner of its row. At ss_cold its last operating point, with the gate left floating, does not converge, so the gate-path resistance at the other corners is taken from the model bench's own deck (`benches/model/gatepath.sp`), which leaves that point out.

The operating-point benches (ac, noise, cmrr and the loops) run at ngspice's default gmin of 1e-12 S, which puts of the order of 1e12 ohm across every junction, so the high-pass corner printed by the ac bench (0.13 to 0.32 Hz) is the simulator's. The gatepath, startup, startup_vdd, drift, drift_end, swing, mains_cm, recovery, reset, reset_mains and reset_lockout benches run at gmin 1e-18, and the transients among them use gear integration and the KLU solver (see `doc/failures.rst`).

The kit's res_xhigh_po_0p35 model, which sets the DDA's well split and the reset window, has a strong temperature coefficient in ngspice (6.53, 5.68 and 4.83 Mohm at 0, 27 and 70 C for L = 770, a DC run of the resistor alone, not kept in the project) and a voltage coefficient that turns its resistance negative beyond about 1 kV, which a Newton step can reach. Transient steps landed there at the taps of a divider of unit resistors, so the DDA's well divider has no tap between resistors, and the startup bench takes steps of at most 2 us.

The sf and fs crossings are outside the range of the wells (see `doc/skew.rst` and `doc/crossings.rst`).
