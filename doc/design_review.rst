Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. Each finding below came with a failing case worked by hand from the kit's model cards. The plan was changed for each, and no limit was eased. The last column names the test or run in this project that covers the case. Rows and benches are those of ``signoff/julvane.toml`` unless a file is named. Findings 1 to 11 come from the first review and finding 12 from a second reading of the plan, whose case was then simulated on the channel. Findings 13 to 23 come from a review of the built channel, which ran its own decks on the schematic netlists through the crossings and 30 mismatch samples, and findings 24 to 26 from a review of the amended plan. Findings 27, 28 and 32 come from a review of the drawn channel, whose other findings are not yet in this table. Findings 34 and 35 come from a reading of the thd bench's record and of the documents, and finding 36 from a reading of the startup bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kit's LVT corners move the inverter trip point by about 100 mV at fs, 0.55 V, 70 C, which one shared well node at the rail cannot correct. The plan also had sf and fs swapped.
     - high
     - The locked corners are tt, ss_cold and ff_hot. The trip point skew is measured first on the chosen inverter at those corners and at sf and fs at 0 C and 70 C.
     - ``make skew-table`` (doc/skew_table.rst), the startup and pm_common_mode rows at ss_cold and ff_hot
   * - 2
     - One well node at vdd/2 forward-biases both junctions by about 0.3 V, leaving about 7 mV of trip point range at ff_hot against the 47 mV needed.
     - high
     - Two well nodes driven in phase, the p-well low and the n-well close to vdd, since the PMOS junction leaks far less.
     - well voltages printed by the ac and startup benches at each corner, the junction_share row at ff_hot
   * - 3
     - The forward junctions load the well node with 0.4 to 2.4 uS at ff_hot, so a one-stage DDA leaves a common-mode loop gain near 1.
     - high
     - A two-stage DDA, with 20 dB of DC loop gain at ff_hot including the junction conductance.
     - ``loop_low_db`` (the loop gain at 1 mHz) printed by loop_cm at each corner, the vocm_operating_point row
   * - 4
     - At ss_cold the OTA's closed-loop bandwidth is 7 to 30 kHz, and a DDA crossing near 0.5 MHz through the native well capacitance leaves 6 to 13 degrees of margin.
     - high
     - The DDA's Miller capacitor sets the dominant pole, with the loop crossing at a third of the OTA's closed-loop bandwidth at ss_cold.
     - pm_common_mode row at every corner
   * - 5
     - With the electrodes at 0 V the gates land near 0.05 V after the supply ramp, the outputs rail, and the pseudo-resistors need 0.1 to 3 s to recover.
     - high
     - A reset switch from each gate to its output, held on by a power-on timer for 1 to 3 ms after the ramp.
     - startup and startup_vdd rows at every corner, with the electrodes at 0 V and at vdd, and ``t_release_ms`` printed by both benches
   * - 6
     - At ss_cold the LVT PMOS threshold is above the 0.55 V supply, so a DDA with a PMOS diode load over a tailed NMOS pair is 80 mV short of headroom.
     - high
     - Every stacked device keeps 4 UT of VDS at ss_cold, and the DDA outputs reach the well voltages of the skew table. The one exception is the DDA's p-well sink, which has only the p-well voltage across it (about 50 mV at ss_cold, where the p-well must reach 0.05 V), so it runs in triode there. The loop_cm bench at ss_cold still shows 81 degrees of margin and 34 dB of loop gain at 1 mHz.
     - benches/blocks/dda.sp at ss_cold, the loop_cm operating point and the startup row at ss_cold
   * - 7
     - With the DDA polarity reversed, the operating point can sit on the metastable point, and a margin read as 180 degrees plus the phase passes at 250 degrees.
     - medium
     - The loop measure refuses a loop whose low-frequency phase is not that of negative feedback and unwraps the phase from the lowest frequency.
     - ``margin-swapped-sign`` in tests/all.tcl; the planted fault ``tests/faults/dda_polarity.patch``, which swaps the DDA's sense inputs and is caught by the startup row
   * - 8
     - With N = 10 and the OTA at its 34 dB floor, the gain is 18.0 dB, on the binding limit.
     - medium
     - N = 11, with Cin of 22 and Cf of 2 units of 1 pF.
     - gain and function rows at every corner
   * - 9
     - A same-type diode stack on one body puts vmid 30 to 34 mV below vdd/2.
     - medium
     - Each divider device has its body tied to its own source.
     - ``vmid_error_mv`` printed by the startup bench at every corner, benches/blocks/bias.sp
   * - 10
     - The CMRR budget of 0.15% ratio and 0.2% lever mismatch gives 45 dB at the median worst of 30 samples.
     - low
     - Budgets of 0.03% ratio and 0.12% lever mismatch, for 51 dB.
     - cmrr row over 30 samples
   * - 11
     - Thermal noise at ss_cold is about 1.5 uVrms rather than 0.8 uVrms, since the inverter current falls about 45 times from tt.
     - low
     - The thermal budget is 1.5 uVrms, with 3.3 uVrms in total at the worst corner.
     - noise row at ss_cold
   * - 12
     - Reset leaves each gate at the trip point of the supply at that moment, and Cin holds it. When the supply then moves across its range, the trip point moves and the gates do not, so the DDA must move the wells further than it can. A start at 0.55 V and a rise to 0.65 V over 100 ms at ff_hot left the output common mode 119 mV from vdd/2.
     - high
     - The reset block also watches the output common mode against vmid, with a window of 34 to 52 mV either side (by corner) set by W ratios of weak-inversion pairs. Once the common mode has stayed outside it for about 2 ms, the timer is restarted and the gates are reset again. With this the same case ends 4.3 mV from vdd/2.
     - supply_drift row at every corner (``benches/drift.sp``), refire figures of ``benches/blocks/reset.sp``
   * - 13
     - The DDA summed both outputs on one side of a single tail, so in weak inversion it balanced at vmid - nUT ln cosh(d/nUT). A 30 mV differential electrode step at tt left the common mode 104 mV low, and the re-fire detector saw the same skewed mean.
     - high
     - A true difference-difference sense in the DDA, each output with its own pair and tail against vmid and the drain currents summed, so the balance sits at the mean at any swing. The reset block's window detector uses the same structure.
     - swing_common_mode row at every corner, and swing_common_mode_mismatch over 30 samples at every corner (``benches/swing.sp``), the common-mode error at 0, 134 and 200 mV printed by ``benches/blocks/dda.sp``
   * - 14
     - The default gmin, not the circuit, set the high-pass corner and every settling time, and with gmin at 1e-18 a 30 mV electrode step left the outputs 254 mV apart for minutes at tt.
     - high
     - The high-pass corner is reported from the gate-path resistance at gmin 1e-18, and the ac bench's figure is named as the simulator's. The reset block also fires on a differential overload or an output near a rail (fast restore). Settling and recovery benches run at gmin 1e-18.
     - gate_path row at ff_hot and ``f_high_pass_hz`` of ``benches/gatepath.sp`` at every corner, recovery row at every corner (``benches/recovery.sp``)
   * - 15
     - At the four fs crossings the DDA sat at its end and the common-mode loop never crossed 0 dB. At fs, 0 C, 0.55 V the trip point sat just outside the window and the reset fired every 3.1 ms, which cost 2 dB of gain.
     - high
     - A lockout after a re-fire that leaves the common mode outside the window, so the channel fires once and amplifies. The common-mode error at fs stays listed in ``signoff/pending`` with its figure.
     - ``make crossings`` (doc/crossings.rst: gain from power-up and re-fire count at every crossing)
   * - 16
     - At fs, 0 C, 0.55 V the 0.42/0.5 reset switch passed about 1 nA and left the gates 285 mV from their outputs at release.
     - medium
     - rst is lifted to about 2 vdd during every hold, and the switch is 0.42/2.
     - ``gate_settle_mv`` of the startup bench in doc/crossings.rst, ``gate_settle_mv`` of ``benches/blocks/reset.sp`` at fs, 0 C, 0.55 V
   * - 17
     - The W/L 1/4 vbn diode left 30 to 37 mV for the iref source at 0.55 V and 0 C, and two of the DDA's stacked tail devices ran at under 1 UT.
     - medium
     - vbn comes from eight W=4 L=4 units in weak inversion, every mirror from vbn is built of the same unit, and the DDA has no stacked tail.
     - iref_compliance row at every corner and in doc/crossings.rst, the stacked-device check printed by ``benches/blocks/dda.sp`` at ss_cold and ff_hot
   * - 18
     - The operating point could settle on the reset latch's balance point with rst near 0.33 V and the switches half on, which voided ac, noise, cmrr and loop runs at ff and in several mismatch samples.
     - medium
     - The reset block's timing is monostable and has one DC solution, so the benches carry no nodesets. Each operating-point bench prints rst.
     - rst_ac, rst_noise, rst_loop_dm and rst_loop_cm rows at every corner, rst_cmrr over the 30 cmrr samples
   * - 19
     - The re-fire window of 34 to 52 mV lay outside the 30 mV limit, and a supply move from 0.60 to 0.65 V at ff_hot left the common mode 31.6 mV away.
     - medium
     - A window of 20 to 25 mV, set by a current from vbn through a poly resistor together with a W ratio, whose temperature coefficients cancel, and read by a second stage that trips where the mirror is balanced.
     - supply_drift and supply_drift_end rows, whose benches start at 0.60 V and at the far end of the range; re-fire window edges printed by ``benches/blocks/reset.sp``
   * - 20
     - At ff, 0.55 V, 70 C the n-well sat 4 mV under vdd with -20 dB of common-mode loop gain at DC, and at sf, 0.65 V, 70 C the DC loop gain was 4 dB.
     - medium
     - The crossings record prints the loop's DC gain, and the wells' reach is stated.
     - ``make crossings`` (doc/crossings.rst), the well reach of doc/datasheet.rst from the ac bench at each corner
   * - 21
     - The junction-share row counted only the p-well.
     - low
     - Both wells are counted.
     - junction_share row (``benches/ac.sp``)
   * - 22
     - The pseudo-resistor's gate-side device had its n-well on the gate, whose junction to the substrate leaked onto the floating gate.
     - low
     - No well on the gate side of the pseudo-resistor.
     - ``gate_offset_mv`` of ``benches/gatepath.sp`` at every corner
   * - 23
     - The README's estimate of the unmodelled feedback noise left out the reset switch, which sets most of the gate path at ff_hot.
     - low
     - The estimate is taken from the whole gate path at each corner.
     - ``feedback_noise_uvrms`` of ``benches/gatepath.sp`` at ff_hot, where the path is lowest, the gate-path resistance at every corner from the model bench (``benches/model/gatepath.sp``), noise note in the README
   * - 24
     - A window inside 30 mV sees the DDA offset, loop residue and charge injection, so an offset sample could fire every few ms, and a trigger on the DDA's end of range would fire in normal operation at ss_cold.
     - high
     - Window of 20 to 25 mV from a poly resistor, detector-visible error held near 10 mV by the sense devices' area, no end-of-range trigger, and the lockout of finding 15.
     - startup_refires, startup_vdd_refires, supply_drift_refires and supply_drift_end_refires rows, and the same over 30 mismatch samples at every corner; doc/crossings.rst
   * - 25
     - Widening the reset switch to settle the gates at fs would have brought the gate path at ff_hot to 12.6 pS, about 5 uVrms of noise and a 1 Hz corner.
     - high
     - The switch is driven harder rather than made wider, and the gate path stays at 5e11 ohm or more at ff_hot.
     - gate_path row at ff_hot; ``gate_settle_mv`` in doc/crossings.rst
   * - 26
     - Bulk-driven inputs on a shared tail still let the common mode fall 16 to 21 mV at 134 mV of differential output.
     - medium
     - The difference-difference sense of finding 13.
     - swing_common_mode row at every corner, and swing_common_mode_mismatch over 30 samples at every corner
   * - 27
     - 80 mV peak of 50 Hz common mode on both electrodes at ff_hot took the output common mode out of the re-fire window within a mains period, and rst fired nine times in 62 ms, since the 2 ms filter is shorter than half a mains period and every hold armed the lockout again.
     - high
     - A common-mode filter of 20.8 to 21.4 ms over the corners, emptied by any return inside, and a trigger armed only once the common mode has stayed inside for 4.7 to 14.8 ms after a release, so a hold never arms it. The body drive through a third electrode is not built yet.
     - reset_common_filter, reset_mains_refires (37.5 mV peak of 50 Hz at the reset's inputs for 200 ms) and reset_lockout rows at every corner; mains_cm_refires and mains_cm_gain rows at every corner (``benches/mains_cm.sp``, 30 mV peak at the electrodes); the body drive and the standards' arrangement are not built yet
   * - 28
     - A 15 kHz pump ring clocked through every hold and took most of the Newton iterations of the startup and drift runs, and their 180 mismatch transients made CI 86 minutes on 8 cores.
     - high
     - A pump whose ring runs only while rst, read through a capacitive divider, is below about 1.6 vdd, and benches that ran two cases in series split in two.
     - reset_droop and reset_pump_still rows at every corner; startup and startup_vdd, drift and drift_end benches; the CI time of a clean-clone run in the README
   * - 29
     - The extracted core counted the forward-biased well junctions about twice, because an OTA dummy with gate, source and drain on one net took the node's whole diffusion in Magic's extraction; at ff_hot the loop's low-end gain was 19.4 dB against 30.3 dB on the schematic.
     - high
     - Dummies tied wholly to their own well, and every extracted row run again.
     - junction areas per well in doc/failures.rst; loop_cm rows on the extracted core; every row of ``signoff run signoff/julvane.toml`` on the extracted core
   * - 30
     - With the via that ties the reset switches' deep n-well to vdd deleted, DRC and LVS of all three cells still pass.
     - medium
     - An own check of the extracted netlist for floating well nodes, under a pending row whose reason starts with 'tool:', and the deleted via planted as a layout fault.
     - ``make wellcheck`` in make test; the dnw_via fault of signoff/core.toml; floating_well in signoff/pending
   * - 31
     - Magic counts the MIM plates of CC1 and CC2 again as 2.455 pF of wire capacitance beside the capacitors' own models.
     - medium
     - A pending row whose reason starts with 'tool:', with loop_cm with and without that capacitance.
     - ``make mim-plates``; mim_plates in signoff/pending
   * - 32
     - A supply drift from 0.65 V in an ss_cold mismatch sample ended 28.85 mV from vdd/2 with no re-fire, no row judged the drift or swing common mode over mismatch, and at ss_cold the DDA's reference vcm was 21.5 mV from vdd/2 at the release.
     - medium
     - Mismatch rows on every figure that the detectors' offsets move, and the vcm divider at L=3, which settles vcm within 5 mV by the release.
     - supply_drift_mismatch, supply_drift_end_mismatch and swing_common_mode_mismatch over 30 samples at every corner; vcm_release and vcm_release_vdd rows at every corner
   * - 33
     - The model's testbench passed copies of the model with a trigger, the lockout or the rail terms removed, the model held rst until the supply reached 90% of the corner's own vdd, its reset thresholds and times were typed, and its gain probe ran with noise.
     - medium
     - Every reset figure measured at the corner from the reset block's bench and a slow supply ramp, the trip point from the transfer bench at both supply ends, the wells' reach from the DDA bench, the gain probe without noise, and testbench runs on deliberately broken copies.
     - model row at every corner; ``make model-test`` with its break runs (``tests/model_breaks.tcl``)
   * - 34
     - measure::thd left the output's baseline slope after the release in every harmonic, so the thd bench read 0.213% for 0.0027%.
     - low
     - A least-squares fit of constant, slope and harmonics together.
     - test thd-on-ramp in tests/all.tcl
   * - 35
     - The documents claimed a hold until the supply settled and no fire under any 50 Hz common mode, and labelled a schematic figure extracted.
     - low
     - Statements narrowed to what runs show.
     - runs G and H of doc/datasheet.rst
   * - 36
     - The documents gave the power-on hold of the reset block alone, 1.21 to 2.27 ms, as the whole channel's hold.
     - low
     - The channel's hold stated as about 1 to 3 ms, the block's figures named as the block's.
     - t_release_ms of the startup bench at every corner
