Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. Each finding below came with a failing case worked by hand from the kit's model cards. The plan was changed for each, and no limit was eased. The last column names the test or run in this project that covers the case. Rows and benches are those of ``signoff/julvane.toml`` unless a file is named. Findings 1 to 11 come from the first review and finding 12 from a second reading of the plan, whose case was then simulated on the channel.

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
     - startup row at every corner with the electrodes at 0 V and at vdd, ``t_release_ms`` printed by the startup bench
   * - 6
     - At ss_cold the LVT PMOS threshold is above the 0.55 V supply, so a DDA with a PMOS diode load over a tailed NMOS pair is 80 mV short of headroom.
     - high
     - Every stacked device keeps 4 UT of VDS at ss_cold, and the DDA outputs reach the well voltages of the skew table. The one exception is the DDA's p-well sink, which has only the p-well voltage across it (about 50 mV at ss_cold, where the p-well must reach 0.05 V), so it runs in triode there. The loop_cm bench at ss_cold still shows 81 degrees of margin and 34 dB of loop gain at 1 mHz.
     - benches/blocks/dda.sp at ss_cold, the loop_cm operating point and the startup row at ss_cold
   * - 7
     - With the DDA polarity reversed, the operating point can sit on the metastable point, and a margin read as 180 degrees plus the phase passes at 250 degrees.
     - medium
     - The loop measure refuses a loop whose low-frequency phase is not that of negative feedback and unwraps the phase from the lowest frequency.
     - ``margin-swapped-sign`` in tests/all.tcl; the planted polarity fault is not built yet and is listed in signoff/pending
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
